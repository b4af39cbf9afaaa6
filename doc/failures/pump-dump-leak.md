# Pump currents at ss read through a dump node at a rail

Before the dump follower, benches/pump.sp gave the grouped pump an up and down mismatch of 3.56% at code 0 and 0.30·VDD at ss, and `make bias-seeds CORNER=ss` a mean up current 2.77% above the down current at code 0, against 0.34% or less at tt and ff (schematic). Both met their budgets, but they were not the pump's.

## Cause

benches/bias_mismatch.sp, benches/pump.sp and benches/pump_codes.sp read each current with the other source steered to the dump node alone, so dump runs toward a rail. While the down current is read, dump and up_drain rise to within 4 mV of vdd, and up_on, off with its gate at vdd, leaks from up_drain into out without any gate drive to stop it. The leak of an slvt switch grows with the temperature, so only ss shows it. A scratch deck at ss, code 0 and 0.50·VDD (build/explore/dbg2.sp through scripts/run_deck.py, schematic, mismatch = 0, a version before the rvt sources) read 16.909 µA up and 16.457 µA down, 0.45 µA apart, while both sources switched to out gave a net 0.04 µA.

## Fix

Partly. The dump follower (doc/failures/pump-dump-charge.md) holds dump near out at the low codes, whose idle current it can carry, and the same bench now gives at most 0.88% at ss. At the higher codes dump still runs to a rail in these benches. With lvt in place of slvt for up_on, down_on and the replica's switch copies, which leak about a sixth as much at ss, benches/pump.sp gave 1.11% in place of 3.56% before the follower, but code 15 at 0.70·VDD at ss fell 10.4% below its current at half supply against 8.8%, and benches/pfd.sp at tt (`make deck DECK=benches/pfd.sp CORNER=tt`) gave 0.49 fC of net charge at zero skew against 0.28 fC, so the switches stay slvt.
