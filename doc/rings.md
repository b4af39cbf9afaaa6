# Oscillator, tracking divider and bias

## Topology

The oscillator (vco) is a three-stage current-starved inverter ring. Each ring_stage holds a wide inverter between a pull-up starving device and a pull-down starving position, and a series tail device below the pull-down starving devices. Each node carries one band_bank, a fixed 12 fF capacitor plus five binary-weighted switched capacitors (4 fF to 64 fF, NMOS switches to vss). Band code 0 is the fastest and 31 the slowest.

The control voltage acts on the NMOS side only. The pull-down position holds a main part on vbn and a control part on vctrl, while the pull-up position holds only a main part on vbp. A PMOS control part with its gate on vctrl would lower the current as vctrl rises, and a vbp that follows vctrl would need vctrl in the bias block, which has no such port. With the control on one side the falling edges carry the whole gain.

The tracking divider (ilfd) is three ring_stage instances with starve=0.5 and three band_bank instances. The parameter halves the main, control and tail fins, so the divider carries half the current into the same node capacitance and free-runs at f_osc/2. The divider is injected through the tail of its first stage, whose gate is the inj port (tap0). The tails of the two other stages sit at vdd/2 from a resistor divider. The oscillator stages carry the same tail at the same mean level, so that the only difference between the two rings is the halved fins. Without the tail in the oscillator the divider ran 14% to 20% slow, because the tail degenerates the starving devices. This tail is the one extra port of ring_stage (tail).

The tail sits below the starving devices. Placed between the inverter and the starving devices it tracked worse (-12% at band 0), because the tail's drain capacitance then shares charge with the output node at the start of every falling edge.

Each oscillator node carries the same tap load. tap0 drives the divider's injection gate (384 fins), tap1 the count_div2 input and tap2 the outbuf input (4 fins each). One NMOS dummy per node (8, 388 and 388 fins) makes the three loads equal. Each divider node carries an 18 fF capacitor in place of that tap load.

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
| tap dummies | nmos_slvt | 8, 388, 388 | 20 nm | 3 in vco | equal tap loads |

The vco has 36 device instances and the ilfd 33, 69 together. The bias has 18.

## Bias

A 200 kOhm ladder, switched on by en, gives 0.2 vdd. A five-transistor amplifier with an rvt PMOS pair forces that voltage across rsense (13.15 kOhm), and the forced device sinks the pump reference from ibias. A copy device with one sixth of the resistance and six times the fins feeds a PMOS diode (vbp) and, through a PMOS mirror, an NMOS diode (vbn), at about 57 uA. Both pass 10 kOhm and 1 pF filters. A 4 kOhm ladder with a 128-fin footer gated by cal gives v_lo, v_mid and v_hi. When en is low every branch is open, vbn is pulled to vss and vbp to vdd.

## Results

Figures from benches/vco_band.sp and benches/ilfd_tracking.sp with the bias block, except where noted.

| Figure | tt | ss | ff |
|---|---|---|---|
| band 0 at 0.30 / 0.50 / 0.70 vdd (GHz) | 6.19 / 6.64 / 7.20 | - / 5.25 / 5.62 | 7.15 / - / 8.47 |
| band 31 at 0.30 / 0.50 / 0.70 vdd (GHz) | 2.61 / 2.79 / 3.02 | 1.85 / - / 2.12 | 3.71 / 4.03 / 4.01 |
| tracking, bands 0, 15, 31 at 0.30 and 0.70 vdd | -0.1% to +1.5% | -2.7% to -4.9% (bands 0, 31) | +3.0% to +8.4% (bands 0, 31) |
| vco power, band 0 at 0.50 vdd (mW) | 1.04 | 0.75 | - |
| ilfd power, band 0 at 0.50 vdd (mW) | 0.47 | - | - |

With an ideal bias current of 80 uA times vdd/0.7/rscale in place of the bias block, the range held at all three corners (ss band 0 at 0.70 vdd 6.67 GHz, ff band 31 at 0.50 vdd 3.73 GHz). Over all 32 bands at tt the span of a band over the control range is about 13% and the step to the next band 3.5% to 4%, so the span is about 3.4 times the step. The gain near 0.50 vdd is about 3.3 GHz/V at band 0 and 1.3 GHz/V at band 31 at tt.

The locking range was measured with an oscillator of its own driving inj, at band 15 and 0.30 vdd at tt, with the divider's tap stand-in at 10 fF. The divider held lock from -9.9% to +9.5% of the input. With the 18 fF stand-in it has not been measured again.

| Bias figure | tt | ss | ff |
|---|---|---|---|
| ibias sink (uA) | 9.43 | 6.94 | 12.42 |
| ring bias current (uA) | 56.7 | 41.1 | 75.4 |
| vbn settling error 100 ns after en | 0.19% | 1.1% | 0.014% |
| v_lo, v_mid, v_hi / vdd | 0.420, 0.500, 0.580 | 0.421, 0.501, 0.581 | 0.419, 0.499, 0.579 |

## Open items

- At ss the amplifier does not force vref across rsense (ibias 6.9 uA instead of 8.3 uA) and vbn has not settled to 0.1% after 100 ns. The ring current falls to 0.72 of tt instead of 0.83, so band 0 reaches only 5.62 GHz at 0.70 vdd. The amplifier needs more gain and headroom at ss.
- The tracking moves with the corner because the divider's 18 fF stand-in scales with cscale while the oscillator's tap loads are gate capacitance. Dummy gates in the divider in place of the capacitors would track, at three instances.
- The locking range is about +-10%, short of +-12%, and it was measured only at 0.30 vdd.
