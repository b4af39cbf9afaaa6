# Bias settling deck stopping at the enable edge with the grouped pump

With the pump of degenerated groups as the bias block's load, the blocks bench at ss (`signoff sim signoff/hebilock.toml blocks --corner ss`, schematic) stopped in benches/bias_settling.sp 15 ps into the rising edge of en, with "Timestep too small ... trouble with node xbias.en_bar". The same bench had run at tt.

## Cause

Not traced to the circuit. The enable edge starts every amplifier of the bias block and the pump's reference together, and the simulator's step collapses there. Driving en through 1 kOhm, through 1 kOhm with a 200 ps edge, or through an inverter pair of the kit's devices with a 50 ps edge, each run through scripts/run_deck.py at tt, ss and ff, stopped at the same edge at one corner or another, and so did gear integration and a reltol of 1e-4. No run showed the bias block failing to start.

## Fix

The deck drives en through 1 kOhm with a 200 ps edge, and the blocks bench runs it with a largest step of 20 ps in place of 100 ps. That ran at tt, ss and ff, with settling errors of 0.00095%, 0.0129% and 0.00049% against 0.1%, and a 5 ps step gave the same figures to three digits. The bias part of the blocks bench costs about 20 CPU-seconds more a corner.
