# Free-running phase noise above its budget

With the ring bias lines filtered through 100 kOhm and 10 pF, the blocks bench gives the free-running oscillator -78.0, -78.2 and -76.8 dBc/Hz at 1 MHz from 6.0 GHz at tt, ss and ff, against the architecture's -85 dBc/Hz (`signoff sim signoff/hebilock.toml blocks --corner X`, model budget on schematic runs). Every jitter budget is met.

## Cause

Two parts remain. The filter resistors' own thermal noise sets the lines at 1 MHz, 7.0 and 7.7 nV/√Hz at tt for vbn and vbp, and the ring's own devices set a floor below the budget. model/noise.py on the tt run's noise_inputs.json, with the bias spectra set to zero and nothing else changed, gives -84.5 dBc/Hz at 1 MHz, so the budget cannot be met from the bias block alone.

| Line filters | vbn, vbp at 1 MHz (nV/√Hz) | free-running at 1 MHz, tt (dBc/Hz) | Run |
|---|---|---|---|
| 4 kOhm, 1 pF | 20.6, 29.1 | -69.3 | blocks bench at tt, before the line filters |
| 100 kOhm, 10 pF | 7.0, 7.7 | -78.0 | blocks bench at tt |
| 300 kOhm, 10 pF | 3.8, 4.0 | -81.4 | blocks bench at tt, attempt of doc/failures/bias-filter-gate-leakage.md |
| no bias noise | 0, 0 | -84.5 | model/noise.py on the 100 kOhm run's inputs |

## What is left

Larger line capacitors would lower the resistors' noise above the corner, but they slow the fast start at ss (doc/failures/bias-fast-start-diode-pole.md), and a larger resistor moves the lines through the rings' gate leakage. The ring's own floor needs quieter main parts in the ring, which no attempt has changed.
