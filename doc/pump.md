# Phase detector, charge pump and loop filter

These three blocks turn the phase difference between the reference and the divider output into the control voltage vctrl. Every figure below comes from a schematic transient or operating point in ngspice on the ASAP7 models, with {cwire} on every internal net. The corner headers are the sign-off ones (tt 0.7 V 25 °C, ss 0.665 V 110 °C, ff 0.735 V -40 °C).

## pfd

The detector is a tri-state PFD built from two dynamic edge latches and a shared reset. Each latch has an arm node, precharged high through a PMOS while its clock is low and discharged by reset, and a latch node that falls when the clock rises with the arm node high. The latch node is the active-low up (or dn) state. An OAI gate raises reset_early when both latch nodes are low or when en is low. One inverter loaded by 11 fF and one driver delay it into reset, and that delay sets how long up and dn overlap at zero phase error, so the detector has no dead zone. Each side drives its pump output switch one stage before its dump switch, upb before up and dn before dnb, so that the output switch closes before the dump switch opens and opens before the dump switch closes (doc/failures/pfd-steering-order.md). While en is low, reset is held high, both arm nodes stay low and up and dn stay low.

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
| ref_arm_reset, fb_arm_reset | nmos_lvt, 6 | overrides the arm pull-up |
| latch pull-up and two-high stack | 3 and 2 | dynamic latch node, held for at most half a reference period |
| reset OAI | 3 and 6 | series PMOS pair has 6 fins |
| reset_delay | 3 fins each, 11 fF load | sets the 40 to 100 ps overlap at every corner and at both wire loads |
| reset driver | 6 each | drives the arm resets |
| up_pre, dn_first, dn_second | 4 and 3 | first stages, 7 fins of gate on each latch node |
| upb, dn drivers | 8 and 6 | drive the output switch gate of 40 or 32 fins and the next inverter |
| up, dnb drivers | 8 and 6 | drive the dump switch gate of 40 or 32 fins |

The dynamic nodes have no DC path while their clock is low, so a deck must start with en low (or preset the latch nodes with .ic), otherwise the operating point may not converge. The logic holds pfd_en low during start-up, and the closed-loop deck presets the latch nodes by .ic.

Reset overlap at zero skew, measured at half supply on up and dn in benches/pfd_pulse.sp with the pump as load (code 7, output held at half supply), schematic, at cwire 0.15 fF and 0.30 fF (doc/failures/pfd-steering-order.md):

| Corner | up, 0.15 fF | dn, 0.15 fF | up, 0.30 fF | dn, 0.30 fF |
|---|---|---|---|---|
| tt | 60.8 ps | 61.7 ps | 65.7 ps | 66.7 ps |
| ss | 86.5 ps | 87.8 ps | 94.0 ps | 95.3 ps |
| ff | 42.9 ps | 43.7 ps | 46.3 ps | 47.1 ps |

On the detector before the steering order and reset path of doc/failures/pfd-steering-order.md, which benches/pfd.sp has not been rerun on, at tt with the pump at code 7 (65 µA) a lag of fb against ref of 5, 10, 20 and 100 ps gives a net pump charge of 0.48, 0.81, 1.43 and 6.16 fC in one reference period, a lead of the same amounts gives -0.16, -0.48, -1.11 and -6.13 fC, and zero skew gives 0.17 fC. The offset of 0.17 fC corresponds to a static phase error of about -2.6 ps. A sweep of the skew from -8 to +12 ps in 1 ps steps with a 1 ps largest step gives a net charge that rises by 0.054 to 0.078 fC from one picosecond to the next, 0.064 fC a picosecond on average, with no flat stretch near zero skew. The detector's enable is the net pfd_en in benches/pfd.sp, apart from the bias block's en. With en low the largest level on up and dn is below 0.5 mV at every corner.

## pump

The pump is a current-steering charge pump whose up path is one mirror from ibias. The bias block sinks I_ref = 10 µA from ibias through the pump's input diode, and every up source segment and the replica source share its gate. Every PMOS group runs at one current density per fin and one resistor drop, so that a ratio of currents is a ratio of fins at every corner. Every group reaches its rail through a source switch of one fin per 25 device fins, whether the switch is a trim switch or an always-on copy, so that the switch resistance scales with the group too.

Bits 0 and 1 act on the input diode. The diode has a base of 466 units, segments of 117 and 217 units that bits 0 and 1 switch off, and a segment of 32 units that comes back on when both are set. The active diode then has 800, 683, 583 and 498 units at fine codes 0 to 3, so the density of the whole PMOS side rises by 1.17 at each fine step and the three fine steps are equal, which two removable segments alone can't give. Each segment carries its own resistor, so the drop across a group's switch and resistor rises with the density. At half supply it is 0.083 V at fine code 0 and 0.132 V at fine code 3 at tt, and 0.081 V and 0.127 V at ss. Bits 2 and 3 act on the output, which is built from four segments at the diode's density. The base segment is always on, the second is on with bit 2, the third with bit 3 and the fourth with both, through two series switches. The segments give 1.865, 3.48 and 6.49 times the base current. The fine bits move the output density by 1.61 at most, so every code keeps at least 0.08 V of degeneration.

The up and down sources never switch off. Each is steered to out or to the dump node by a pair of slvt switches of 40 fins (up, upb) or 32 fins (dn, dnb), the gate loads for which the detector's drivers are sized. While both are idle the up current flows into dump and the down current out of it. The degenerated sources have almost no output conductance, so dump has no pull of its own toward out. A two-stage follower holds it within 0.12 mV of out from 0.30 to 0.70·VDD at every corner (operating points of the idle pump, schematic, doc/failures/pump-dump-follower-offset.md), and 2 pF hold it through a pulse, because the up and down drains carry about 10,000 fins each and would share their charge with out at every steering edge whenever dump sits apart from out (doc/failures/pump-dump-charge.md).

The down sink has the up source's four segments in NMOS, with the same units and fins, switched by bits 2 and 3 at their source switches. A replica of the up base segment, with its own copies of both steering switches, feeds a replica sink of the down base segment. An amplifier with an slvt input pair holds the replica node at out. A follower sets the sink gates one slvt gate drop below the amplifier output, so that the input pair keeps its drain above its source up to 0.70·VDD. The loop follows a 50 mV step of out with 2 mV of overshoot at tt, and holds the sink gates within 1 mV from peak to peak under pulses near lock (doc/failures/pump-replica-kick.md). The coarse bits thin the replica's switch copies as they add output segments, so that the copies drop what the main switches drop at every code and the down current follows the up current where the up source leaves saturation. Down thus carries the spread of two mirror pairs, diode to replica and replica sink to sink, and up the spread of one.

| Port | Direction | Use |
|---|---|---|
| up, upb | in | steer the up current to out (up high, upb low) |
| dn, dnb | in | steer the down current to out (dn high, dnb low) |
| icp0 to icp3 | in | trim code k, static CMOS levels |
| ibias | in | reference current sunk by the bias block, held at or above 0.42·VDD |
| out | out | to cp of the filter |
| vdd, vss | supply | |

Every group below is one instance under the multiplier rule, whose units parameter on the subcircuit line sets both its fins and its offset sigma. The resistor of a group is fin_resistance (6.4 MΩ) over its fins, scaled by rscale.

| Device | Type, L | Units × fins | Reason |
|---|---|---|---|
| diode_base_first, diode_base_second, diode_bit0, diode_bit1, diode_both | pmos_rvt, 40n | 233, 233, 117, 217 and 32 × 1 | the diode's offset enters every code, so it takes the most units; rvt keeps the diode in saturation at ss, where an lvt diode has only 0.095 V across it |
| up_base, up_bit2, up_bit3, up_both | pmos_rvt, 40n | 400 × 4, 346 × 4, 397 × 10, 343 × 10 | fins set the coarse ratios and units the matching; bit 3 and both serve codes 8 to 15 and take 10 fins a unit |
| replica_source_first, replica_source_second | pmos_rvt, 40n | 400 × 2 each | copy of up_base |
| down_base, down_bit2, down_bit3, down_both | nmos_rvt, 40n | as the up segments | rvt raises the sink gates |
| replica_sink_first, replica_sink_second | nmos_rvt, 40n | 400 × 2 each | copy of down_base |
| source switches | rvt, 20n | 1 fin per 25 device fins, twice that in the series pairs | resistance scales with the group, and an off switch leaks little at ss |
| up_on, up_off | pmos_slvt, 20n, 40 fins | | steering |
| down_on, down_off | nmos_slvt, 20n, 32 fins | | steering |
| replica switch copies | slvt, 20n | PMOS 40, 21, 11 and 6 fins, NMOS 32, 17, 9 and 5 fins on at coarse codes 0 to 3 | the main switch over the coarse factor |
| amplifier pair, loads | nmos_slvt 32 units, pmos_lvt 8 units, 40n | | input common mode 0.30 to 0.70·VDD |
| follower, follower sink | nmos_slvt and nmos_lvt, 40 fins | | level shift to the sink gates at ten times the feed current, so that the kick of the steering edges dies within a nanosecond |
| amplifier_feed, amplifier_bias | pmos_lvt 80 fins on ibias, nmos_lvt 4 fins | | 1 to 1.6 µA into the diode that the amplifier tail and the follower sink mirror |
| ccompensate, rzero | 2 pF in series with 10 kΩ at the amplifier output | | dominant pole of the replica loop, and a zero below its crossover, because the replica node integrates as well |
| cdecouple_down_bias | 1 pF on the sink gates | | holds them against the steering edges |
| dump follower, first stage | nmos_slvt pair and pmos_lvt loads, 40n, 256 units × 1 fin each, nmos_lvt tail of 64 fins | | holds dump at out between pulses, with a random offset of about 1.5 mV sigma |
| dump follower, second stage | pmos_lvt pull-up of 512 units × 1 fin, nmos_lvt pull-down of 64 fins, 1 pF with 2 kΩ from the first stage's output to dump | | the pull-up matches the loads at twice their current, so the first stage's output sits at the load diode's level and the follower has no systematic offset (doc/failures/pump-dump-follower-offset.md) |
| cdump | 2 pF | | holds dump through a pulse |

The pump has 72 transistors at mismatch = 0 and 7,060 with every group expanded, and its largest group, the dump follower's pull-up, has 512 units. The common gate carries about 13,600 fins and no capacitor of its own (doc/failures/pump-ibias-decoupling.md), and the steering edges move it by up to 40 mV for about a nanosecond.

## pump results

All figures in this section come from the schematic. The nominal figures come from benches/pump.sp (`make deck DECK=benches/pump.sp CORNER=X`, mismatch = 0), which takes its reference from the bias block and holds out at 0.50·VDD. It took 24, 12 and 28 CPU-seconds at tt, ss and ff. The currents are in µA, and each code over code 0 is compared with the same ratio at tt.

| Code | tt up | tt down | ss up | ss down | ff up | ff down | ss against the tt table | ff against the tt table |
|---|---|---|---|---|---|---|---|---|
| 0 | 20.13 | 20.13 | 16.96 | 16.81 | 24.75 | 24.74 |  |  |
| 1 | 23.52 | 23.51 | 19.75 | 19.60 | 28.93 | 28.92 | -0.33% | +0.06% |
| 2 | 27.48 | 27.47 | 23.01 | 22.86 | 33.82 | 33.81 | -0.62% | +0.13% |
| 3 | 32.09 | 32.08 | 26.80 | 26.66 | 39.53 | 39.51 | -0.88% | +0.20% |
| 4 | 37.51 | 37.50 | 31.48 | 31.20 | 46.12 | 46.11 | -0.40% | +0.03% |
| 5 | 43.82 | 43.80 | 36.67 | 36.39 | 53.91 | 53.89 | -0.68% | +0.09% |
| 6 | 51.20 | 51.17 | 42.73 | 42.46 | 63.03 | 63.01 | -0.93% | +0.16% |
| 7 | 59.80 | 59.76 | 49.80 | 49.52 | 73.67 | 73.64 | -1.16% | +0.23% |
| 8 | 69.93 | 69.91 | 58.48 | 58.13 | 86.01 | 85.98 | -0.75% | +0.06% |
| 9 | 81.69 | 81.64 | 68.13 | 67.78 | 100.54 | 100.49 | -1.00% | +0.12% |
| 10 | 95.44 | 95.38 | 79.41 | 79.04 | 117.54 | 117.49 | -1.24% | +0.20% |
| 11 | 111.46 | 111.37 | 92.52 | 92.13 | 137.37 | 137.29 | -1.48% | +0.27% |
| 12 | 130.08 | 130.02 | 108.49 | 108.16 | 160.05 | 159.98 | -1.01% | +0.10% |
| 13 | 151.92 | 151.83 | 126.36 | 126.00 | 187.07 | 186.97 | -1.28% | +0.17% |
| 14 | 177.46 | 177.32 | 147.19 | 146.78 | 218.70 | 218.58 | -1.55% | +0.26% |
| 15 | 207.17 | 206.97 | 171.27 | 170.76 | 255.58 | 255.40 | -1.88% | +0.36% |

ibias is lowest at fine code 3, at 0.497·VDD at tt, 0.585·VDD at ss and 0.442·VDD at ff. The currents follow the reference, which is 8.3 µA at ss and 12.4 µA at ff, so the register table holds each code over code 0.

| Corner | Span (code 15 over code 0) | Smallest step | Largest step | Largest up and down mismatch, 0.30 to 0.70·VDD |
|---|---|---|---|---|
| tt | 10.29 | 16.7% | 17.0% | 0.61% (code 15 at 0.70·VDD) |
| ss | 10.10 | 16.4% | 17.5% | 0.88% (code 0 at 0.50·VDD) |
| ff | 10.33 | 16.5% | 16.9% | 0.30% (code 15 at 0.70·VDD) |

The mismatch is 2·(I_up − I_down)/(I_up + I_down) at codes 0, 7 and 15 in steps of 0.05·VDD. The bench reads each current with the other source idle, so dump runs toward a rail, and at ss the switch to out on the idle side then leaks into out (doc/failures/pump-dump-leak.md). Near the top of the control range the up source runs out of headroom and the down current follows it through the replica. At 0.70·VDD codes 0, 7 and 15 carry 2.5%, 4.2% and 9.2% less than at half supply at ss, 2.0%, 2.3% and 4.4% less at tt, and 1.8%, 1.6% and 2.2% less at ff.

With this pump as its load at code 7, benches/pfd.sp (`make deck DECK=benches/pfd.sp CORNER=tt`, schematic) gives up and dn pulses of 62.8 and 65.7 ps at zero skew and a net charge of 0.42 fC in one reference period, about 7 ps of the code's 60.0 µA. Lags of fb of 100 ps and −100 ps give 6.34 fC and −5.70 fC, against 6.0 fC for the code's current. With the one-stage dump follower before it the same deck gave 0.54 fC, 5.89 fC and −4.91 fC. The detector bench was not run at ss or ff, and the loop bench's own skew deck gives the zero-charge skew at its code and lock point at every corner (doc/loop.md).

The code current spread comes from `make bias-seeds CORNER=X` (scripts/bias_seeds.py, benches/bias_mismatch.sp, seeds 1 to 16, mismatch = 1, every group of the pump and of the bias block under the multiplier rule, out at 0.50·VDD), run on the circuits of commit 064fbdf, whose pump differs from this revision's only in the dump follower, which carries no code current in this deck. Each sigma is in percent of the mean. The own columns give the sigma of the code current over the reference that the bias block sank at the same seed, which is the pump's own share. The reference spreads by 0.28% at tt, 0.33% at ss and 0.26% at ff. The budget is 1.4% at codes 3 to 11 and 3% at the others. The worst at codes 3 to 11 is 0.87%, 0.96% and 0.87% at tt, ss and ff, and at the other codes 0.80%, 1.10% and 0.79%. The sweeps took 191, 113 and 214 CPU-seconds. With the bias block before its amplifiers were stacked, whose reference spread by 1.26% at tt, the same pump missed 1.4% at codes 8 and 9 at tt and at four codes at ss.

| Code | tt up | tt down | tt own up | tt own down | ss up | ss down | ss own up | ss own down | ff up | ff down | ff own up | ff own down |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.69 | 0.64 | 0.53 | 0.61 | 0.78 | 1.10 | 0.56 | 1.04 | 0.70 | 0.62 | 0.55 | 0.60 |
| 1 | 0.63 | 0.63 | 0.46 | 0.59 | 0.70 | 0.93 | 0.46 | 0.86 | 0.63 | 0.61 | 0.47 | 0.59 |
| 2 | 0.61 | 0.54 | 0.43 | 0.48 | 0.70 | 0.85 | 0.47 | 0.77 | 0.61 | 0.52 | 0.44 | 0.46 |
| 3 | 0.55 | 0.53 | 0.37 | 0.48 | 0.61 | 0.71 | 0.40 | 0.64 | 0.55 | 0.52 | 0.38 | 0.47 |
| 4 | 0.66 | 0.60 | 0.52 | 0.57 | 0.75 | 0.86 | 0.51 | 0.77 | 0.65 | 0.58 | 0.53 | 0.56 |
| 5 | 0.58 | 0.58 | 0.44 | 0.55 | 0.66 | 0.75 | 0.42 | 0.66 | 0.57 | 0.56 | 0.44 | 0.54 |
| 6 | 0.56 | 0.50 | 0.39 | 0.43 | 0.65 | 0.72 | 0.41 | 0.62 | 0.55 | 0.48 | 0.40 | 0.42 |
| 7 | 0.48 | 0.49 | 0.30 | 0.44 | 0.56 | 0.62 | 0.32 | 0.53 | 0.47 | 0.48 | 0.31 | 0.42 |
| 8 | 0.50 | 0.87 | 0.36 | 0.80 | 0.56 | 0.96 | 0.36 | 0.83 | 0.49 | 0.87 | 0.38 | 0.82 |
| 9 | 0.46 | 0.76 | 0.32 | 0.69 | 0.53 | 0.84 | 0.32 | 0.70 | 0.45 | 0.75 | 0.33 | 0.69 |
| 10 | 0.50 | 0.71 | 0.35 | 0.63 | 0.55 | 0.81 | 0.36 | 0.68 | 0.49 | 0.70 | 0.36 | 0.63 |
| 11 | 0.43 | 0.64 | 0.29 | 0.56 | 0.48 | 0.72 | 0.30 | 0.59 | 0.43 | 0.62 | 0.29 | 0.55 |
| 12 | 0.55 | 0.80 | 0.40 | 0.74 | 0.60 | 0.84 | 0.38 | 0.72 | 0.54 | 0.79 | 0.42 | 0.75 |
| 13 | 0.51 | 0.73 | 0.37 | 0.66 | 0.57 | 0.77 | 0.35 | 0.66 | 0.50 | 0.71 | 0.37 | 0.65 |
| 14 | 0.48 | 0.69 | 0.30 | 0.60 | 0.52 | 0.75 | 0.29 | 0.63 | 0.47 | 0.67 | 0.31 | 0.59 |
| 15 | 0.41 | 0.63 | 0.23 | 0.55 | 0.45 | 0.69 | 0.23 | 0.60 | 0.41 | 0.60 | 0.23 | 0.53 |

At codes 3 to 11 the pump's own share is 0.40 to 0.58% up and 0.55 to 0.96% down at tt, 0.41 to 0.60% and 0.61 to 1.02% at ss, and 0.39 to 0.59% and 0.54 to 0.97% at ff. The down side carries two mirror pairs to the up side's one, and it is largest at codes 4, 8 and 9, where the degeneration is least. The code currents meet 1.4% at every code at ff, at all but codes 8 and 9 (down) at tt, and at codes 3, 5, 6, 7 and 11 at ss, where the reference alone spreads by 1.42% (doc/failures/pump-reference-share.md). The sigma of (I_up − I_down) over their mean lies between 0.49% and 0.96% at tt, 0.53% and 1.10% at ss and 0.50% and 0.97% at ff, and its mean within 0.31% at tt and ff and 0.73% at ss. The lowest ibias over all seeds and codes is 0.491·VDD at tt, 0.579·VDD at ss and 0.437·VDD at ff. The sweeps took 153, 75 and 180 CPU-seconds at tt, ss and ff.

The register table's reset values (rtl/registers.toml, pump_table) and the model's table (scripts/model_params.py) come from benches/pump_codes.sp in the blocks bench at tt, as the mean of the up and down currents over code 0. In the loop the pump gives the filter only about three quarters of the charge of those held currents, 0.763 of it at code 0, 0.757 at code 5 and 0.750 at code 11 at tt (benches/pump_charge.sp, schematic, doc/failures/blocks-filter-charge.md). The share falls by about 1% over six codes, so the table's relative currents hold within 1.1% at the codes that the trim picks at tt, and the table was kept. The pump records of tests/cases/model_params_tt.txt are the held currents times that share, as the blocks bench measures it at codes 5 and 11, and the reset of trim_constant, 49.92, follows from their code 0 current of 15.35 µA through model/loop.py, so that the trim aims at the charge that the filter takes. The blocks bench (`signoff sim signoff/hebilock.toml blocks --corner X --out build/signoff_blocks_X`, schematic and model, working tree after commit b77f0ae) then gives the rows below.

| Row | tt | ss | ff |
|---|---|---|---|
| pump_span | 10.29 | 10.10 | 10.33 |
| pump_step_low (%) | 16.73 | 16.33 | 16.51 |
| pump_step_high (%) | 16.97 | 17.60 | 16.92 |
| pump_mismatch_worst_pct at 0.50·VDD | 0.10 | 0.58 | 0.06 |
| filter share at codes 5 and 11 | 0.757, 0.750 | 0.746, 0.748 | 0.717, 0.699 |
| trim code at every ratio | 8 | 9 | 7 |
| bandwidth_low (MHz) | 6.66 | 6.46 | 6.28 |
| bandwidth_high (MHz) | 8.83 | 8.76 | 9.44 |
| phase_margin (°) | 61.1 | 58.7 | 62.0 |
| CPU of the bench (s) | 508 | 425 | 659 |

With the held currents in the model and the constant of 38.05 from them, the sign-off run of commit 5a6bb8e gave 6.75, 6.28 and 6.78 MHz, 8.74, 8.94 and 8.95 MHz and 61.2°, 58.3° and 62.5°, at trim codes 6, 7 and 5.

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
