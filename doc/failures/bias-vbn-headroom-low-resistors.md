# vbn loop headroom with low resistors

The bias block of commit 46761f0 forced 0.30·VDD across rsense_high (790 Ohm) through Nhigh_force, a 128-fin pmos_slvt, into the vbn diode. At ss, 0.665 V and 110 °C with resistors 15% and capacitors 10% low (crossing ss_passives_low) the second stage pulled the device's gate to 0.041 V, 32.6 mV were left from its source to its drain, and the drop across rsense_high read 7.9% short of its ladder tap (benches/bias_settling.sp through `python3 scripts/crossings.py --blocks bias`, schematic, mismatch = 0). With the loop broken at its amplifier's input, in a one-off deck that is not committed (en and cal high, 60 fF on vbn and vbp, the idle pump at code 7 on ibias), the dc loop gain was −28.2 dB with no unity-gain crossing, against 21.4 dB at ss with nominal passives. The vbp and pump loops at the same crossing stayed within 0.14% of their taps. The settling row passed, because a railed loop settles at once.

## Cause

The drop across the sense resistor, the vbn diode's gate voltage and Nhigh_force share the supply. With the resistors 15% low the forced current rises by 17.6%, the diode's gate voltage rises with it to about 0.449 V, and 0.665 V less 0.30·VDD and the diode leaves about 16 mV for the device at the full current.

## Attempts

Each attempt ran benches/bias_settling.sp at tt, ss, ff and the five crossings with a wrapper that is not committed (schematic, mismatch = 0). The figure is the drop across rsense_high against its ladder tap.

| Circuit | ss_passives_low | Worst elsewhere | Outcome |
|---|---|---|---|
| 0.25·VDD across 658.3 Ohm, 128-fin pmos_slvt | −1.61%, 43.4 mV | +0.16% (ff_hot) | the device still in deep triode |
| the same with a 256-fin pmos_slvt | −0.14%, 38.8 mV | +0.60% (ff_hot) | the gate sits above the second stage's balanced level at 110 °C, where its current source takes more current than the tail's half |
| 0.20·VDD across 526.7 Ohm, 128-fin pmos_slvt | −0.79%, 73.8 mV | +1.09% (ff_hot) | the amplifier's input common mode at 0.80·VDD costs its gain |
| 0.25·VDD across 658.3 Ohm, 512-fin pmos_lvt | −0.05%, 38.5 mV | +0.36% (ff_hot) | kept |

## Fix

The ladder's upper tap moves from 0.70 to 0.75 of VDD (rladder_top 100 kOhm, rladder_upper 160 kOhm), rsense_high from 790 to 658.3 Ohm, so the loop forces the same current with 0.25·VDD, and Nhigh_force is a 512-fin pmos_lvt (commit 8a98f4d). The lvt device's higher threshold keeps its gate low enough at 110 °C, and its width keeps the loop's gain with under 40 mV across it. The broken-loop deck gives 25.2 dB of dc gain at ss_passives_low with 86.9° of phase margin at 44.7 MHz, and at least 25.2 dB and 86.9° at every corner and crossing. The figures of the block are in doc/bias.md and doc/crossings.md.
