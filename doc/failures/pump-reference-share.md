# Pump code currents above 1.4% with the bias block's reference

The grouped pump of doc/pump.md holds its own share of the code current spread, the code current over the reference that the bias block sank at the same seed, to 0.39 to 1.02% at codes 3 to 11 at every corner. The code currents themselves miss 1.4% at codes 8 and 9 (down, 1.47% and 1.40%) at tt, and at codes 4, 8, 9 and 10 at ss, up to 1.53% (`make bias-seeds CORNER=X`, seeds 1 to 16, schematic). They meet it at every code at ff.

An earlier version with half the diode and replica units and lvt sources, whose own share reached 1.01%, met 1.4% at every code at tt and ff. A later one with the present units, before the dump follower, missed at every code from 3 to 11 at tt with an own share of at most 0.84%.

## Cause

The reference spreads by 1.26% at tt, 1.42% at ss and 1.12% at ff over the same seeds, and every code current takes its offset whole. Two independent spreads add as the root of the sum of squares, so a 1.26% reference and a 0.8% pump give about 1.49%. Over sixteen seeds the sample correlation between the reference and the pump's own share is itself a draw, and every added or renamed group changes the draws, so the versions above did not share their seeds' offsets. In the version before the dump follower it was +0.06 to +0.31 at codes 3 to 11 at tt. At ss the reference alone exceeds the budget.

## Fix

Open. The pump's own share stays at or below about 0.8% at most codes from 3 to 11 and reaches 1.02% down at code 8 at ss, which leaves room for a reference below about 0.8%, the aim of the bias block's rework. The sweep prints both figures, so a new bias block can be judged on the same seeds.
