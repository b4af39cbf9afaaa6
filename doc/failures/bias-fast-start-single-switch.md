# Fast start with a single bypass device

The first fast start of the ring bias lines shorted each 200 kOhm line filter resistor with one device, an nmos_lvt of 8 fins across rfilter_n and a pmos_lvt of 8 fins across rfilter_p, opened by a 100 kOhm and 1 pF delay from en. `make deck DECK=benches/bias_settling.sp CORNER=tt` gave settling_vbn_pct 1.06 and settling_vbp_pct 1.28 against the row bias_settling's 0.1% (schematic, mismatch = 0, 18.8 CPU-seconds).

## Cause

At tt vbn sits at 0.41 V and vbp at 0.26 V, so the nmos bypass had 0.29 V of gate drive and the pmos bypass 0.26 V, both close to their thresholds. The bypass was too weak to bring the 10 pF lines to the diodes, and when the switches opened 67 ns after en vbn was about 11% and vbp about 14% short of their diodes, read from the same deck with the diode nodes written out. The filters' time constant of 2 µs then held that error, and the row saw only the part of it that the lines recovered between 100 and 300 ns.

## Fix

Each bypass is a transmission gate of an nmos_slvt and a pmos_slvt device, so that one of the two always has at least 0.4 V of gate drive.
