# Phase-trim calibration at tonal fractions

The first phase-trim calibration voted on every edge whose known error, the modulator's second
difference of its third accumulator, lay within ±1/8 of a sixth. In tests/test_phase_calibration.py it
settled at M = 8 and F = 12345, but at M = 11 and F = 43690 it drove the trims of one phase set to the
rail and left 4.7 to 5.7 ps of residual over the sixteen spacing draws. There 6F lies 4 below a
multiple of 65536, the known error takes a few values in long repeating patterns, and the edges that
fall in the bin carry an error off zero and come from the even and the odd phases in separate
stretches, so the two sets settled against different offsets. A sweep of F at one seed showed the same
at F = 1 and 21845, slow settling (1.2 to 1.5 ps after 200 µs) for 6F within a few thousand of a
multiple of 65536, and clean settling elsewhere.

The bin is now taken on the known error less a first-order low-pass of it at about the loop's
bandwidth, which the loop follows, and the calibration holds the trims whenever 6F lies within 256 of
a multiple of 65536. The sixteen draws then settle within 172 µs at M = 8 and F = 12345 and within 84 µs
at M = 11 and F = 54321 with at most 0.78 ps rms (doc/logic.md). Fractions near the tonal ones still
settle more slowly, and the calibration is best run first at a fraction away from them, whose trims are
then kept.
