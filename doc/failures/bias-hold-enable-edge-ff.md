# Hold deck stopping at the enable edge at ff

With the line filters and the fast start in the bias block, `make deck DECK=benches/bias_hold.sp CORNER=ff` stopped 35 ps into the rising edge of en with "Timestep too small ... trouble with node xbias.en_bar" (schematic, mismatch = 0). The deck then drove en from an ideal source with a 50 ps edge. The same deck ran at tt and ss, and on the block before the change at ff.

## Cause

Not traced to the circuit. It is the simulator's step at the edge where every amplifier and both ladders start together, as in bias-enable-edge-ff.md and bias-settling-enable-step.md.

## Fix

The hold deck drives en through 1 kOhm with a 200 ps edge, as the settling deck does, and runs at tt, ss and ff.
