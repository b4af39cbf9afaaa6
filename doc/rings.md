# Oscillator and tracking divider

## Topology

The oscillator (vco) is a three-stage current-starved inverter ring. Each ring_stage holds a wide inverter between a pull-up starving position and a pull-down starving position, and a series tail device below the pull-down position. Each node carries one band_bank, five binary-weighted switched capacitors (4 fF to 64 fF, NMOS switches to vss) with no fixed part. Band code 0 is the fastest and 31 the slowest.

The pull-down position holds a main part on vbn and a control part on vctrl, and the pull-up position a main part on vbp. The control acts on the NMOS side only, because a PMOS control part would lower the current as vctrl rises and the bias block has no vctrl input. The main parts are slvt devices at twice the minimum length. At the bias block's vbn (0.42 V at tt) and vbp (0.44 V below vdd) an slvt device runs at a larger overdrive than the lvt diodes that set those voltages, so its current moves by 7.3% (NMOS) and 6.7% (PMOS) for a 12 mV threshold shift, against 10.8% and 9.3% for an lvt device. Over the corners its current follows the bias within 5% of the lvt device's.

Every group of devices that sets an edge is a group of identical units under the multiplier rule, because the specification gives each device its own 12 mV threshold sigma whatever its fins. The pull-up main part has 20 units, the pull-down main part 24, the control part 3, the inverter's PMOS 4 and its NMOS 2. Each group is one instance of the summed fins whose offset is drawn with sigma sigvt/√n, with one parameter of ring_stage (pmain_units, nmain_units, ncontrol_units, pinv_units, ninv_units) setting both, so a mismatch deck costs what a nominal one does. The ILFD's stages keep the same unit counts at half the fins, and its node dummies are two units each (dummy_units). The lumped form is held against the expanded one by the equivalence run (doc/equivalence.md).

The tracking divider (ilfd) is three ring_stage instances with starve=0.5 and three band_bank instances. The parameter halves the main, control and tail fins and the inverter, so every device that carries the stage current is half the oscillator's. The other half of each stage's inverter sits on the divider's nodes as load devices, gates on the stage input and drains on its output, each source on a node of its own, so that they carry no stage current. The divider therefore carries half the current into the same node capacitance and free-runs at f_osc/2. A divider stage with the full inverter ran up to 5.4% fast at ss, −40 °C and 0.665 V, because the inverter sets part of each edge while its input is still moving and the oscillator draws twice the current through it (doc/failures/ilfd-inverter-share.md). At the start of every edge the output shares its charge with the virtual rail, whose capacitance is mostly the drains of the starving devices, and the divider has half of them. The parameter therefore also places fill capacitors of 2.0 fF on the divider's pull-up rail and 1.6 fF on its pull-down rail. Fill devices were tried first and leaked into the edges when hot (doc/failures/ilfd-fill-leakage.md). The divider's banks are built with size = 0.98, so their capacitors are 2% smaller than the oscillator's and their switches the same. Without that the divider free-ran 1% to 2% below f_osc/2 at the slow bands, which moves its operating point up the short side of its locking range (doc/failures/ilfd-bank-offset.md).

## Injection

Each of the divider's three tails is driven from the oscillator tap whose phase at f_osc is twice the stage's own phase at f_osc/2 (progressive multi-phase injection, as in "Multi-Phase Injection Widens Lock Range of Ring-Oscillator-Based Frequency Dividers", IEEE Journal of Solid-State Circuits, vol. 43, no. 3). The taps of an inverting three-stage ring follow each other by 240° at f_osc, and the divider's nodes by 240° at f_osc/2, so stage k wants the tap 480°·k behind tap0.

| Divider stage | Input node, output node | Tail port | Oscillator tap |
|---|---|---|---|
| xstage0 | out, node1 | inj0 | tap0 |
| xstage1 | node1, node2 | inj1 | tap2 |
| xstage2 | node2, out | inj2 | tap1 |

A tail common to all three stages would cancel the second harmonic and divide by three. With progressive phases no stage keeps a tail at a fixed level, so the oscillator's tails sit at vdd/2 from a 20 kOhm divider to match the divider's tails at the injection's mean level. The two rings then differ only in the halved fins.

Every oscillator tap drives one 384-fin divider tail. tap1 also drives the count_div2 input and tap2 the outbuf input (4 fins each), and tap0 carries a dummy gate of two PMOS and two NMOS lvt fins in their place. The divider's nodes carry NMOS dummy gates of 384 fins (380 on out, which also drives the divider's input inverter), in two instances each, to match the oscillator's tap loads.

## Ports

| Subcircuit | Ports | Parameters |
|---|---|---|
| ring_stage | in out vctrl vbn vbp vdd vss tail | starve (1 in vco, 0.5 in ilfd) |
| band_bank | node b0 b1 b2 b3 b4 vdd vss | size (1 in vco, 0.98 in ilfd) |
| vco | vctrl vbn vbp b0 b1 b2 b3 b4 tap0 tap1 tap2 vdd vss | none |
| ilfd | vctrl vbn vbp b0 b1 b2 b3 b4 inj0 inj1 inj2 out vdd vss | none |
| bias | en cal ibias vbn vbp v_lo v_mid v_hi vdd vss | none |

The internal node xvco.mean (tail gate bias) must be given vdd/2 by .ic in transient runs, because it charges through 10 kOhm into about 0.3 pF of gate.

## Devices

| Device | Type | Fins (vco / ilfd) | Length | Instances a stage | Reason |
|---|---|---|---|---|---|
| pull-up main | pmos_slvt | 120 / 60 | 40 nm | 20 | sets the rising edge from vbp |
| inverter | pmos_slvt, nmos_slvt | 360, 288 / 180, 144 | 20 nm | 4 and 2 | strong enough that the starving devices set the edge |
| inverter load | pmos_slvt, nmos_slvt | 0 / 180, 144 | 20 nm | 1 and 1 a node | the inverter half that the divider's stages lack |
| pull-down main | nmos_slvt | 96 / 48 | 40 nm | 24 | sets the falling edge from vbn |
| pull-down control | nmos_slvt | 18 / 9 | 20 nm | 3 | gain, a quarter of the falling current at 0.70·VDD |
| tail | nmos_slvt | 768 / 384 | 20 nm | 1 | injection point, nearly transparent at vdd/2 |
| rail fill | capacitor | 0 / 2.0 fF and 1.6 fF | | 2 | the drain capacitance of the missing starving fins |
| band switches | nmos_slvt | 12 to 192 | 20 nm | 5 a bank | 3 fins per fF, so that the switch resistance does not change the tracking |
| tap dummies | lvt, nmos_slvt | 2 + 2 on tap0 / 380, 384, 384 | 20 nm | 2 in the vco, 6 in the ilfd | equal tap loads |

| Block | Instances, mismatch = 0 | Instances, mismatch = 1 |
|---|---|---|
| ring_stage | 6 | 54 |
| vco | 35 | 179 |
| ilfd | 42 | 189 |

With mismatch = 0, as in the closed loop, the vco has 35 instances and the ilfd 42.

## Results

Every figure below comes from ngspice on the schematic (hand-written netlists with {cwire} on every local net, no extracted layout), at the sign-off corners. Frequencies, power and tracking come from benches/ilfd_tracking.sp with the bias block, in which the divider free-runs with its tails held at vdd/2 and the oscillator's taps carry stand-ins for the tails.

Nominal circuit, oscillator frequency (GHz) and free-running tracking 2·f_ILFD/f_osc − 1 at 0.30, 0.50 and 0.70·VDD, from the ILFD runs of `signoff sim signoff/hebilock.toml blocks --corner X` on this revision:

| Band | Corner | f_osc (GHz) | Tracking |
|---|---|---|---|
| 0 | tt | 7.284 / 7.791 / 8.422 | +0.01% / +0.02% / +0.08% |
| 0 | ss | 6.372 / 6.733 / 7.199 | −0.85% / −0.87% / −0.85% |
| 0 | ff | 8.098 / 8.801 / 9.623 | +0.40% / +0.42% / +0.57% |
| 15 | tt | 4.109 / 4.383 / 4.717 | −0.32% / −0.41% / −0.49% |
| 15 | ss | 3.266 / 3.446 / 3.676 | −1.00% / −1.10% / −1.22% |
| 15 | ff | 5.083 / 5.503 / 5.980 | +0.09% / +0.00% / −0.01% |
| 31 | tt | 2.780 / 2.960 / 3.179 | +0.12% / +0.05% / −0.01% |
| 31 | ss | 2.123 / 2.237 / 2.382 | −0.35% / −0.41% / −0.49% |
| 31 | ff | 3.613 / 3.903 / 4.227 | +0.35% / +0.27% / +0.24% |

| Power at band 0 and 0.50·VDD (mW) | tt | ss | ff |
|---|---|---|---|
| vco | 1.01 | 0.76 | 1.43 |
| ilfd | 0.51 | 0.39 | 0.72 |

The gain averaged over the control range at tt is 4.0 GHz/V at band 0 and 1.4 GHz/V at band 31.

### Tracking under mismatch

`make tracking-seeds CORNER=tt` (scripts/tracking_seeds.py) runs benches/ilfd_tracking.sp with mismatch = 1 at band 15 over seeds 1 to 16 at both ends of the control range. Every device instance, the bias block's included, carries its own threshold offset.

| Corner | Control voltage | Mean | Sigma | Least | Largest | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0.30·VDD | +0.20% | 1.53% | -2.81% | +2.65% | 3316 for both ends |
| tt | 0.70·VDD | +1.13% | 1.27% | -1.16% | +3.27% | |

The oscillator frequency of the same seeds spreads by 9.0% (sigma) at 0.30·VDD, from the bias block's mismatch, and the tracking correlates with it. Seeds 1 to 9 at 0.30·VDD with the bias block's offsets set to zero give 1.12% against 1.46% with them (doc/failures/ilfd-tracking-sigma.md). The sweep has not been run at ss and ff.

### Locking range

`make lock-range CORNER=tt` (scripts/lock_range.py) runs benches/ilfd_lock.sp at bands 0, 15 and 31 and at 0.30 and 0.70·VDD. A second oscillator at the divider's band and control voltage drives the three tails. It holds for 6 ns, which gives the operating point's input frequency, and then its bias is shifted by up to 40 mV over 32 ns, which sweeps its frequency up (or down) by about 20% or more. The edge is the input frequency at the last divider edge before the divider's position against the input moves by half an input cycle from its position in the hold. An entry marked beyond means that the divider held lock to the end of the sweep. The figures are fractions of the input at the operating point, on the nominal circuit before the divider's inverter was scaled (commit 9736b353ca).

| Corner | Band | Control voltage (·VDD) | Lowest input held | Highest input held |
|---|---|---|---|---|
| tt | 0 | 0.30 | beyond -23.1% | +19.1% |
| tt | 0 | 0.70 | beyond -19.4% | beyond +18.0% |
| tt | 15 | 0.30 | beyond -22.8% | +14.0% |
| tt | 15 | 0.70 | beyond -19.5% | +17.0% |
| tt | 31 | 0.30 | beyond -22.4% | +12.7% |
| tt | 31 | 0.70 | beyond -19.2% | +15.6% |
| ss | 0 | 0.30 | beyond -19.9% | +16.5% |
| ss | 0 | 0.70 | beyond -16.7% | beyond +15.5% |
| ss | 15 | 0.30 | beyond -19.7% | +10.5% |
| ss | 15 | 0.70 | beyond -16.9% | +14.7% |
| ss | 31 | 0.30 | beyond -19.3% | +9.7% |
| ss | 31 | 0.70 | beyond -16.4% | +13.1% |
| ff | 0 | 0.30 | beyond -26.7% | +20.4% |
| ff | 0 | 0.70 | beyond -22.2% | beyond +20.7% |
| ff | 15 | 0.30 | beyond -26.2% | +15.3% |
| ff | 15 | 0.70 | beyond -22.6% | +18.4% |
| ff | 31 | 0.30 | beyond -25.8% | +14.1% |
| ff | 31 | 0.70 | beyond -22.4% | +16.5% |

The runs took 961 s (tt), 780 s (ss) and 1687 s (ff) of CPU for the twelve sweeps of a corner. The ff runs use a 1 ps step limit (doc/failures/lock-bench-timestep-ff.md). The divider holds at least +12.7% and beyond -19% at tt and ff, and misses +11% at ss at band 15 and band 31 at 0.30·VDD.

On this revision the same sweep was rerun one point at a time (doc/failures/ilfd-inverter-share.md, nominal circuit, 2 ps step at tt and ss, 1 ps at ff):

| Corner | Band | Control voltage (·VDD) | Highest input held |
|---|---|---|---|
| tt | 31 | 0.30 | +14.2% |
| ss | 15 | 0.30 | +12.5% |
| ss | 31 | 0.30 | +11.6% |
| ss | 31 | 0.70 | +13.6% |
| ff | 31 | 0.30 | +15.5% |

The sweep of both edges at every band and end on this revision is in doc/divider_lock.md, and every edge there meets ±11% at tt, ss and ff.

## Open items

- The tracking sigma at 0.30·VDD was 1.53% at tt against 1.4% on the circuit before the inverter scaling (doc/failures/ilfd-tracking-sigma.md). The sweep has not been run at ss and ff, nor on this revision.
- Band 31 at 0.50·VDD runs at 3.903 GHz at ff, above the 3.9 GHz range budget. Band overlap over all 32 bands and the starving share have not been measured on this circuit.
- At ff, 110 °C and 0.735 V the upper locking edge is +7.6% at band 31 and 0.30·VDD against 11%, because the injection's reach above the free-running point shortens at 110 °C (doc/failures/ilfd-lock-upper-crossings.md).
- The gain near 0.50·VDD is 4.0 GHz/V at band 0 and 1.4 GHz/V at band 31 at tt, outside 1.5 to 3.5 GHz/V at both ends, because the bands span a ratio of 2.7 while the control part carries a fixed share of the current.
