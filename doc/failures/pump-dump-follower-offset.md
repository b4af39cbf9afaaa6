# Static phase error from the dump follower's offset

With the pump of degenerated groups, the loop bench at ss (`signoff sim signoff/hebilock.toml loop --corner ss`, schematic, code 6) settled with 16.96 ps of static phase error against the row's 15 ps, where the earlier pump had given 2.94 ps at the same code. At tt it gave 7.86 ps against 5.37 ps before. The detector and pump skew deck of the same bench read a zero-charge skew of −15.3 ps at ss and −5.5 ps at tt.

## Cause

The one-stage follower that holds dump at out sat 3.05 mV above out at ss and 1.04 mV at tt at the lock point (an operating point of the idle pump with out held at the bench's vctrl, schematic, a scratch deck run through scripts/run_deck.py). Its diode-connected load and its output sit at different drain voltages, 0.401 V against 0.351 V at ss, and that gives a systematic offset. The sources' drains carry about 10,000 fins on each side, so every steering edge shares their charge with out through that offset. The skew moved by about 5 ps for each millivolt at both corners. Under mismatch it was larger still. At tt, seed 7, the skew deck read −44.2 ps, and −4.2 ps with the follower's devices alone free of offsets (a scratch script calling the loop bench's skew function on copies of the netlist).

Degenerating and stacking the follower's loads brought the offset at the lock point down to 0.9 to 1.5 mV at ss, but at 0.70·VDD the loads then ran out of headroom and the offset grew to −11 to −17 mV, against −3.1 mV for the first follower.

## Fix

The follower has a second stage, a PMOS pull-up matched to the first stage's load at twice its current, with Miller compensation and a zero resistor. The first stage's output then sits at the load diode's level, and the offset is below 0.12 mV from 0.30 to 0.70·VDD at tt, ss and ff (same operating point deck). Its pair and loads are groups of 256 units, so that the random offset is about 1.5 mV sigma.
