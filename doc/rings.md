# Oscillator, tracking divider and bias

## Topology

The oscillator (vco) is a three-stage current-starved inverter ring. Each ring_stage holds a wide inverter between a pull-up starving device and a pull-down starving position, and a series tail device below the pull-down starving devices. Each node carries one band_bank, five binary-weighted switched capacitors (4 fF to 64 fF, NMOS switches to vss) with no fixed part. Band code 0 is the fastest and 31 the slowest. An earlier fixed 12 fF part was removed, because band 0 at ss and band 31 at ff could not both hold with it. Without it the ratio of band 0 to band 31 rises from 2.4 to 2.6.

The control voltage acts on the NMOS side only. The pull-down position holds a main part on vbn and a control part on vctrl, while the pull-up position holds only a main part on vbp. A PMOS control part with its gate on vctrl would lower the current as vctrl rises, and a vbp that follows vctrl would need vctrl in the bias block, which has no such port. With the control on one side the falling edges carry the whole gain.

The tracking divider (ilfd) is three ring_stage instances with starve=0.5 and three band_bank instances. The parameter halves the main, control and tail fins, so the divider carries half the current into the same node capacitance and free-runs at f_osc/2. The divider is injected through the tail of its first stage, whose gate is the inj port (tap0). The tails of the two other stages sit at vdd/2 from a resistor divider. The oscillator stages carry the same tail at the same mean level, so that the only difference between the two rings is the halved fins. Without the tail in the oscillator the divider ran 14% to 20% slow, because the tail degenerates the starving devices. This tail is the one extra port of ring_stage (tail).

The tail sits below the starving devices. Placed between the inverter and the starving devices it tracked worse (-12% at band 0), because the tail's drain capacitance then shares charge with the output node at the start of every falling edge.

Each oscillator node carries the same tap load. tap0 drives the divider's injection gate (384 fins), tap1 the count_div2 input and tap2 the outbuf input (4 fins each). One NMOS dummy per node (8, 388 and 388 fins) makes the three loads equal. The divider carries the same kind of dummy gate on each of its nodes (364, 364 and 360 fins on node1, node2 and out, where out also drives the divider's input inverter), so that the two rings see the same kind of load at every corner. The count is 28 fins below the oscillator's 392, which centres the tracking at tt.

## Ports

| Subcircuit | Ports | Parameters |
|---|---|---|
| ring_stage | in out vctrl vbn vbp vdd vss tail | starve (1 in vco, 0.5 in ilfd) |
| band_bank | node b0 b1 b2 b3 b4 vdd vss | none |
| vco | vctrl vbn vbp b0 b1 b2 b3 b4 tap0 tap1 tap2 vdd vss | none |
| ilfd | vctrl vbn vbp b0 b1 b2 b3 b4 inj out vdd vss | none |
| bias | en cal ibias vbn vbp v_lo v_mid v_hi vdd vss | none |

The internal nodes xvco.mean and xilfd.mean (tail gate bias) must be given vdd/2 by .ic in transient runs, because they charge through 10 kOhm into about 0.3 pF of gate.

## Devices

| Device | Type | Fins (vco / ilfd) | Length | Instances | Reason |
|---|---|---|---|---|---|
| pull-up main | pmos_lvt | 192 / 96 | 40 nm | 1 per stage | sets the rising edge from vbp |
| inverter | pmos_slvt, nmos_slvt | 360, 288 | 20 nm | 2 per stage | strong enough that the starving devices set the edge |
| pull-down main | nmos_lvt | 144 / 72 | 40 nm | 1 per stage | sets the falling edge from vbn |
| pull-down control | nmos_slvt | 18 / 9 | 20 nm | 1 per stage | gain, moderate inversion down to 0.30 vdd |
| tail | nmos_slvt | 768 / 384 | 20 nm | 1 per stage | injection point, nearly transparent at vdd/2 |
| band switches | nmos_slvt | 12 to 192 | 20 nm | 5 per bank | 3 fins per fF, so that the switch resistance does not change the tracking |
| tap dummies | nmos_slvt | 8, 388, 388 / 364, 364, 360 | 20 nm | 3 in each ring | equal tap loads |

The vco has 36 device instances and the ilfd 36, 72 together. The bias has 21.

## Bias

A 200 kOhm ladder, switched on by en, gives vref = 0.2 vdd. A two-stage amplifier forces vref across rsense (14 kOhm), and the forced device (nmos_slvt, 16 fins) sinks the pump reference of 0.2 vdd/rsense from ibias, 10 uA at tt. The first stage is an rvt PMOS pair with an NMOS mirror load, and the second an NMOS common-source device with a PMOS current source, compensated by 100 fF from its output to its input. Both PMOS current sources mirror a diode fed through 200 kOhm. The output device runs at the current density of the mirror load, so the amplifier has no systematic offset, and its output sits about 0.1 V below the PMOS pair's tail at ss. This removes the headroom that the earlier single-stage amplifier lacked at ss.

A copy device with 6 times the fins and 2.55 kOhm of degeneration feeds a PMOS diode (vbp) and, through a PMOS mirror, an NMOS diode (vbn), at 55 uA at tt. Both diodes pass 4 kOhm and 1 pF filters. The filter resistance is set by the settling time at ss, because no timing signal exists to bypass a larger resistor after en rises. A 4 kOhm ladder with a 128-fin footer gated by cal gives v_lo, v_mid and v_hi. When en is low every branch is open, vbn is pulled to vss and vbp to vdd.

## Results

Every figure below is simulated in ngspice on the schematic, with no extracted layout. Frequencies and tracking come from benches/vco_band.sp and benches/ilfd_tracking.sp with the bias block. The ibias and settling rows of the bias table come from benches/bias_settling.sp in the blocks bench of the sign-off run, which loads the bias block with the pump and with still devices of the rings' main-part fins. The ring current and ladder rows come from an earlier bench of the bias block with capacitors in place of the ring gates. The locking range comes from benches/ilfd_lock.sp, in which a second oscillator at its own band and control voltage drives inj.

| Figure | tt | ss | ff |
|---|---|---|---|
| band 0 at 0.30 / 0.50 / 0.70 vdd (GHz) | 6.93 / 7.47 / 8.15 | 6.24 / 6.63 / 7.16 | 7.28 / 7.99 / 8.84 |
| band 15 at 0.30 / 0.70 vdd (GHz) | 3.93 / 4.59 | 3.22 / 3.69 | 4.60 / 5.52 |
| band 31 at 0.30 / 0.50 / 0.70 vdd (GHz) | 2.67 / 2.87 / 3.10 | 2.09 / 2.23 / 2.40 | 3.28 / 3.58 / 3.91 |
| smallest overlap of adjacent bands, fraction of the narrower span (all 32 bands, sign-off blocks bench) | 0.73 | 0.60 | 0.82 |
| smallest ratio of band span to band step | 3.8 | 2.6 | 5.9 (bands 0 to 4, 15, 16, 30, 31) |
| tracking, bands 0, 15, 31 at 0.30, 0.50, 0.70 vdd | -1.1% to +0.5% | -1.4% to +0.5% | -1.3% to +0.2% |
| vco power, band 0 at 0.50 vdd (mW) | 1.01 | 0.78 | 1.38 |
| ilfd power, band 0 at 0.50 vdd (mW) | 0.51 | 0.41 | 0.69 |

The span is taken from 0.30 to 0.70 vdd and the step at 0.30 vdd. The gain averaged over the control range is 4.3 GHz/V at band 0 and 1.6 GHz/V at band 31 at tt.

| Bias figure | tt | ss | ff |
|---|---|---|---|
| ibias sink (uA) | 10.01 | 8.27 | 12.35 |
| ibias against 0.2 vdd/rsense | 0.0% | +0.1% | 0.0% |
| ring bias current (uA) | 54.9 | 44.5 | 68.1 |
| larger of the vbn and vbp settling errors 100 ns after en | 0.0006% | 0.023% | 0.000003% |
| v_lo, v_mid, v_hi / vdd | 0.420, 0.500, 0.580 | 0.421, 0.501, 0.581 | 0.419, 0.499, 0.580 |

The locking range at band 15 and tt, as the input's offset from the oscillator's own frequency at the divider's band and control voltage:

| Divider control voltage | Highest input held | Lowest input tried and held |
|---|---|---|
| 0.30 vdd | +3.0% (not held at +5.1%) | -15.2% |
| 0.70 vdd | +2.4% (not held at +5.6%) | -16.0% |

The range is lopsided because the tail can only take current away. At vdd/2 it is nearly transparent, so an input that is high gives stage 0 little more current than the free-running ring has, while an input that is low stops its falling edge altogether. Under injection the divider therefore runs about 3% below its free-running frequency, and the range is centred below the oscillator.

## Open items

- The locking range above the input is +3% at both ends of the control range, short of +12%. A smaller tail (384 or 192 fins in the oscillator) or a lower tail level (0.40 or 0.30 vdd) moved the upper edge by only 1% to 3% and slowed the ring by 6% to 19%. An extra rvt pull-down of 48 fins on node1, gated by inj, held +5% and missed +8%, and at 96 fins it stopped the divider. The injection needs a stronger upward action, for example a tail that limits the current at the mean level.
- The gain at band 0 (4.3 GHz/V at tt) is above the 3.5 GHz/V budget.
- The crossings outside the three corners and the mismatch runs have not been simulated.
