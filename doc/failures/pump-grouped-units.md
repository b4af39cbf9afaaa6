# Pump trimmed by groups of degenerated instances

The second redesign of the pump for its code current sigma of 2% built the up current as one mirror transfer from ibias into 16 groups, one for each set of trim bits, sized from the register table. Each group was made of single-fin slvt instances sharing one source resistor of about 0.15 V drop, switched by a tree of rvt headers, with the down sink built the same way in NMOS. The replica's switch was split into four series segments so that its drop followed the main switch at high codes. The pump grew from 30 instances to 102 at mismatch = 0 and 1,323 with mismatch on.

It was run on its own branch and is not in this revision. Its figures, all from the schematic:

| Run | Figure | Budget |
|---|---|---|
| make bias-seeds CORNER=tt, seeds 1 to 16, with code 0 at 20.1 uA | code current sigma 1.73% to 2.37% at codes 0, 7 and 15 | 2% |
| the same sweep, the pump's ratio to the reference it sinks | 0.77% to 1.35% | |
| the bias block's reference current alone, same seeds, own small deck | 1.39%, seed 10 at +3.4% | |
| benches/pump.sp, worst up and down mismatch from 0.30 to 0.70 VDD | -0.7% tt, -4.6% ss, 0.3% ff | 5% |
| blocks bench at tt, ss and ff | every pump row met, bandwidth_low 6.006 MHz at tt and 5.21 MHz at ss | at least 6 MHz |
| loop bench at tt | stopped at 400 of 600 ns after 44.6 CPU-minutes, about 67 projected | 25 |

The sweep at ss and ff did not run. The ss bandwidth was measured before the gain trim was taken at the lock point, and was not run again with it.

## Cause

Four of the six currents still miss 2%, and half of their spread is the bias block's own pump reference, so the pump alone can't meet the budget. The larger steering switches and the 1,323 instances made the loop deck about half as slow again.

## Fix

Open (pending row pump_mismatch). A third attempt needs a tighter pump reference in the bias block as well as the pump, and a pump whose instance count at mismatch = 0 stays near the present one.
