# Divider lock run at coarse time steps

The lock run's maximum step was first tried coarser than the 20 steps a cycle at band 0 that the bench now takes. Each attempt was judged on the known case of the lock rule (benches/divider_known.sp, tt, band 15, 0.30·VDD, mismatch 0), with the step set to the same number of steps in the oscillator period.

| Steps a cycle | Input at zero offset, from 2·f_free | Upper edge of the range | Outcome |
|---|---|---|---|
| 80 | −0.94% | between +10.50% (held) and +10.64% (lost) | reference |
| 28 | −1.26% | +10.58% | |
| 20 | −1.60% | +10.51% | kept |
| 16 | −2.04% | +10.28% | outside 4.57 cycles, inside 0.0012, not kept |
| 12 | −2.65% | beyond an offset of 250 mV (+8.33% held) | not repeated |

A coarse step slows the oscillator more than the divider, so the divider's free-running point moves up against the input while the width of the range stays. At 16 steps a cycle the known case still separated a divider outside its range from one inside, but the bench would have placed the divider 1.1% of the input further from its upper edge than a fine step does, against 0.66% at 20. The 12-step run ended after its first two offsets, because the edge lay beyond the 250 mV bound that the bisection then had, and it was not repeated with the wider bound, because its shift was already 1.7%.

A maximum step of 20 ps stopped the start-up of the lock deck at 68 ps with 'timestep too small' (tt, seed 101, 0.30·VDD, band 0), and steps of 7, 8 and 10 ps ran, so the bench kept its step at 10 ps or less. The decks now run at trtol 0.7, under which the truncation error control sets the step and a 20 ps bound runs through the start-up at tt, ss and ff (doc/failures/divider-bench-cpu.md).
