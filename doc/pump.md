# Phase detector, charge pump and loop filter

These three blocks turn the phase difference between the reference and the divider output into the control voltage vctrl. Every figure below comes from a schematic transient or operating point in ngspice on the ASAP7 models, with {cwire} on every internal net. The corner headers are the sign-off ones (tt 0.7 V 25 °C, ss 0.665 V 110 °C, ff 0.735 V -40 °C).

## pfd

The detector is a tri-state PFD built from two dynamic edge latches and a shared reset. Each latch has an arm node, precharged high through a PMOS while its clock is low and discharged by reset, and a latch node that falls when the clock rises with the arm node high. The latch node is the active-low up (or dn) state. An OAI gate raises reset_early when both latch nodes are low or when en is low. One inverter loaded by 2.5 fF and one driver delay it into reset, and that delay sets how long up and dn overlap at zero phase error, so the detector has no dead zone. While en is low, reset is held high, both arm nodes stay low and up and dn stay low.

| Port | Direction | Use |
|---|---|---|
| ref | in | 250 MHz reference, rising edges used |
| fb | in | divider output, rising edges used |
| en | in | low holds up and dn low (upb, dnb high) |
| up, upb | out | up request and its complement |
| dn, dnb | out | down request and its complement |
| vdd, vss | supply | |

| Device | Type, fins | Reason |
|---|---|---|
| ref_arm_pull, fb_arm_pull | pmos_lvt, 1 | weak, so that reset wins when it arrives while the clock is low |
| ref_arm_reset, fb_arm_reset | nmos_lvt, 2 | overrides the arm pull-up |
| latch pull-up and two-high stack | 1 and 2 | dynamic latch node, held for at most half a reference period |
| reset OAI | 1 and 2 | series PMOS pair has 2 fins |
| reset_delay | 1 fin each, 2.5 fF load | sets the 40 to 100 ps overlap at every corner |
| up, dn drivers | 4 and 3 | drive the second inverter and a 40-fin or 32-fin switch gate |
| upb, dnb drivers | 8 and 6 | drive a 40-fin or 32-fin switch gate |

The dynamic nodes have no DC path while their clock is low, so a deck must start with en low (or preset the latch nodes with .ic), otherwise the operating point may not converge. The logic holds pfd_en low during start-up, and the closed-loop deck presets the latch nodes by .ic.

Reset overlap at zero skew, measured at half supply on up and dn in benches/pfd.sp with the pump as load (code 7, output held at half supply):

| Corner | up | dn |
|---|---|---|
| tt | 63 ps | 65 ps |
| ss | 89 ps | 91 ps |
| ff | 45 ps | 47 ps |

At tt with the pump at code 7 (65 µA), a lag of fb against ref of 5, 10, 20 and 100 ps gives a net pump charge of 0.48, 0.81, 1.43 and 6.16 fC in one reference period, a lead of the same amounts gives -0.16, -0.48, -1.11 and -6.13 fC, and zero skew gives 0.17 fC. The offset of 0.17 fC corresponds to a static phase error of about -2.6 ps. A sweep of the skew from -8 to +12 ps in 1 ps steps with a 1 ps largest step gives a net charge that rises by 0.054 to 0.078 fC from one picosecond to the next, 0.064 fC a picosecond on average, with no flat stretch near zero skew. The detector's enable is the net pfd_en in benches/pfd.sp, apart from the bias block's en. With en low the largest level on up and dn is below 0.5 mV at every corner.

## pump

The pump is a current-steering charge pump whose current is trimmed by four cascaded single-bit mirror ratios, so that the current is the product of one factor per bit. The bias block sinks I_ref = 10 µA from ibias, which the pump holds with its own diode-connected PMOS (0.418 V at tt).

The chain is as follows. The input diode at ibias has 11 fins plus 2 that bit 0 disconnects (factor 13/11). The first PMOS mirror has 10 fins plus 4 that bit 1 connects by switching their gate between ibias and vdd (factor 14/10). An NMOS mirror of 3 to 5 fins turns the current around into a second PMOS diode, pmirror, of 14 fins plus 13 that bit 2 disconnects (factor 27/14). The up source has 42 fins on pmirror plus 105 fins on trim3_gate, which bit 3 switches between pmirror and vdd (factor 147/42). The nominal factors are 1.18, 1.40, 1.93 and 3.50, a little above 1.17, 1.17², 1.17⁴ and 1.17⁸, because the measured factors come out 1 to 3% low.

The up and down sources never switch off. Each is steered either to out or to the dump node by a pair of slvt switches (up and upb for the PMOS pair, dn and dnb for the NMOS pair). While both are idle, the up current flows into dump and the down current out of it, so dump settles where the two are equal. A replica of one seventh of the up source, with a copy of the up switch, feeds a one-seventh NMOS sink. A five-transistor amplifier compares the replica node with out and drives down_bias, the gate of both NMOS sinks, so the down current equals the up current at the output voltage.

| Port | Direction | Use |
|---|---|---|
| up, upb | in | steer the up current to out (up high, upb low) |
| dn, dnb | in | steer the down current to out (dn high, dnb low) |
| icp0 to icp3 | in | trim code k, static CMOS levels |
| ibias | in | reference current sunk by the bias block |
| out | out | to cp of the filter |
| vdd, vss | supply | |

| Device | Type, L, fins | Reason |
|---|---|---|
| mirror and source devices | lvt, 40n | longer than minimum for ratio accuracy |
| trim0_switch, trim2_switch | pmos_lvt, 20n, 1 and 4 | series switch in a diode branch, off when the bit is high |
| trim1_pass, trim3_pass | nmos_lvt, 20n, 1 and 2 | pass the bias to the switched gate, no DC current |
| trim1_off, trim3_off | pmos_lvt, 20n, 1 | hold the switched gate at vdd |
| up_base, up_trim3 | pmos_lvt, 40n, 42 and 105 | below 2 µA a fin, so the source keeps its current with 0.2 V across it |
| down_sink | nmos_lvt, 40n, 84 | headroom at 0.30·vdd at ss |
| up_on, up_off | pmos_slvt, 20n, 40 | steering switch, also a cascode near the low end of the range |
| down_on, down_off | nmos_slvt, 20n, 32 | the same on the down side |
| replica devices | 6, 15, 6 and 12 fins | one seventh of the up source, switch and sink |
| amplifier | slvt input pair, 2 fins | input common mode down to 0.30·vdd |
| cdecouple_pmirror, cdecouple_trim3 | 200 fF to vdd | hold the source gates against the switching kick |
| ccompensate | 2 pF | dominant pole of the replica loop |
| cdump | 50 fF | holds dump while both sources are switched to out |

Pump current at half supply for every code, from an earlier version of benches/pump.sp that fed ibias from an ideal 10 µA sink (up and down in µA). The deck now takes the bias block, and the blocks bench of the sign-off run measures the codes with the bias block through benches/pump_code.sp (README).

| Code | tt up | tt down | ss up | ss down | ff up | ff down |
|---|---|---|---|---|---|---|
| 0 | 21.6 | 21.7 | 21.9 | 21.6 | 21.9 | 21.9 |
| 1 | 25.2 | 25.3 | 25.4 | 25.2 | 25.6 | 25.6 |
| 2 | 29.7 | 29.8 | 29.9 | 29.6 | 30.1 | 30.2 |
| 3 | 34.7 | 34.7 | 34.7 | 34.4 | 35.2 | 35.2 |
| 4 | 40.8 | 40.9 | 40.9 | 40.6 | 41.4 | 41.5 |
| 5 | 47.6 | 47.6 | 47.4 | 47.0 | 48.4 | 48.4 |
| 6 | 55.9 | 55.9 | 55.5 | 55.0 | 57.0 | 57.0 |
| 7 | 65.1 | 65.0 | 64.0 | 63.5 | 66.5 | 66.4 |
| 8 | 75.3 | 75.1 | 76.0 | 75.3 | 76.3 | 76.2 |
| 9 | 87.9 | 87.6 | 88.3 | 87.4 | 89.1 | 88.9 |
| 10 | 103.4 | 102.9 | 103.6 | 102.4 | 104.9 | 104.6 |
| 11 | 120.5 | 119.8 | 119.9 | 118.3 | 122.5 | 122.0 |
| 12 | 141.6 | 140.6 | 140.8 | 138.7 | 144.1 | 143.4 |
| 13 | 164.9 | 163.3 | 162.4 | 159.5 | 168.1 | 167.1 |
| 14 | 193.3 | 191.0 | 188.8 | 184.9 | 197.7 | 196.2 |
| 15 | 224.4 | 221.2 | 216.2 | 210.8 | 230.5 | 228.3 |

| Corner | Span (code 15 over code 0) | Smallest step | Largest step |
|---|---|---|---|
| tt | 10.38 | 15.7% | 17.8% |
| ss | 9.88 | 14.5% | 18.8% |
| ff | 10.53 | 14.7% | 17.8% |

Largest up and down mismatch, 2·(I_up − I_down)/(I_up + I_down), over the output range 0.30·vdd to 0.70·vdd in steps of 0.05·vdd:

| Corner | Code 0 | Code 7 | Code 15 |
|---|---|---|---|
| tt | 4.9% at 0.70·vdd | 2.7% at 0.70·vdd | 2.7% at 0.30·vdd |
| ss | 5.2% at 0.70·vdd | 4.5% at 0.70·vdd | 6.6% at 0.30·vdd |
| ff | 4.9% at 0.70·vdd | 2.2% at 0.70·vdd | 1.4% at 0.30·vdd |

The mismatch is largest at the ends of the range, where the source or the sink leaves saturation and the replica does not follow it exactly. The budget of 5% is exceeded at ss for code 0 at 0.70·vdd and code 15 at 0.30·vdd.

The bench measures each current with the other source idle. That is valid for this pump because the idle source then steers into dump and the replica loop, not dump, sets down_bias.

## loop_filter

The filter is R1 in series with C1 from cp to ground, C2 from cp to ground, and R3 from cp to vctrl with C3 to ground as the extra pole. Three NMOS slvt switches of 8 fins connect cp to v_lo, v_mid or v_hi while force_lo, force_mid or force_hi is high, and three of 64 fins connect the same taps to c1_top, the node between R1 and C1, so C1 is driven without R1 in the path. A 64-fin switch is about 0.2 kΩ at ss at 0.58·vdd.

| Port | Direction | Use |
|---|---|---|
| cp | in | pump output |
| vctrl | out | control voltage of the oscillator and divider |
| force_lo, force_mid, force_hi | in | connect cp and c1_top to the matching tap |
| v_lo, v_mid, v_hi | in | ladder taps of the bias block |
| vss | supply | |

| Element | Value |
|---|---|
| r1 | 7.6 kΩ·rscale |
| c1 | 20 pF·cscale |
| c2 | 0.35 pF·cscale |
| r3 | 5 kΩ·rscale |
| c3 | 0.2 pF·cscale |

With a 1 kΩ tap, c1_top settles from 0.30·vdd toward v_mid (a step of 0.133 V) to within 3.6 mV in 96 ns at ss. Settling to 1 mV in 24 reference cycles from a step of 0.16·vdd needs a tap resistance below about 0.6 kΩ.

## Loop values

scripts/loop_design.py computes the open-loop gain from the filter values, the pump current at code 7 (65.1 µA at tt), Kvco = 2.5 GHz/V and N = 24, including the PFD sampling delay of half a reference period.

| Quantity | Value |
|---|---|
| Unity-gain frequency | 7.86 MHz |
| Phase margin | 62.6° |
| Zero | 1.05 MHz (fc/7.5) |
| C2 pole | 60.9 MHz (7.7·fc) |
| Extra pole | 159 MHz (20·fc) |

## Behavioural loop

benches/loop_behavioural.sp closes the loop at tt around the transistor pfd, pump (code 7) and loop_filter. The oscillator is a current source into a 1 F capacitor that integrates the excess phase, 2.5 GHz/V·(vctrl − 0.35 V) in cycles, with a tanh-of-sine output at 6.0 GHz. The divide-by-24 output is a tanh-of-sine of the same phase with 25 ps edges, and both it and the reference (25 ps edges) reach the PFD through 1 kΩ. The bench presets cp, c1_top and vctrl at 0.35 V and the phase at zero, enables the PFD at 2.5 ns, delays the reference by 100 ps at 500 ns and runs to 1000 ns. A node carries the edge-time difference, fb minus ref, from the behavioural phases. An estimated 10 fF stands for the control inputs of the oscillator and divider on vctrl.

| Quantity | Value |
|---|---|
| Settled vctrl, 400 to 500 ns | 0.3500 V |
| Ripple on vctrl, peak to peak, 480 to 496 ns | 54 µV |
| Phase error at 100 ns, 300 ns and just before the step | -3.8, -4.4 and -4.3 ps |
| Static phase error, mean over 300 to 500 ns | -4.4 ps |
| Phase error just after the step | -104.3 ps |
| Largest overshoot after the step | +9.2 ps, at 581 ns |
| Phase error at 1000 ns | -1.3 ps |
| Settling to within 1 ps of the static error | not reached by 1000 ns |

The linear model in scripts/loop_design.py (the open-loop gain above, closed and stepped by an inverse transform) gives an overshoot to +11.5 ps at 66 ns after the step and settles within 1 ps 391 ns after it. The run above follows the model for the first 100 ns, then holds its error near +8 ps and +3.5 ps for about 100 ns each. Its 5 ps largest step under-resolves the detector and pump edges, so the charge of a cycle depends on where the time points fall (doc/failures/loop-plateaus.md). With corners every 5 ps on each rising reference edge and a 3.3 ps largest step, the same loop follows the model within 1 ps from 66 ns after the step (doc/loop.md).

The run takes 3.0 minutes of CPU for 1000 ns with 63 transistors. Before cdump was added, the dump node floated while both sources were switched to out and collapsed toward ground, and the run stopped with a time step too small shortly after a reference edge (at 17 ns in one deck and between 565 and 601 ns in others), with trapezoidal and with gear integration alike.
