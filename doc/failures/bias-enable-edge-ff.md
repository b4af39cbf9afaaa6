# Bias settling deck stopping at the enable edge at ff

With the amplifiers' enable switch Nampfoot at 64 fins, `python3 scripts/run_deck.py benches/bias_settling.sp ff` (schematic, mismatch = 0) stopped 15 ps into the rising edge of en with "Timestep too small ... trouble with node xbias.en_bar". The same deck ran at tt and ss. At ff it ran with the switch at 32 or 48 fins, and with 64 fins when reltol was tightened to 1e-4 in a copy of the deck.

## Cause

Not traced. The failure is the simulator's time step at the edge where every amplifier and both ladders start together, as with the slvt forcing devices earlier (bias-enable-timestep.md), and no run showed a fault in the circuit's behaviour.

## Fix

The switch has 48 fins, and the settling and hold decks run at tt, ss and ff. The crossings were not run on this block, so a crossing can still meet the same stop.
