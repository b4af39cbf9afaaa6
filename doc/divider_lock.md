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

Every figure comes from the schematic (hand-written netlists with {cwire} on every local net, no extracted layout) under mismatch = 1 with the seeds above. With every group of parallel devices one instance under the multiplier rule, the sign-off run of `bash .ci/run` on a clean clone of commit 3dabfa1 gave the figures below.

| Bench | Corner | Unlocked points | Worst drift (cycles) | CPU (s) |
|---|---|---|---|---|
| divider_low | tt | 0 | 0.0032 | 136 |
| divider_low | ss | 0 | 0.0024 | 109 |
| divider_low | ff | 0 | 0.0022 | 164 |
| divider_high | tt | 0 | 0.0035 | 140 |
| divider_high | ss | 0 | 0.0034 | 128 |
| divider_high | ff | 0 | 0.0015 | 144 |

The rows below come from the circuits before the multiplier rule, whose every device of a group was its own instance, with the present step control, from `signoff sim signoff/hebilock.toml BENCH --corner CORNER`.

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

Every figure below is from the schematic under mismatch = 1 (the nominal rows under mismatch = 0), with every group of parallel devices one instance under the multiplier rule, from `make divider-seeds JOBS=4` on commit 39abfa9, whose circuits are those of this revision. The sweep ran beside other work on the 8 cores, at a load average of 7 to 8. The tables are the output of `python3 scripts/divider.py summary` on its results file. A sigma is the sample standard deviation over the seeds, and a bias sigma is taken relative to the mean.

| Corner | End | Seeds tracked | Tracking band 0 mean, sigma (%) | Tracking band 15 mean, sigma (%) | Tracking band 31 mean, sigma (%) | Margin to the ±11% range (sigmas) | ibias sigma (%) | Ring bias sigma n, p (%) | Seeds locked | Seeds unlocked | Unlocked points | Nominal unlocked | CPU a tracking run, a lock run (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | low | 16 | +0.38, 0.87 | -0.19, 0.75 | +0.17, 0.72 | 12.2 | 1.26 | 2.31, 3.48 | 16 | 0 | 0 | 0 | 18, 197 |
| tt | high | 16 | +0.34, 0.97 | -0.46, 0.81 | -0.06, 0.77 | 10.8 | 1.26 | 2.31, 3.48 | 16 | 0 | 0 | 0 | 18, 201 |
| ss | low | 16 | -0.29, 0.84 | -0.79, 0.71 | -0.31, 0.65 | 12.7 | 1.42 | 2.11, 4.01 | 16 | 0 | 0 | 0 | 16, 161 |
| ss | high | 16 | -0.40, 0.90 | -1.10, 0.74 | -0.54, 0.69 | 11.9 | 1.42 | 2.11, 4.01 | 16 | 0 | 0 | 0 | 16, 182 |
| ff | low | 16 | +0.77, 0.95 | +0.28, 0.84 | +0.48, 0.81 | 10.8 | 1.12 | 2.59, 3.68 | 16 | 0 | 0 | 0 | 19, 213 |
| ff | high | 16 | +0.80, 1.04 | +0.04, 0.89 | +0.24, 0.85 | 9.7 | 1.12 | 2.59, 3.68 | 16 | 0 | 0 | 0 | 20, 201 |

| Corner | End | Seed | Tracking at bands 0, 15, 31 (%) | Margin (%) | ibias (µA) | Ring bias n, p (µA) | Unlocked points | Unlocked bands |
|---|---|---|---|---|---|---|---|---|
| tt | low | nominal | +0.43, -0.10, +0.28 | 10.57 | 10.01 | 1179, 1269 | 0 | none |
| tt | high | nominal | +0.50, -0.28, +0.12 | 10.50 | 10.01 | 1179, 1270 | 0 | none |
| tt | low | seed1 | +0.29, -0.24, +0.12 | 10.71 | 10.02 | 1101, 1296 | 0 | none |
| tt | high | seed1 | +0.13, -0.61, -0.20 | 10.39 | 10.02 | 1101, 1297 | 0 | none |
| tt | low | seed2 | +0.10, -0.47, -0.12 | 10.53 | 10.01 | 1153, 1262 | 0 | none |
| tt | high | seed2 | +0.06, -0.76, -0.38 | 10.24 | 10.01 | 1153, 1262 | 0 | none |
| tt | low | seed3 | +0.11, -0.49, -0.14 | 10.51 | 9.84 | 1184, 1259 | 0 | none |
| tt | high | seed3 | -0.39, -1.11, -0.68 | 9.89 | 9.84 | 1184, 1260 | 0 | none |
| tt | low | seed4 | +1.11, +0.26, +0.56 | 9.89 | 10.21 | 1210, 1244 | 0 | none |
| tt | high | seed4 | +1.57, +0.43, +0.72 | 9.43 | 10.21 | 1210, 1245 | 0 | none |
| tt | low | seed5 | +1.09, +1.00, +1.53 | 9.47 | 10.18 | 1153, 1259 | 0 | none |
| tt | high | seed5 | +0.79, +0.49, +1.07 | 9.93 | 10.18 | 1153, 1260 | 0 | none |
| tt | low | seed6 | +1.26, +0.29, +0.49 | 9.74 | 9.91 | 1198, 1250 | 0 | none |
| tt | high | seed6 | +1.05, -0.19, +0.03 | 9.95 | 9.91 | 1198, 1251 | 0 | none |
| tt | low | seed7 | +0.20, -0.19, +0.25 | 10.75 | 10.02 | 1186, 1257 | 0 | none |
| tt | high | seed7 | +0.94, +0.20, +0.64 | 10.06 | 10.02 | 1186, 1258 | 0 | none |
| tt | low | seed8 | +0.92, +0.27, +0.61 | 10.08 | 10.23 | 1144, 1239 | 0 | none |
| tt | high | seed8 | +0.10, -0.77, -0.38 | 10.23 | 10.23 | 1144, 1240 | 0 | none |
| tt | low | seed9 | +0.54, -0.06, +0.27 | 10.46 | 10.07 | 1191, 1324 | 0 | none |
| tt | high | seed9 | +0.23, -0.63, -0.28 | 10.37 | 10.07 | 1191, 1325 | 0 | none |
| tt | low | seed10 | +0.13, -0.63, -0.32 | 10.37 | 10.08 | 1197, 1354 | 0 | none |
| tt | high | seed10 | -0.19, -1.06, -0.67 | 9.94 | 10.08 | 1197, 1355 | 0 | none |
| tt | low | seed11 | -0.68, -1.03, -0.56 | 9.97 | 9.98 | 1182, 1233 | 0 | none |
| tt | high | seed11 | -0.77, -1.35, -0.86 | 9.65 | 9.98 | 1182, 1233 | 0 | none |
| tt | low | seed12 | +1.72, +0.71, +0.89 | 9.28 | 9.89 | 1169, 1311 | 0 | none |
| tt | high | seed12 | +2.44, +1.01, +1.17 | 8.56 | 9.89 | 1169, 1311 | 0 | none |
| tt | low | seed13 | +1.12, +0.42, +0.76 | 9.88 | 9.92 | 1195, 1252 | 0 | none |
| tt | high | seed13 | +1.29, +0.35, +0.71 | 9.71 | 9.92 | 1195, 1252 | 0 | none |
| tt | low | seed14 | -1.88, -2.18, -1.71 | 8.82 | 10.26 | 1182, 1217 | 0 | none |
| tt | high | seed14 | -1.58, -2.17, -1.69 | 8.83 | 10.26 | 1182, 1218 | 0 | none |
| tt | low | seed15 | -0.22, -0.47, +0.01 | 10.53 | 10.07 | 1160, 1285 | 0 | none |
| tt | high | seed15 | -0.12, -0.52, +0.03 | 10.48 | 10.07 | 1160, 1286 | 0 | none |
| tt | low | seed16 | +0.24, -0.25, +0.17 | 10.75 | 9.99 | 1162, 1169 | 0 | none |
| tt | high | seed16 | -0.05, -0.72, -0.26 | 10.28 | 9.99 | 1162, 1170 | 0 | none |
| ss | low | nominal | -0.30, -0.73, -0.22 | 10.27 | 8.27 | 961, 1026 | 0 | none |
| ss | high | nominal | -0.30, -0.97, -0.37 | 10.03 | 8.27 | 961, 1026 | 0 | none |
| ss | low | seed1 | -0.35, -0.87, -0.41 | 10.13 | 8.28 | 901, 1054 | 0 | none |
| ss | high | seed1 | -0.45, -1.16, -0.61 | 9.84 | 8.28 | 901, 1055 | 0 | none |
| ss | low | seed2 | -0.64, -0.94, -0.55 | 10.06 | 8.28 | 942, 1011 | 0 | none |
| ss | high | seed2 | -0.80, -1.34, -0.85 | 9.66 | 8.28 | 942, 1011 | 0 | none |
| ss | low | seed3 | -0.78, -1.13, -0.64 | 9.87 | 8.10 | 964, 1003 | 0 | none |
| ss | high | seed3 | -1.25, -1.73, -1.13 | 9.27 | 8.10 | 964, 1003 | 0 | none |
| ss | low | seed4 | +0.37, -0.34, +0.19 | 10.63 | 8.45 | 982, 1006 | 0 | none |
| ss | high | seed4 | +0.62, -0.34, +0.23 | 10.38 | 8.45 | 982, 1006 | 0 | none |
| ss | low | seed5 | +0.38, +0.42, +0.85 | 10.15 | 8.44 | 936, 1007 | 0 | none |
| ss | high | seed5 | +0.10, -0.08, +0.46 | 10.54 | 8.44 | 936, 1007 | 0 | none |
| ss | low | seed6 | +0.63, -0.21, +0.03 | 10.37 | 8.16 | 973, 1032 | 0 | none |
| ss | high | seed6 | +0.35, -0.72, -0.40 | 10.28 | 8.16 | 973, 1032 | 0 | none |
| ss | low | seed7 | -0.49, -0.86, -0.14 | 10.14 | 8.29 | 964, 1031 | 0 | none |
| ss | high | seed7 | +0.02, -0.63, +0.12 | 10.37 | 8.29 | 964, 1031 | 0 | none |
| ss | low | seed8 | -0.00, -0.64, +0.01 | 10.36 | 8.48 | 933, 1011 | 0 | none |
| ss | high | seed8 | -0.72, -1.55, -0.83 | 9.45 | 8.48 | 933, 1011 | 0 | none |
| ss | low | seed9 | +0.29, -0.42, -0.29 | 10.58 | 8.34 | 968, 1060 | 0 | none |
| ss | high | seed9 | -0.12, -1.05, -0.80 | 9.95 | 8.34 | 968, 1060 | 0 | none |
| ss | low | seed10 | -0.71, -1.39, -0.92 | 9.61 | 8.34 | 971, 1099 | 0 | none |
| ss | high | seed10 | -1.03, -1.85, -1.26 | 9.15 | 8.34 | 971, 1099 | 0 | none |
| ss | low | seed11 | -1.25, -1.51, -0.98 | 9.49 | 8.25 | 964, 994 | 0 | none |
| ss | high | seed11 | -1.39, -1.87, -1.26 | 9.13 | 8.25 | 964, 994 | 0 | none |
| ss | low | seed12 | +1.11, +0.09, +0.40 | 9.89 | 8.17 | 954, 1070 | 0 | none |
| ss | high | seed12 | +1.57, +0.22, +0.60 | 9.43 | 8.17 | 954, 1070 | 0 | none |
| ss | low | seed13 | +0.40, -0.17, +0.29 | 10.60 | 8.19 | 971, 1009 | 0 | none |
| ss | high | seed13 | +0.45, -0.34, +0.18 | 10.55 | 8.19 | 971, 1009 | 0 | none |
| ss | low | seed14 | -2.30, -2.56, -1.91 | 8.44 | 8.49 | 964, 988 | 0 | none |
| ss | high | seed14 | -2.02, -2.54, -1.82 | 8.46 | 8.49 | 964, 988 | 0 | none |
| ss | low | seed15 | -0.99, -1.12, -0.57 | 9.88 | 8.32 | 948, 1040 | 0 | none |
| ss | high | seed15 | -0.97, -1.27, -0.61 | 9.73 | 8.32 | 948, 1040 | 0 | none |
| ss | low | seed16 | -0.38, -0.94, -0.29 | 10.06 | 8.25 | 947, 918 | 0 | none |
| ss | high | seed16 | -0.70, -1.40, -0.67 | 9.60 | 8.25 | 947, 918 | 0 | none |
| ff | low | nominal | +0.82, +0.35, +0.56 | 10.18 | 12.36 | 1470, 1590 | 0 | none |
| ff | high | nominal | +0.93, +0.21, +0.41 | 10.07 | 12.36 | 1470, 1591 | 0 | none |
| ff | low | seed1 | +0.81, +0.29, +0.47 | 10.19 | 12.36 | 1364, 1623 | 0 | none |
| ff | high | seed1 | +0.56, -0.16, +0.04 | 10.44 | 12.36 | 1364, 1624 | 0 | none |
| ff | low | seed2 | +0.55, +0.01, +0.20 | 10.45 | 12.35 | 1435, 1592 | 0 | none |
| ff | high | seed2 | +0.65, -0.21, -0.03 | 10.35 | 12.35 | 1435, 1593 | 0 | none |
| ff | low | seed3 | +0.71, +0.13, +0.29 | 10.29 | 12.19 | 1478, 1587 | 0 | none |
| ff | high | seed3 | +0.11, -0.54, -0.31 | 10.46 | 12.19 | 1479, 1589 | 0 | none |
| ff | low | seed4 | +1.31, +0.65, +0.77 | 9.69 | 12.59 | 1516, 1556 | 0 | none |
| ff | high | seed4 | +2.08, +0.97, +1.02 | 8.92 | 12.59 | 1516, 1558 | 0 | none |
| ff | low | seed5 | +1.56, +1.52, +1.92 | 9.08 | 12.53 | 1441, 1585 | 0 | none |
| ff | high | seed5 | +1.24, +1.02, +1.43 | 9.57 | 12.53 | 1441, 1587 | 0 | none |
| ff | low | seed6 | +1.66, +0.78, +0.80 | 9.34 | 12.26 | 1500, 1558 | 0 | none |
| ff | high | seed6 | +1.54, +0.33, +0.33 | 9.46 | 12.26 | 1500, 1560 | 0 | none |
| ff | low | seed7 | +0.31, +0.04, +0.34 | 10.66 | 12.36 | 1480, 1584 | 0 | none |
| ff | high | seed7 | +1.24, +0.62, +0.87 | 9.76 | 12.36 | 1480, 1585 | 0 | none |
| ff | low | seed8 | +1.56, +1.00, +1.15 | 9.44 | 12.60 | 1424, 1546 | 0 | none |
| ff | high | seed8 | +0.71, -0.16, -0.01 | 10.29 | 12.60 | 1424, 1547 | 0 | none |
| ff | low | seed9 | +0.93, +0.45, +0.64 | 10.07 | 12.42 | 1489, 1664 | 0 | none |
| ff | high | seed9 | +0.72, -0.11, +0.07 | 10.28 | 12.42 | 1489, 1666 | 0 | none |
| ff | low | seed10 | +0.75, +0.06, +0.17 | 10.25 | 12.44 | 1499, 1707 | 0 | none |
| ff | high | seed10 | +0.43, -0.36, -0.17 | 10.57 | 12.44 | 1500, 1709 | 0 | none |
| ff | low | seed11 | -0.38, -0.67, -0.37 | 10.33 | 12.33 | 1468, 1551 | 0 | none |
| ff | high | seed11 | -0.42, -0.97, -0.68 | 10.03 | 12.33 | 1468, 1553 | 0 | none |
| ff | low | seed12 | +2.11, +1.22, +1.24 | 8.89 | 12.23 | 1453, 1630 | 0 | none |
| ff | high | seed12 | +2.94, +1.65, +1.58 | 8.06 | 12.23 | 1453, 1631 | 0 | none |
| ff | low | seed13 | +1.40, +0.87, +1.04 | 9.60 | 12.27 | 1497, 1569 | 0 | none |
| ff | high | seed13 | +1.78, +0.90, +1.04 | 9.22 | 12.27 | 1497, 1571 | 0 | none |
| ff | low | seed14 | -1.86, -2.10, -1.81 | 8.90 | 12.66 | 1472, 1509 | 0 | none |
| ff | high | seed14 | -1.54, -2.09, -1.83 | 8.91 | 12.66 | 1472, 1510 | 0 | none |
| ff | low | seed15 | +0.17, -0.01, +0.33 | 10.67 | 12.42 | 1438, 1619 | 0 | none |
| ff | high | seed15 | +0.35, +0.04, +0.43 | 10.57 | 12.42 | 1438, 1621 | 0 | none |
| ff | low | seed16 | +0.68, +0.24, +0.46 | 10.32 | 12.33 | 1448, 1463 | 0 | none |
| ff | high | seed16 | +0.38, -0.25, -0.01 | 10.62 | 12.33 | 1448, 1465 | 0 | none |

Every lock run held every band, 96 seeded runs and 6 nominal ones, 3,264 points in all. The tracking sigma is 0.65% to 1.04% over sixteen seeds at every corner, end and band, within the architecture's 1.4%, and the margin to the ±11% range is 9.7 to 12.7 sigmas. The largest seeded tracking magnitude is 2.94% (seed 12, ff, 0.70·VDD, band 0), and the worst drift of any band in a lock run 0.0042 cycles. The ring bias sigma of the pull-down side is 2.11% to 2.59%, within 3%, and that of the pull-up side 3.48% to 4.01%, above it at every corner (signoff/pending, ring_bias_sigma). A tracking run took 16 to 20 CPU-seconds and a lock run 161 to 213, against about 40 CPU-minutes for a lock run when every device of a group was its own instance.

### Tracking part on the restacked bias block

The bias block's amplifiers were then stacked in rows of groups (doc/bias.md), which changes every seed's ring bias currents. `make divider-tracking JOBS=2` (schematic, seeds 1 to 16 and the nominal circuit, both ends, three corners) ran again on it in 22.6 CPU-minutes, about 13 CPU-seconds a run. The lock part was not run again on this bias block. The divider benches of the sign-off configuration, one fixed seed a corner and end, gave 0 unlocked points at tt low end (seed 101) and at ss high end (seed 202) on it, each in 2.1 CPU-minutes (`signoff sim signoff/hebilock.toml divider_low --corner tt`, and divider_high at ss).

| Corner | End | Tracking band 0 mean, sigma (%) | Tracking band 15 mean, sigma (%) | Tracking band 31 mean, sigma (%) | Margin to the ±11% range (sigmas) | ibias sigma (%) | Ring bias sigma n, p (%) |
|---|---|---|---|---|---|---|---|
| tt | low | +0.68, 0.97 | +0.11, 0.81 | +0.47, 0.76 | 11.0 | 0.28 | 2.36, 1.52 |
| tt | high | +0.67, 0.97 | -0.14, 0.83 | +0.26, 0.80 | 10.8 | 0.28 | 2.36, 1.52 |
| ss | low | -0.09, 0.87 | -0.58, 0.70 | -0.05, 0.66 | 12.2 | 0.33 | 2.01, 1.26 |
| ss | high | -0.15, 0.85 | -0.86, 0.71 | -0.25, 0.68 | 12.5 | 0.33 | 2.01, 1.26 |
| ff | low | +1.11, 1.09 | +0.61, 0.95 | +0.80, 0.89 | 9.3 | 0.26 | 2.82, 1.95 |
| ff | high | +1.13, 1.08 | +0.39, 0.95 | +0.59, 0.91 | 9.3 | 0.26 | 2.82, 1.95 |

The ring bias sigma is now within the architecture's 3% on both sides at every corner, and the tracking sigma within its 1.4%. The largest seeded tracking magnitude is 2.72% (seed 15, ff, 0.30·VDD, band 0).

## Locking range

The divider lock benches judge lock at the operating point. How far the input may move before the divider slips is measured by the sweep of scripts/lock_range.py on benches/ilfd_lock.sp, which doc/rings.md describes, against the architecture's ±11% at both control range ends, every band and corner. The sweep was run on the circuits of this revision one edge at a time, through a wrapper that calls the script's sweep function for one band, control level and direction, so that one ngspice process ran at a time (schematic, nominal circuit, mismatch = 0, seed 1, a 2 ps step at tt and ss and 1 ps at ff). Each figure is the input at the first slip as a fraction of the input at the operating point, or the end of the sweep where marked beyond.

| Corner | Band | Control voltage (·VDD) | Lowest input held | Highest input held |
|---|---|---|---|---|
| tt | 0 | 0.30 | beyond −23.3% | +20.6% |
| tt | 0 | 0.70 | beyond −19.4% | beyond +18.0% |
| tt | 15 | 0.30 | beyond −22.9% | +15.3% |
| tt | 15 | 0.70 | beyond −19.6% | +17.0% |
| tt | 31 | 0.30 | beyond −22.4% | +14.2% |
| tt | 31 | 0.70 | beyond −19.4% | +15.6% |
| ss | 0 | 0.30 | beyond −19.4% | beyond +17.9% |
| ss | 0 | 0.70 | beyond −16.2% | beyond +15.0% |
| ss | 15 | 0.30 | beyond −19.3% | +12.5% |
| ss | 15 | 0.70 | beyond −16.5% | +14.4% |
| ss | 31 | 0.30 | beyond −18.7% | +11.6% |
| ss | 31 | 0.70 | beyond −16.0% | +13.6% |
| ff | 0 | 0.30 | beyond −27.2% | +22.3% |
| ff | 0 | 0.70 | beyond −22.6% | beyond +21.1% |
| ff | 15 | 0.30 | beyond −26.8% | +16.8% |
| ff | 15 | 0.70 | beyond −22.9% | +19.1% |
| ff | 31 | 0.30 | beyond −26.2% | +15.5% |
| ff | 31 | 0.70 | beyond −22.7% | +17.2% |

The upper edges at band 31 and 0.30·VDD at all three corners and at band 31 and 0.70·VDD at ss come from the earlier runs of doc/failures/ilfd-bank-offset.md on the same circuits, and the upper edge at ss, band 15 and 0.30·VDD was run again here with the same +12.5%. Every edge meets ±11% at every band and both ends at tt, ss and ff. The least margin is at ss, band 31 and 0.30·VDD (+11.6%), and every lower edge lies beyond −16%. An edge took 38 to 51 s of CPU at tt and ss and 78 to 94 s at ff, on a machine at a load of 3 to 6 on its 8 cores. At the crossings of doc/crossings.md the upper edge misses 11% at 110 °C with fast transistors (doc/failures/ilfd-lock-upper-crossings.md).

## Fault

tests/faults/ilfd_full_fin.patch gives the ILFD's starving devices the oscillator's full fins, the slip of finding R3. On the first ILFD, injected from one tap, the divider then locked one to one with the oscillator, and `signoff sim signoff/hebilock.toml divider_low --corner tt` (seed 101, schematic, earlier schedule) gave 32 unlocked points in 419 s of CPU.

The present divider, injected from three taps, still divides by two with full fins. On a patched copy of this revision the same command found 0 of 32 points unlocked, with a worst drift of 0.0078 UI, in 169 s of CPU, although the blocks bench measured the free-running divider 49.6 to 78.2% above f_osc/2. The sign-off aims the fault at lock_time, which catches it at ss, where the blocks bench measures the full-fin divider's locking range as −0.93% to +0.27% and the model's cold start cannot lock (doc/failures/fault-ilfd-full-fin-edges.md).

tests/faults/ilfd_injection_rotation.patch puts the second and third tails on each other's taps. On a patched copy of this revision divider_low at tt (seed 101, schematic) found all 32 points unlocked, with a worst drift of 4.03 UI, in 115 s of CPU. The sign-off aims it at divider_lock_low.

## CPU time

Under the multiplier rule the mismatch deck holds about 130 instances, and the benches took 1.8 to 2.7 CPU-minutes a corner in the sign-off run above, against the architecture's 8. With every device of a group its own instance (823 instances) the earlier schedule took 52 to 55 CPU-minutes, the fixed step of 20 in band 0's period 36 to 40, and the present step control 23.1 to 35.7. doc/failures/divider-bench-cpu.md gives where the time went and the attempts.
