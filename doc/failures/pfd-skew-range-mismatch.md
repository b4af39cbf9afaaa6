# Skew deck range under offsets

The first run of `make loop-mismatch CORNER=tt` (seed 7, schematic) stopped in the skew deck with
"the net charge crosses zero 0 times between -9.6 and 20.4 ps". The seven charges rose from 1.32 to
2.49 fC, all positive, and the straight line through them crosses zero at -42 ps. The run took 105
CPU-seconds before it stopped.

The deck's fixed skews cover the nominal circuits, whose zero lies at 1.6 to 6.9 ps over the
corners. Under offsets the pump's up and down currents part, and the zero moves by the reset pulse
times their relative difference. The decks also draw their own offsets, so they disagree with each
other. At code 4 the lock point deck gave 55.4 µA up against 63.4 µA down, and the pump codes deck
81.8 µA up against 52.0 µA down.

The skew deck now runs a second time with its skews moved onto the zero of that line, where the
first run's charges all have one sign, and it fails where the zero lies beyond 1 ns or the second
run does not bracket it either.
