# Divider lock benches

The benches divider_low and divider_high check that the ILFD holds f_osc/2 at every band at one end of the control range, 0.30·VDD for divider_low and 0.70·VDD for divider_high. Each bench is one transient of the oscillator, the ILFD and the bias block that steps through the 32 bands, with every device drawn with a threshold offset of sigma {sigvt} under one fixed seed. They hold the rows divider_lock_low and divider_lock_high, at most 0 unlocked points at tt, ss and ff.

## Bench

The deck is benches/divider_lock.sp, run by scripts/divider.py through scripts/corner.py. It holds the circuits as circuits/core.sp connects them, with the loads of the next stages:

| Block | Driven by | Load |
|---|---|---|
| vco | vctrl, vbn, vbp, band0 to band4 | the ILFD injection, the count_div2 input on tap1 and the outbuf input on tap2 |
| ilfd | the same controls, injected from the oscillator as in circuits/core.sp | the divider's input inverter (3 and 2 fins), itself loaded by the clock gates of the first 2/3 cell |
| bias | en high, cal low | the pump's ibias diode (11 fins) and the gates of both rings |

The count_div2 and outbuf inputs are written as still gates of their input fins (2 p and 2 n fins each), which load the taps alike at a fraction of the CPU time of the switching blocks. The band bits come from PWL sources with 20 ps edges behind 1 kΩ, the output resistance of a logic driver, so the bank sees real edges at every band change. The control voltage is held at its end of the range behind 1 kΩ, and en and cal are held high and low behind the same 1 kΩ, because an ideal source on the gates alone stopped a run at ss (doc/failures/divider-ss-timestep.md).

Two still devices of one ring stage's main-part size (144 n fins on vbn, 192 p fins on vbp, drains at VDD/2) read the ring bias current. They carry no offset, so they read the bias block's error and not their own. The pump reference current is read in series with the ibias diode.

The bench writes its seed on the deck's `.option seed` line, which must come before the corner header, because ngspice keeps the first `.option seed` it reads and the header carries one of its own.

| Bench | tt | ss | ff |
|---|---|---|---|
| divider_low, 0.30·VDD | 101 | 102 | 103 |
| divider_high, 0.70·VDD | 201 | 202 | 203 |

## Dwell rule

A divider injected at its second harmonic obeys Adler's equation. If its half locking range is L and its free-running point lies a distance D beyond the edge, both as fractions of the input, its output beats against f_osc/2 with a period of 1/sqrt((L + D)² − L²) divider cycles and slips one divider cycle in each beat. The rule takes the ±11% locking range that the specification holds the divider to, and D = 1%, which gives a beat of 20.85 divider cycles. A divider with a narrower range beats more slowly, but over 21 divider cycles one 1% outside an 8% range still drifts by at least 0.59 cycles and one outside a 5% range by at least 0.54 cycles, whatever the window's start.

Each band dwells for its own time:

| Part | Length |
|---|---|
| settling after the band change | 2 divider cycles |
| judged window | 21 divider cycles |
| schedule margin on both | 2% of the expected period |

The expected period of each band comes from a short run of the same deck and seed (band 0 for 2 ns, then band 31 to 5.5 ns), interpolated linearly in the code because the bank adds capacitance in proportion to it. Only the band sources and the run length differ, so that run draws the same offsets. The interpolation overestimates the middle bands' periods by at most 1.6% (the sign-off runs with the earlier schedule), so the margin covers the ring's slow drift after start-up. The bench then checks each judged window against the oscillator period it measured there and stops with an error if a window holds fewer than 21 cycles of f_osc/2.

In each judged window every rising edge of the divider output is placed on the oscillator's cycle count (the edges of tap0, interpolated between them), and twice its own edge number is taken off. The spread of what remains, halved, is the drift in divider cycles. A locked divider keeps a fixed phase and gives a spread near zero, and one that beats slips one divider cycle a beat. A point counts as locked when its drift is below 0.1 divider cycle. The bench stops with an error when a band shows fewer than 10 divider edges, because a divider that has stopped cannot be judged on its phase.

Two settling cycles are enough because a divider near the middle of its range pulls in within about one cycle. In the sign-off runs of the earlier schedule (divider_low at tt, divider_high at ss and ff), a 21-cycle window that started one divider cycle after the band change drifted by at most 0.0077 cycles, and one that started after two by at most 0.0036. A divider near its edge pulls in more slowly, and a window that catches its pull-in reads a larger drift, so fewer settling cycles can only fail a band, never pass one.

### Proof on a known case

benches/divider_known.sp is the same circuit at one band, with the oscillator's control voltage moved off the divider's by osc_offset, and with the divider free-running when free_running is 1. `python3 scripts/divider.py known-case` runs it at tt, band 15, 0.30·VDD and mismatch 0. It measures the free-running divider once at a fixed 3 ps step and once at the lock run's step control, and then bisects osc_offset to within 2.5 mV for the upper edge of the locking range, every point at the lock run's step control. An unlocked divider pulls the oscillator, so the offsets of the outside and inside runs come from the line through the two highest held points. It then runs the divider 1% of the input outside and inside that edge for 36 ns. The cases are tests/cases/divider_outside.txt and tests/cases/divider_inside.txt, each with a line naming the deck, corner and parameters that made it.

| Run (schematic, tt, band 15, 0.30·VDD, lock run's step control) | Input from 2·f_free, share of the input | Drift over the last 22 divider cycles |
|---|---|---|
| free-running divider | 2.05262 GHz, 2.05565 GHz at a 3 ps step | |
| zero offset | −1.36% | 0.002 cycles, locked |
| upper edge of the locking range | +10.72% (held at 257.0 mV, lost at 258.4 mV) | |
| outside, osc_offset 282.9 mV | +11.61%, read from the pulled oscillator | 4.79 cycles, unlocked |
| inside, osc_offset 232.5 mV | +9.75% | 0.0015 cycles, locked |

tests/test_divider.py judges both cases with the bench's own code, checks that both decks carry the same options line and that the cases name it, and checks the rule on edge trains from Adler's equation. A divider 1% outside an 11% half range drifts by more than 0.6 cycles in any judged window of the bench's length, one 1% outside an 8% or a 5% range by more than 0.5, and one 1% inside an 11% range settles below the limit. A window of 8 divider cycles, a third of the beat of an 8% range, can read the divider outside its range as locked, which is why each band dwells for a whole beat.

## Time step

Both decks run trap with trtol 0.7 and abstol 1e-10, and the lock run and its period run bound the step at 20 ps. The truncation error control then sets the step, so that each band takes about the same count of steps in its own period. In the runs below that was 17.9 to 30.1 steps an oscillator period, fewest in the fast bands at ss and most at ff.

A coarse step slows the oscillator more than the divider, whose edges are slower, so the divider's free-running point moves up against the input. On the known case the input at zero offset read −0.94% of 2·f_free at a fixed 80 steps a cycle and −1.36% under this control, while the upper edge of the range stayed at +10.3% to +10.7% of the input from each control's own free-running point. The lock run therefore places band 15 about 0.42% of the input further from its upper edge than a fine step does. On a 10 ns piece of the lock deck with mismatch on (tt, seed 101), the free-running tracking under this control read 0.71% above that of a fixed 1.7 ps step at band 0 and 0.53% above at band 31. doc/failures/divider-bench-cpu.md compares the controls that were tried, and doc/failures/divider-coarse-step.md the fixed steps before them.

## Printed figures

| Figure | Meaning |
|---|---|
| seed | the bench's fixed seed |
| unlocked_points | bands whose drift is 0.1 divider cycle or more (the row's figure) |
| worst_drift_ui | largest drift over the bands, in divider cycles |
| ibias_ua | pump reference current into the bias block |
| ring_bias_n_ua, ring_bias_p_ua | ring bias current of one stage's main part on vbn and on vbp |
| max_step_ps, simulated_ns | the transient's step bound and length |
| fewest_steps_per_period, most_steps_per_period | accepted time points a period of f_osc in the band's judged window, fewest and most over the bands |
| time_points | accepted time points of the lock run |
| divider_cpu_s | CPU time of the bench's ngspice runs |

The bench also prints a line for every unlocked band and writes bands.csv in its run folder with the schedule, f_osc, 2·f_ilfd/f_osc − 1, the drift, the edge count and the steps a period of every band.

## Results

Every figure comes from the schematic (hand-written netlists with {cwire} on every local net, no extracted layout) under mismatch = 1 with the seeds above. The rows with the present step control come from `signoff sim signoff/hebilock.toml BENCH --corner CORNER`.

| Bench | Corner | Unlocked points | Worst drift (cycles) | ibias (µA) | Ring bias n, p (µA) | Steps an oscillator period | Simulated (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| divider_low | tt | 0 | 0.0032 | 10.10 | 1210, 1339 | 22.5 to 25.5 | 370.0 | 1894 |
| divider_high | ss | 0 | 0.0026 | 8.27 | 975, 1027 | 19.0 to 24.0 | 427.2 | 1652 |
| divider_low | ss | 0 | 0.0035 | 8.27 | 935, 1087 | 17.9 to 24.0 | 475.8 | 1387 |
| divider_low | ff | 0 | 0.0037 | 12.30 | 1408, 1645 | 27.0 to 30.1 | 308.6 | 2145 |
| divider_high | tt | 0 | 0.0029 | 9.93 | 1171, 1270 | 22.5 to 26.5 | 332.3 | 1978 |

The rows below were run with the fixed step that the bench took before, 20 steps in band 0's period. The divider_low rows come from `signoff sim signoff/hebilock.toml divider_low` and the divider_high row at ss from `signoff sim signoff/hebilock.toml divider_high --corner ss`. The divider_high rows at tt and ff come from the bench's own command, `python3 scripts/corner.py divider_high`, given the corner header and cells that the divider_low sign-off run wrote, because a second sign-off run of the same bench empties the first one's folder.

| Bench | Corner | Unlocked points | Worst drift (cycles) | ibias (µA) | Ring bias n, p (µA) | Step (ps) | Simulated (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| divider_low | tt | 0 | 0.0038 | 10.10 | 1210, 1339 | 6.80 | 368.3 | 2297 |
| divider_low | ss | 0 | 0.0030 | 8.27 | 935, 1087 | 7.94 | 473.1 | 2392 |
| divider_low | ff | 0 | 0.0049 | 12.30 | 1408, 1645 | 6.37 | 308.4 | 2136 |
| divider_high | tt | 0 | 0.0023 | 9.93 | 1171, 1270 | 6.08 | 330.9 | 2377 |
| divider_high | ss | 0 | 0.0025 | 8.27 | 975, 1027 | 7.08 | 424.5 | 2321 |
| divider_high | ff | 0 | 0.0032 | 12.49 | 1490, 1611 | 5.21 | 255.2 | 2242 |

Every band drifted by at most 0.0049 cycles, a twentieth of the limit, and every judged window held at least 20 divider edges. The bias currents of a seed are the same under both step controls, and match those of the sign-off run with the earlier schedule (10.10 µA, 1210 and 1339 µA at tt), since the deck draws the same offsets.

### Earlier circuits

These rows come from `signoff sim signoff/hebilock.toml BENCH --corner CORNER` with the earlier schedule (5 settling and 25 judged cycles at 50 steps in the mean period) and the earlier bias block, with the seeds above under mismatch = 1. The single-tap rows are the ILFD injected at its first stage alone, as it stood before the multi-phase injection, and were run with 6 settling cycles and an 8% schedule margin. The averaged rows have each starving main part as twelve instances and the control part as three, in both rings. They overran the bench's 10 minutes (doc/failures/divider-bench-cpu.md), so they were run on a copy of the project with the bench's limit raised to 40 minutes. The bias block is the one whose ring current moves by about 9% for a 12 mV offset of its amplifier (finding R14), so each seed moves the whole oscillator.

| Bench | Corner | ILFD | Unlocked points | Worst drift (cycles) | ibias (µA) | Ring bias n, p (µA) | Simulated (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| divider_low | tt | single tap | 0 | 0.0022 | 10.03 | 1236, 1343 | 538 | 369 |
| divider_high | tt | single tap | 32 | 3.30 | 13.21 | 1548, 1586 | 389 | 396 |
| divider_low | ss | single tap | 30 | 1.15 | 6.43 | 631, 793 | 911 | 602 |
| divider_high | ss | single tap | 32 | 4.25 | 7.09 | 767, 766 | 679 | 454 |
| divider_low | tt | three taps | 0 | 0.0010 | 10.03 | 1236, 1343 | 507 | 372 |
| divider_high | tt | three taps | 0 | 0.0010 | 13.21 | 1548, 1586 | 366 | 332 |
| divider_low | ss | three taps | 0 | 0.0016 | 6.43 | 631, 793 | 859 | 597 |
| divider_high | ss | three taps | 2 | 2.52 | 7.09 | 767, 767 | 640 | 447 |
| divider_low | ff | three taps | 0 | 0.0032 | 12.64 | 1341, 1539 | 474 | 429 |
| divider_high | ff | three taps | 0 | 0.0021 | 6.85 | 838, 858 | 609 | 474 |
| divider_low | tt | three taps, averaged | 0 | 0.0005 | 10.03 | 1238, 1343 | 266 | 894 |
| divider_high | ss | three taps, averaged | 0 | 0.0011 | 7.09 | 768, 767 | 360 | 856 |
| divider_low | ss | three taps, averaged | 0 | 0.0012 | 6.43 | 631, 793 | 430 | 892 |
| divider_high | tt | three taps, averaged | 0 | 0.0005 | 13.21 | 1549, 1586 | 220 | 930 |
| divider_low | ff | three taps, averaged | 0 | 0.0007 | 12.64 | 1343, 1540 | 227 | 1129 |
| divider_high | ff | three taps, averaged | 0 | 0.0007 | 6.85 | 839, 859 | 255 | 1094 |

The single-tap ILFD averaged 2% to 16% below f_osc/2 in its unlocked bands (doc/failures/divider-lock-single-injection.md). With three taps and single-instance starving parts, bands 30 and 31 of divider_high at ss averaged 9.3% and 10.7% below f_osc/2 (doc/failures/divider-lock-ss-slow-bands.md), and with the averaged parts they held. The bias currents of a seed are the same with every ILFD, because the deck draws the bias block's offsets before those of the rings.

## Seed sweep

`make divider-seeds` runs the nominal circuit and seeds 1 to 16 at both ends of the control range at tt, ss and ff, outside CI, in two parts. The tracking part of every seed, corner and end runs first, corner by corner, and `make divider-tracking` runs it alone. The lock part follows in the same order. Every run appends its row to build/divider_seeds/results.csv as it finishes, and a run whose row already stands there with status ok is not made again, so the sweep can be stopped and taken up later. `python3 scripts/divider.py summary` prints the two tables below from that file.

| Part | Runs | Figures |
|---|---|---|
| tracking | the nominal circuit's period run, then one transient of the deck with free_running = 1 through bands 0, 15 and 31 | free-running tracking 2·f_ILFD/f_osc − 1 at the three bands, ibias, ring bias n and p |
| lock | the bench's own period run and lock run, under the sweep's seed | unlocked points and bands, worst drift, the same currents |

The sweep's runs in this section were made with the lock deck's earlier options. The decks now run under trtol 0.7 (doc/failures/divider-bench-cpu.md), and the sweep has not been run again under them.

Each band of the tracking run settles for 4 divider cycles and is measured over the next 4, at 50 time steps in band 0's period. Every seed takes these windows and the step from the nominal circuit's period run at its corner and end, so the coarse step's pull on the divider's free-running point (see Time step) is the same for every seed instead of moving with each seed's own band 0 period. The currents of the tracking part are means over its transient. The nominal circuit and seeds 1 and 2 read as follows against the runs of the earlier form, in which each seed's tracking run followed its own lock run and measured 8 divider cycles after 8 of settling.

| Corner, end, circuit | Tracking at bands 0, 15, 31, tracking part (%) | The same, earlier form (%) | Ring bias n, tracking part against lock run (µA) |
|---|---|---|---|
| tt, low, nominal | +1.50, +0.49, +0.56 | +1.53, +0.49, +0.56 | 1179 against 1175 |
| tt, high, nominal | +2.87, +1.49, +1.52 | +2.89, +1.49, +1.52 | 1179 against 1175 |
| ss, low, nominal | +1.96, +0.32, +0.29 | +1.99, +0.33, +0.29 | 961 against 959 |
| ss, high, nominal | +3.50, +1.46, +1.44 | +3.53, +1.48, +1.44 | 961 against 959 |
| ff, low, nominal | +0.94, +0.24, +0.26 | +0.92, +0.23, +0.27 | 1470 against 1462 |
| ff, high, nominal | +2.27, +1.21, +1.16 | +2.26, +1.19, +1.16 | 1470 against 1462 |
| tt, low, seed 1 | +1.01, −0.01, +0.07 | +0.99, −0.01, +0.07 | 1149 against 1145 |
| tt, high, seed 1 | +1.76, +0.41, +0.46 | +1.75, +0.40, +0.46 | 1149 against 1145 |
| tt, low, seed 2 | +1.11, −0.37, −0.47 | +1.05, −0.38, −0.47 | 1184 against 1179 |

The margin is the number of tracking sigmas between the nominal tracking and the edge of the ±11% locking range that the design is held to, taken at the worst of the three bands. It is measured against that budget, not against each seed's own locking range. The margin of a single seed is 11% less the largest magnitude of its tracking over the three bands, in points of the input.

### Sweep results

Every figure below is from the schematic under mismatch = 1 (the nominal rows under mismatch = 0), from `python3 scripts/divider.py seeds --parts tracking` with one run at a time under nice 10, on a machine that other runs loaded to 6 to 9 on its 8 cores. A sigma is the sample standard deviation over the seeds run, and a bias sigma is taken relative to the mean.

| Corner | End | Seeds tracked | Tracking band 0 mean, sigma (%) | Tracking band 15 mean, sigma (%) | Tracking band 31 mean, sigma (%) | Margin to the ±11% range (sigmas) | ibias sigma (%) | Ring bias sigma n, p (%) | Seeds locked | Seeds unlocked | Unlocked points | Nominal unlocked | CPU a tracking run, a lock run (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | low | 16 | +1.36, 1.09 | +0.30, 1.08 | +0.36, 1.10 | 8.7 | 1.39 | 1.60, 2.19 | 0 |  |  | not run | 135,  |
| tt | high | 16 | +2.80, 1.08 | +1.34, 1.08 | +1.36, 1.10 | 7.5 | 1.39 | 1.60, 2.19 | 0 |  |  | not run | 136,  |
| ss | low | 16 | +1.90, 0.96 | +0.19, 0.92 | +0.12, 0.93 | 9.4 | 1.69 | 1.31, 2.28 | 0 |  |  | not run | 157,  |
| ss | high | 16 | +3.47, 0.97 | +1.35, 0.93 | +1.28, 0.94 | 7.7 | 1.69 | 1.31, 2.28 | 0 |  |  | not run | 162,  |
| ff | low | 8 | +0.64, 1.09 | -0.12, 1.06 | -0.14, 1.05 | 9.2 | 1.19 | 1.72, 3.27 | 0 |  |  | not run | 153,  |
| ff | high | 9 | +1.96, 1.15 | +0.86, 1.08 | +0.80, 1.07 | 7.6 | 1.12 | 1.88, 3.26 | 0 |  |  | not run | 151,  |

| Corner | End | Seed | Tracking at bands 0, 15, 31 (%) | Margin (%) | ibias (µA) | Ring bias n, p (µA) | Unlocked points | Unlocked bands |
|---|---|---|---|---|---|---|---|---|
| tt | low | nominal | +1.50, +0.49, +0.56 | 9.50 | 10.01 | 1179, 1269 | not run |  |
| tt | high | nominal | +2.87, +1.49, +1.52 | 8.13 | 10.01 | 1179, 1270 | not run |  |
| tt | low | seed1 | +1.01, -0.01, +0.07 | 9.99 | 9.94 | 1149, 1271 | not run |  |
| tt | high | seed1 | +1.76, +0.41, +0.46 | 9.24 | 9.94 | 1149, 1272 | not run |  |
| tt | low | seed2 | +1.11, -0.37, -0.47 | 9.89 | 10.16 | 1184, 1288 | not run |  |
| tt | high | seed2 | +2.51, +0.61, +0.48 | 8.49 | 10.16 | 1184, 1289 | not run |  |
| tt | low | seed3 | +1.16, +0.11, +0.16 | 9.84 | 9.86 | 1170, 1219 | not run |  |
| tt | high | seed3 | +2.76, +1.32, +1.32 | 8.24 | 9.86 | 1170, 1219 | not run |  |
| tt | low | seed4 | +0.61, -0.09, +0.13 | 10.39 | 10.02 | 1146, 1307 | not run |  |
| tt | high | seed4 | +2.29, +1.17, +1.33 | 8.71 | 10.02 | 1146, 1308 | not run |  |
| tt | low | seed5 | +2.07, +0.85, +0.83 | 8.93 | 9.90 | 1151, 1257 | not run |  |
| tt | high | seed5 | +3.49, +1.86, +1.79 | 7.51 | 9.90 | 1151, 1258 | not run |  |
| tt | low | seed6 | +0.61, -0.52, -0.47 | 10.39 | 10.06 | 1195, 1225 | not run |  |
| tt | high | seed6 | +1.87, +0.37, +0.38 | 9.13 | 10.06 | 1195, 1226 | not run |  |
| tt | low | seed7 | +0.40, -0.55, -0.44 | 10.45 | 9.90 | 1188, 1241 | not run |  |
| tt | high | seed7 | +1.69, +0.42, +0.51 | 9.31 | 9.90 | 1188, 1242 | not run |  |
| tt | low | seed8 | +3.24, +2.07, +2.10 | 7.76 | 10.02 | 1183, 1272 | not run |  |
| tt | high | seed8 | +4.84, +3.27, +3.25 | 6.16 | 10.02 | 1183, 1273 | not run |  |
| tt | low | seed9 | +0.57, -0.40, -0.29 | 10.43 | 10.24 | 1183, 1330 | not run |  |
| tt | high | seed9 | +2.35, +0.98, +1.05 | 8.65 | 10.24 | 1183, 1331 | not run |  |
| tt | low | seed10 | +4.18, +3.47, +3.70 | 6.82 | 10.37 | 1159, 1285 | not run |  |
| tt | high | seed10 | +5.38, +4.32, +4.51 | 5.62 | 10.37 | 1159, 1285 | not run |  |
| tt | low | seed11 | +1.19, -0.06, -0.05 | 9.81 | 10.15 | 1197, 1269 | not run |  |
| tt | high | seed11 | +2.13, +0.54, +0.55 | 8.87 | 10.15 | 1197, 1269 | not run |  |
| tt | low | seed12 | +1.31, +0.20, +0.27 | 9.69 | 9.96 | 1198, 1273 | not run |  |
| tt | high | seed12 | +2.98, +1.47, +1.49 | 8.02 | 9.96 | 1198, 1273 | not run |  |
| tt | low | seed13 | +1.62, +0.16, +0.03 | 9.38 | 10.03 | 1189, 1271 | not run |  |
| tt | high | seed13 | +3.62, +1.56, +1.32 | 7.38 | 10.03 | 1189, 1272 | not run |  |
| tt | low | seed14 | -0.30, -0.81, -0.57 | 10.19 | 9.91 | 1188, 1259 | not run |  |
| tt | high | seed14 | +1.72, +0.82, +1.01 | 9.28 | 9.91 | 1188, 1260 | not run |  |
| tt | low | seed15 | +1.77, +0.59, +0.58 | 9.23 | 9.93 | 1148, 1257 | not run |  |
| tt | high | seed15 | +2.47, +0.92, +0.89 | 8.53 | 9.93 | 1148, 1258 | not run |  |
| tt | low | seed16 | +1.21, +0.13, +0.18 | 9.79 | 10.03 | 1185, 1277 | not run |  |
| tt | high | seed16 | +2.99, +1.46, +1.43 | 8.01 | 10.03 | 1185, 1278 | not run |  |
| ss | low | nominal | +1.96, +0.32, +0.29 | 9.04 | 8.27 | 961, 1026 | not run |  |
| ss | high | nominal | +3.50, +1.46, +1.44 | 7.50 | 8.27 | 961, 1026 | not run |  |
| ss | low | seed1 | +1.50, -0.18, -0.20 | 9.50 | 8.22 | 945, 1035 | not run |  |
| ss | high | seed1 | +2.56, +0.51, +0.51 | 8.44 | 8.22 | 945, 1035 | not run |  |
| ss | low | seed2 | +1.88, -0.22, -0.57 | 9.12 | 8.44 | 961, 1054 | not run |  |
| ss | high | seed2 | +3.29, +0.77, +0.45 | 7.71 | 8.44 | 961, 1054 | not run |  |
| ss | low | seed3 | +1.84, +0.19, +0.08 | 9.16 | 8.12 | 957, 989 | not run |  |
| ss | high | seed3 | +3.57, +1.53, +1.42 | 7.43 | 8.12 | 957, 989 | not run |  |
| ss | low | seed4 | +1.15, -0.25, -0.14 | 9.85 | 8.29 | 938, 1068 | not run |  |
| ss | high | seed4 | +2.92, +1.11, +1.21 | 8.08 | 8.29 | 938, 1068 | not run |  |
| ss | low | seed5 | +2.18, +0.45, +0.32 | 8.82 | 8.17 | 943, 1006 | not run |  |
| ss | high | seed5 | +3.80, +1.62, +1.48 | 7.20 | 8.17 | 943, 1007 | not run |  |
| ss | low | seed6 | +1.27, -0.64, -0.53 | 9.73 | 8.32 | 975, 1009 | not run |  |
| ss | high | seed6 | +2.69, +0.40, +0.50 | 8.31 | 8.32 | 975, 1009 | not run |  |
| ss | low | seed7 | +1.09, -0.54, -0.60 | 9.91 | 8.17 | 970, 1010 | not run |  |
| ss | high | seed7 | +2.57, +0.57, +0.54 | 8.43 | 8.17 | 970, 1010 | not run |  |
| ss | low | seed8 | +3.54, +1.61, +1.52 | 7.46 | 8.27 | 968, 1030 | not run |  |
| ss | high | seed8 | +5.17, +2.84, +2.75 | 5.83 | 8.27 | 968, 1031 | not run |  |
| ss | low | seed9 | +1.32, -0.31, -0.28 | 9.68 | 8.49 | 964, 1078 | not run |  |
| ss | high | seed9 | +3.07, +1.08, +1.10 | 7.93 | 8.49 | 964, 1078 | not run |  |
| ss | low | seed10 | +4.28, +2.85, +2.95 | 6.72 | 8.64 | 952, 1051 | not run |  |
| ss | high | seed10 | +5.73, +3.92, +4.02 | 5.27 | 8.64 | 952, 1052 | not run |  |
| ss | low | seed11 | +1.55, -0.31, -0.37 | 9.45 | 8.40 | 978, 1032 | not run |  |
| ss | high | seed11 | +2.69, +0.46, +0.43 | 8.31 | 8.40 | 978, 1033 | not run |  |
| ss | low | seed12 | +1.71, -0.04, +0.04 | 9.29 | 8.23 | 973, 1021 | not run |  |
| ss | high | seed12 | +3.54, +1.35, +1.41 | 7.46 | 8.23 | 973, 1021 | not run |  |
| ss | low | seed13 | +2.76, +0.56, +0.19 | 8.24 | 8.29 | 969, 1043 | not run |  |
| ss | high | seed13 | +4.70, +1.97, +1.58 | 6.30 | 8.29 | 969, 1043 | not run |  |
| ss | low | seed14 | +0.37, -0.74, -0.83 | 10.17 | 8.15 | 965, 1024 | not run |  |
| ss | high | seed14 | +2.53, +0.99, +0.90 | 8.47 | 8.15 | 965, 1024 | not run |  |
| ss | low | seed15 | +2.20, +0.49, +0.29 | 8.80 | 8.19 | 942, 1033 | not run |  |
| ss | high | seed15 | +3.11, +1.03, +0.87 | 7.89 | 8.19 | 942, 1033 | not run |  |
| ss | low | seed16 | +1.76, +0.06, +0.00 | 9.24 | 8.30 | 963, 1018 | not run |  |
| ss | high | seed16 | +3.61, +1.47, +1.37 | 7.39 | 8.30 | 963, 1019 | not run |  |
| ff | low | nominal | +0.94, +0.24, +0.26 | 10.06 | 12.36 | 1470, 1590 | not run |  |
| ff | high | nominal | +2.27, +1.21, +1.16 | 8.73 | 12.36 | 1470, 1591 | not run |  |
| ff | low | seed1 | +0.51, -0.22, -0.20 | 10.49 | 12.29 | 1423, 1585 | not run |  |
| ff | high | seed1 | +1.08, +0.06, +0.03 | 9.92 | 12.29 | 1423, 1587 | not run |  |
| ff | low | seed2 | +0.37, -0.70, -0.85 | 10.15 | 12.51 | 1483, 1617 | not run |  |
| ff | high | seed2 | +1.89, +0.37, +0.14 | 9.11 | 12.51 | 1483, 1618 | not run |  |
| ff | low | seed3 | +0.49, -0.25, -0.25 | 10.51 | 12.20 | 1460, 1518 | not run |  |
| ff | high | seed3 | +2.07, +0.91, +0.85 | 8.93 | 12.20 | 1460, 1520 | not run |  |
| ff | low | seed4 | failed |  |  |  | not run |  |
| ff | high | seed4 | +1.46, +0.72, +0.82 | 9.54 | 12.38 | 1421, 1639 | not run |  |
| ff | low | seed5 | +1.69, +0.82, +0.75 | 9.31 | 12.25 | 1427, 1585 | not run |  |
| ff | high | seed5 | +3.08, +1.77, +1.63 | 7.92 | 12.25 | 1427, 1587 | not run |  |
| ff | low | seed6 | -0.13, -0.91, -0.92 | 10.08 | 12.41 | 1491, 1524 | not run |  |
| ff | high | seed6 | +1.10, -0.04, -0.11 | 9.90 | 12.41 | 1491, 1526 | not run |  |
| ff | low | seed7 | -0.23, -0.86, -0.81 | 10.14 | 12.23 | 1476, 1548 | not run |  |
| ff | high | seed7 | +1.01, +0.06, +0.08 | 9.99 | 12.23 | 1476, 1550 | not run |  |
| ff | low | seed8 | +2.81, +2.07, +2.05 | 8.19 | 12.39 | 1471, 1598 | not run |  |
| ff | high | seed8 | +4.48, +3.34, +3.25 | 6.52 | 12.39 | 1471, 1600 | not run |  |
| ff | low | seed9 | -0.36, -0.93, -0.85 | 10.07 | 12.62 | 1477, 1676 | not run |  |
| ff | high | seed9 | +1.49, +0.55, +0.55 | 9.51 | 12.62 | 1477, 1677 | not run |  |

ff low seed4 tracking failed: ngspice exited 1 on /work/sweep/build/divider_seeds/ff_low_seed4_tracking/tracking.sp; see /work/sweep/build/divider_seeds/ff_low_seed4_tracking/tracking.log

ff low seed4 tracking failed: ngspice exited 1 on /work/sweep/build/divider_seeds/ff_low_seed4_tracking/tracking.sp; see /work/sweep/build/divider_seeds/ff_low_seed4_tracking/tracking.log

The tracking part has run for seeds 1 to 16 at tt and ss, both ends, and for seeds 1 to 8 at ff at 0.30·VDD and 1 to 9 at ff at 0.70·VDD, with the nominal circuit at every corner and end. Seeds 9 to 16 at ff and 0.30·VDD and 10 to 16 at ff and 0.70·VDD have not run. The runs at ss and ff after the first five seeds were made with `make divider-tracking CORNERS="ss ff" JOBS=3` under nice 10 on the circuits before the divider's inverter was scaled (doc/failures/ilfd-inverter-share.md), so the whole table belongs to that circuit and has not been run on the present one. Over sixteen seeds the tracking sigma is 1.08% to 1.10% at tt and 0.92% to 0.97% at ss, and over eight and nine seeds 1.05% to 1.15% at ff, within the architecture's 1.4% at every corner, end and band. The margin to the ±11% range is 7.5 to 9.4 sigmas, set by band 0 at 0.70·VDD. The ring bias sigmas are 1.60% and 2.19% at tt and 1.31% and 2.28% at ss over sixteen seeds, within 3%, and at ff the pull-up figure is 3.27% over eight seeds and 3.26% over nine, above the 3% budget. The ring bias at ff is listed in signoff/pending under divider_seeds.

At tt and band 15 the divider deck gives a tracking sigma of 1.08% at 0.30·VDD and 1.08% at 0.70·VDD, where `make tracking-seeds` gave 1.53% and 1.27% for the same sixteen seeds with benches/ilfd_tracking.sp (doc/rings.md). The two decks load the taps differently (still gates here, switching count_div2 and outbuf with offset-carrying injection stand-ins there) and measure at different times after start-up. Which difference sets the gap has not been traced.

The tracking run of seed 4 at ff and 0.30·VDD stopped at its initial time point with "Timestep too small" on node en, after the nominal period run of the same corner and end had run (doc/failures/divider-seed-ff-initial-point.md). The largest seeded tracking is +5.38% (seed 10, tt, 0.70·VDD, band 0) against the nominal +2.87%, still 5.6 points of the input inside the ±11% range.

### Lock runs

The lock part has not run in its present form, and the results file holds no lock rows. The runs below were made in the earlier form, where one task made the bench's period run and lock run and then the tracking run, for the nominal circuit (`python3 scripts/divider.py seeds --corners CORNERS --seeds 0 --jobs 1`) and for three seeds at tt before that pass was stopped. Their lock runs are the same as those of the lock part, and every one held every band. The CPU column is the whole earlier task, lock run and tracking run together. A seeded lock run takes about 40 CPU-minutes with every instance carrying its offset, against about 6 for the nominal circuit, whose repeated groups are one device each.

| Corner | End | Circuit | Unlocked points | Worst drift (cycles) | ibias (µA) | Ring bias n, p (µA) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | low | nominal | 0 | 0.0030 | 10.01 | 1175, 1270 | 355 |
| tt | high | nominal | 0 | 0.0031 | 10.01 | 1175, 1270 | 347 |
| ss | low | nominal | 0 | 0.0022 | 8.27 | 959, 1026 | 382 |
| ss | high | nominal | 0 | 0.0035 | 8.27 | 959, 1026 | 376 |
| ff | low | nominal | 0 | 0.0039 | 12.36 | 1462, 1591 | 350 |
| ff | high | nominal | 0 | 0.0048 | 12.36 | 1462, 1591 | 349 |
| tt | low | seed 1 | 0 | 0.0029 | 9.94 | 1145, 1272 | 2370 |
| tt | high | seed 1 | 0 | 0.0027 | 9.94 | 1145, 1272 | 2378 |
| tt | low | seed 2 | 0 | 0.0047 | 10.16 | 1179, 1289 | 2423 |

The other 93 seeded lock runs have not run. At about 40 CPU-minutes each they need about 62 CPU-hours, so the lock part stays a long make target.

## Fault

tests/faults/ilfd_full_fin.patch gives the ILFD's starving devices the oscillator's full fins, the slip of finding R3. The divider then free-runs near f_osc and cannot hold f_osc/2.

On a copy of the project with the patch applied, `signoff sim signoff/hebilock.toml divider_low --corner tt` (seed 101, schematic) gave 32 unlocked points. The full-fin divider locked one to one with the oscillator (2·f_ilfd/f_osc − 1 = +1.000 at every band, drift 25 cycles), and the run took 419 s of CPU. That run was made on the earlier schedule and on the ILFD before its starving parts were averaged. The sign-off's [[fault]] entry aims the patch at lock_time instead, through the blocks bench, which costs far less CPU than rerunning a divider bench at three corners (doc/model.md).

## CPU time

The earlier schedule took 52 to 55 CPU-minutes a bench and corner on this revision's circuit, with 101,303 time points at tt for divider_low. The fixed step of 20 in band 0's period took 36 to 40, and the present step control 23.1 to 35.7 in the runs above, against the architecture's 10. doc/failures/divider-bench-cpu.md gives where the time goes and the three attempts, and the benches carry a limit of twice their largest run in signoff/hebilock.toml.
