# Pump charge lost to a drifting dump node

With the grouped pump as its load at code 7, benches/pfd.sp run with fb lagging by 100 ps (a probe copy in build/explore through scripts/run_deck.py, tt, schematic, mismatch = 0) delivered 3.80, 2.18, 1.45, 1.15 and 1.02 fC in its first five reference periods, against 5.9 fC that 58.9 µA gives in 100 ps.

## Cause

The degenerated sources have almost no output conductance, so dump, which only their idle currents set, walked 15 to 70 mV below out under the one-sided pulses and did not come back. The up and down drains carry about 10,000 fins each, so every steering edge then shares their charge between dump and out.

## Fix

A follower holds dump at out and 2 pF in place of 50 fF hold it through a pulse. The same probe then gives 6.38, 6.11, 5.92, 5.80 and 5.73 fC. With 200 fF the follower alone reached 4.63 fC.
