# Divider benches over their CPU budget

The divider benches have a budget of 10 CPU-minutes a bench and corner, and do not meet it after three attempts.

## Where the time goes

A short run of the lock deck shows the cost of one time point (tt, seed 101, 0.30·VDD, band 0, 4 ns, 4.88 ps step, mismatch 1, schematic, `.options acct`, on the shared machine).

| Figure | Value |
|---|---|
| device instances in the deck | 823 (bias 449, vco 179, ilfd 183, bench loads and probes 12) |
| circuit equations | 1772 |
| time points, all accepted | 830 |
| Newton iterations a time point | 4.2 |
| device load time, share of the transient | 92% |
| load time an iteration | 7.1 ms, 8.6 µs an instance |
| the same run with the bias block's outputs held by sources, for the count alone | 3.9 ms an iteration |

The device evaluations set the cost, and the matrix factor and solve take about 5% of it. The bias block's 449 instances take about 45% of every iteration, although its outputs do not move once it has settled. The pump reference loop is 125 of those instances, about 12% of the load.

The step stays at its maximum throughout, because the local truncation error never limits it. With a maximum step of 9.76 ps the same run took 421 time points and 5.15 iterations a point, so doubling the step cuts the cost to 0.62 of its value.

## First attempt: schedule and step

| Change | Share of the lock run's time points |
|---|---|
| judged window from the beat of the specified ±11% range, 21 divider cycles, not of an 8% range, 25 | 0.87 |
| 2 settling cycles, not 5, and a 2% schedule margin, not 5% | 0.86 |
| step of 20 in band 0's period, not 50 in the mean period (28 to 31 in band 0's) | about 0.72 |

The period run now lasts 5.5 ns at 5 ps, not 7 ns at 4 ps. Together the lock run of divider_low at tt went from 101,303 time points to 54,386, and of divider_high at ss from 114,069 to 60,134. The bench's CPU fell by less, from 53.9 to 38.3 CPU-minutes at tt and from 53.8 to 38.7 at ss (doc/cpu_time.md), because each point takes more Newton iterations at the longer step and the machine's load was not the same in the two runs. The window's length is proven in tests/test_divider.py and doc/divider_lock.md, the settling by the drift of the earlier sign-off runs one and two cycles after each band change, and the step on the known case (doc/failures/divider-coarse-step.md).

The bias block was not split into a ring part and a pump part. The pump loop shares the amplifiers' bias and foot with the ring loops, so a lock deck without it would not hold the ring bias of the circuit, and its share is 12%.

## Second attempt: step left to the truncation error control

The fixed step gave the slow bands up to 2.6 times the steps a cycle of band 0, although the step was chosen for band 0's accuracy. The second attempt leaves the step to ngspice's truncation error control with a tighter trtol, so that each band takes the steps that its own waveform needs, and bounds it at 20 ps. The options were first compared on a 10 ns piece of the lock deck (tt, seed 101, 0.30·VDD, mismatch 1, free-running divider, band 0 to 4 ns and band 31 after it, schematic). The shift is the tracking 2·f_ILFD/f_osc − 1 less that of the same run at a fixed 1.7 ps step, which read +2.79% at band 0 and +1.30% at band 31.

| Step control | Steps a period at band 0, band 31 | Newton iterations a point | Shift at band 0, band 31 |
|---|---|---|---|
| fixed 1.7 ps, 80 steps at band 0 | 80, 207 | 3.06 | reference |
| fixed 6.8 ps, 20 steps at band 0 (first attempt) | 20, 52 | 4.10 | +0.77%, +0.10% |
| fixed 6.8 ps, gear | 20, 52 | 4.10 | +1.88%, +0.35% |
| trtol 0.3, at most 10 ps | 29, 37 | 3.90 | +0.24%, +0.20% |
| trtol 0.5, at most 20 ps | 24, 27 | 4.16 | +0.62%, +0.36% |
| trtol 0.7, abstol 1e-10, at most 20 ps | 21, 23 | 4.10 | +0.71%, +0.53% |

With trtol at 0.3 to 0.7 the step stays near the same count a period in every band, and the shift at band 0 stays below that of the first attempt. The default trtol of 7 never limits the step, trtol 1 at most 10 ps shifted band 0 by +1.16%, and gear slows the oscillator more than trap at the same step. A 20 ps bound had stopped the start-up of the first attempt's deck with 'timestep too small', but under these trtol values every run went through it.

The second attempt took trtol 0.5 at most 20 ps. On the known case (below) it held every point within its range and lost every point beyond it. The lock run of divider_low at tt took 43,238 time points against 54,386, at 26.5 to 29.9 steps an oscillator period, and the bench took 2,220 CPU-seconds (37.0 minutes) with 0 unlocked points and a worst drift of 0.0023 cycles (`python3 scripts/corner.py divider_low` with the options line of the second attempt, on a corner header written by scripts/divider.py, schematic). It did not meet the budget.

## Third attempt: looser trtol and abstol, and the period run under the same control

The third attempt takes trtol 0.7 and abstol 1e-10, which costs 15% fewer points than the second at a shift below the first attempt's at band 0. The period run now runs under the same control and bound instead of a fixed 5 ps, so that the periods that set the schedule come from the step that the lock run takes. benches/divider_lock.sp and benches/divider_known.sp carry the same options line, and tests/test_divider.py checks that they do and that the known case's files name it.

`signoff sim signoff/hebilock.toml divider_low --corner tt` took 1,894 CPU-seconds (31.6 minutes) for the bench, with 36,451 time points in the lock run at 22.5 to 25.5 steps an oscillator period, 0 unlocked points and a worst drift of 0.0032 cycles. The bias currents were those of the first attempt to the last digit printed, since the deck draws the same offsets. The second and third attempts ran side by side at a load average of 7.5 on the 8 cores, and both took about 51 ms of CPU a time point, against about 42 ms in the first attempt's runs. The probe above shows the same 4.1 iterations a point for the fixed 6.8 ps step and for the third attempt's control, so the difference in the cost of a point is most likely the machine's load, and at equal load the lock run costs about 0.67 of the first attempt's. The same deck ran divider_high at ss and divider_low at ff, and then divider_low at ss and divider_high at tt, each pair side by side through `signoff sim signoff/hebilock.toml BENCH --corner CORNER` and with other runs on the machine (load average 6 to 7.7).

| Bench | Corner | Time points, first attempt | Time points, third attempt | Steps an oscillator period | CPU-minutes, first attempt | CPU-minutes, third attempt |
|---|---|---|---|---|---|---|
| divider_low | tt | 54,386 | 36,451 | 22.5 to 25.5 | 38.3 | 31.6 |
| divider_high | ss | 60,134 | 33,613 | 19.0 to 24.0 | 38.7 | 27.5 |
| divider_low | ff | | 43,272 | 27.0 to 30.1 | 35.6 | 35.7 |
| divider_low | ss | | 31,671 | 17.9 to 24.0 | 39.9 | 23.1 |
| divider_high | tt | | 37,732 | 22.5 to 26.5 | 39.6 | 33.0 |

Every run held every band (0 unlocked points). At ff the truncation error control takes more steps a period, so the lock run saves little there, and why ff needs more has not been traced. The first attempt's point counts of the last three rows were not recorded, and at their steps of 6.37, 7.94 and 6.08 ps those runs needed about 48,400, 59,600 and 54,400 points. At ss the control takes as few as 17.9 steps a period in the fast bands, fewer than the 24 of the known case at tt, and the known case has not been run at ss. divider_high at ff has not been run with the third attempt's control.

### Proof on the known case

`python3 scripts/divider.py known-case` runs every point after its first at the lock run's step control. The first point, a free-running run at a fixed 3 ps step, gives the free-running divider that the control is compared with.

| Step control (tt, band 15, 0.30·VDD, mismatch 0) | Free-running divider | Input at zero offset from 2·f_free | Upper edge of the range | Outside, drift | Inside, drift |
|---|---|---|---|---|---|
| fixed 3 ps, with the third attempt's options | 2.05565 GHz | | | | |
| fixed 12.16 ps, 20 steps (first attempt) | 2.05150 GHz | −1.60% | +10.51% | 4.70 cycles | 0.0081 cycles |
| trtol 0.5, at most 20 ps | 2.05324 GHz | −1.25% | +10.62% | 4.90 cycles | 0.0012 cycles |
| trtol 0.7, abstol 1e-10, at most 20 ps | 2.05262 GHz | −1.36% | +10.72% | 4.79 cycles | 0.0015 cycles |

At 80 fixed steps a cycle the input at zero offset read −0.94% (doc/failures/divider-coarse-step.md). The third attempt's control therefore places band 15 0.42% of the input from where a fine step does, against 0.66% for the first attempt. tests/cases/divider_outside.txt and divider_inside.txt now hold the third attempt's runs.

## Open

The budget stays missed after three attempts. The lock run has to show 23.5 divider cycles at each of the 32 bands, 1,500 oscillator periods in one transient, and at about 20 steps a period, the fewest that the known case has been held to, that is about 30,000 time points. On the probe above, run while the machine was nearly idle, a point took 4.1 Newton iterations and 23 ms of CPU for the 823 instances, so the lock run alone needs about 690 CPU-seconds on an idle core. The bench runs of the second and third attempts took about 51 ms a point on the shared machine. No ngspice option was found that cuts the iterations, because the BSIM-CMG devices through OSDI get no predicted operating point at a new time point (doc/failures/loop-bench-cpu.md). reltol 3e-3 saved 6% of the iterations and abstol 1e-10 5% in the probe, and only abstol was kept, because reltol also loosens the truncation error control.

The remaining lever is the cost of an iteration, which is set by the instance count. The bias block holds 449 of the 823 instances, most of them the single-fin input pairs of its three amplifiers (48 a side) and their degenerated loads (12 a side). Each pair's offset falls as the square root of its instance count, and it counts against the loop's sense voltage, 0.20·VDD for the vbp loop. A sense voltage twice as large would hold the same current sigma with a quarter of the pair and load instances, which would take the bias block to about 180 instances and the deck to about 550, and cut the cost of an iteration by about a third. By the instance count alone that would bring the third attempt's bench to about 1,270 CPU-seconds at this run's load and about 560 on an idle core, and the headroom of a forced device with 0.40·VDD across its sense resistor at ss has not been analysed. The ring currents' sigma at tt is 1.60% and 2.19% against 3% (doc/bias.md), so part of the count could also go without a larger sense voltage. Neither design has been built or simulated.

## Fix: the multiplier rule

Every group of identical parallel devices is now one instance whose offset has sigma sigvt/√n (doc/rings.md, doc/bias.md), so the mismatch deck holds the same instances as the nominal one, about 120 for the oscillator, the ILFD and the bias block instead of 823. The schedule, the dwell rule and the third attempt's step control are unchanged. divider_low at tt then took 171 CPU-seconds (2.9 minutes) with 0 unlocked points and a worst drift of 0.0032 cycles, 38,477 time points at 24 to 26.5 steps an oscillator period (`signoff sim signoff/hebilock.toml divider_low --corner tt`, schematic, seed 101, at a load average of about 1). The sign-off figures at every corner are in doc/cpu_time.md.
