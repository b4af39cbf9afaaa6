# CPU time

ngspice runs on one thread, and each BSIM-CMG instance costs about 6.6 µs of CPU for each Newton
iteration (a 62-instance inverter ring, 30,113 iterations in 12.3 s of load time). The transient of a
6 GHz loop takes about 3.3 iterations at every 2 ps time point, so the cost grows with the instance
count and the simulated time alone.

## Instances

Every group of identical parallel devices is one instance under the multiplier rule, so a deck run
with mismatch = 1 holds the same instances as one run with mismatch = 0.

| Block | Instances |
|---|---|
| vco | 35 |
| ilfd | 42 |
| divider (input inverter and three 2/3 cells) | 80 |
| pump | 72 |
| pfd | 28 |
| bias | 60 |
| count_div2 | 11 |
| outbuf | 6 |
| loop_filter | 6 |
| core | 340 |

The divider benches' mismatch deck held 823 instances when each device of a group was its own
instance, and holds about 130 now.

## Sign-off run

CPU minutes of each sign-off bench at each corner against the architecture's table, from the
benches' own printed CPU in the sign-off run of .ci/run on a clean clone of commit 66e5886 on 8
cores (blocks_cpu_s with model_cpu_s, divider_cpu_s, bench_cpu_s and logic_cpu_s). The sign-off ran
every bench of the three corners at once, with other simulations on the machine, at a load of 8 to
13.

| Bench | Budget | tt | ss | ff |
|---|---|---|---|---|
| blocks, with the model | 6 | 6.1 | 4.7 | 9.6 |
| loop | 25 | 16.0 | 15.3 | 16.7 |
| divider_low | 8 | 2.0 | 1.7 | 2.7 |
| divider_high | 8 | 2.2 | 2.0 | 2.6 |
| logic (no corners) | 3 | 0.9 | | |

The blocks bench misses its 6 minutes at tt and ff (signoff/pending blocks_cpu). Of it the pump's
sixteen mismatch seeds took 112, 40 and 275 CPU-seconds at tt, ss and ff, and the ILFD's two locking
runs 61, 58 and 101 (doc/model.md gives every part). The loop deck took 746, 705 and 779 s of the
loop bench.

The whole .ci/run took 45.5 minutes of wall time and 131.0 CPU-minutes of user time, with the
specification's rows in 1650 s and the faults in 1020 s, on 8 cores shared with other simulations.
That is within the architecture's 220 CPU-minutes, and about 66 minutes of CPU a core on a 2-core
machine, within CI's 120 minutes. The run ended in SIGNOFF FAIL only because the fault ilfd_full_fin
was caught while its row still stood in signoff/pending (doc/failures/fault-ilfd-full-fin-edges.md).

### Sign-off run of commit 5a6bb8e

The same circuits in the sign-off run of `bash .ci/run` on a clean clone of commit 5a6bb8e on 8
cores, with an empty HOME, gave the blocks bench 6.5, 4.9 and 10.4 CPU-minutes, the loop bench 16.6,
16.0 and 17.4, divider_low 2.2, 1.9 and 2.8, divider_high 2.4, 2.2 and 2.6, and the logic bench 0.9.
The loop bench grew from 12.3 to 13.3 minutes a corner in earlier runs to 16.0 to 17.4, because the
pump and the bias block now hold 72 and 60 transistors against 30 and 39.

The whole .ci/run took 35.0 minutes of wall time and 128.2 CPU-minutes of user time, with the
specification's rows in 1191 s and the faults in 845 s, on 8 cores. On a 2-core machine that is
about 64 minutes of CPU a core, within the architecture's 220 CPU-minutes and CI's 120 minutes.
The faults reran the logic bench once and the blocks bench at each corner for pump_trim_bit and
ilfd_full_fin, and the blocks benches of ilfd_full_fin stopped before their model
(doc/failures/fault-ilfd-full-fin-edges.md).

## Sign-off run of commit d6332f7

The sign-off run of `bash .ci/run` on a clean clone of commit d6332f7 on 8 cores, with an empty HOME,
holds the fractional logic, the model's fractional runs, the loop bench of 540 ns and the two short
benches that carry the faults pump_trim_bit and ilfd_full_fin (doc/short_benches.md). The whole .ci/run took 85.3 minutes of wall time and 246.0 CPU-minutes of user time on 8 cores with an empty HOME, the rows in 2641 s and the six faults in 2298 s, and ended in SIGNOFF OPEN with exit 0. That is over the architecture's 220 CPU-minutes, and at about 123 CPU-minutes a core it would not finish inside CI's 120 minutes on a 2-core machine (signoff/pending ci_cpu). The
benches' own printed CPU in seconds is below. blocks is blocks_cpu_s with model_cpu_s,
frac_model_cpu_s, noise_cpu_s and frac_noise_cpu_s, and logic is logic_cpu_s with bringup_cpu_s.

| Bench | Budget (s) | tt | ss | ff |
|---|---|---|---|---|
| blocks, whole | 480 | 718 | 568 | 890 |
| blocks, fractional runs (frac_model_cpu_s) | | 113 | 99 | 93 |
| loop, bench_cpu_s | 1500 | 1612 | 1482 | 1811 |
| divider_low | 480 | 157 | 118 | 209 |
| divider_high | 480 | 157 | 148 | 202 |
| pump_table | | 25 | 18 | 28 |
| ilfd_tracking | | 91 | 92 | 109 |
| logic, with the bring-up run (no corners) | 180 and 180 | 96 and 46 | | |
| flow, flow_cpu_s (no corners, one thread) | 600 | 2314 | | |

The blocks bench at every corner, the loop bench at tt and ff and the flow are over their budgets
(signoff/pending blocks_cpu, loop_cpu and flow). The main job, `make run`, took 563.7 CPU-seconds of
user time and 9 minutes 7 seconds of wall time on a clean clone of commit b5d7925 with an empty HOME,
with the blocks and pump_table benches at tt, and exited 0.

## Sign-off run of commit 242ec0b

The sign-off run of `bash .ci/run` on a clean clone of commit 242ec0b on 8 cores, with an empty HOME,
took 50.6 minutes of wall time and 198.2 CPU-minutes of user time, the rows in 1364 s and the faults in 1566 s, and ended in SIGNOFF PASS. It
holds the filtered bias lines, the detector that drives its steering switches in order, the filter
charge deck, the bring-up run and the flow with its layout fault. The benches' own printed CPU in
seconds is below. blocks is blocks_cpu_s with model_cpu_s and noise_cpu_s, and logic is logic_cpu_s
with bringup_cpu_s.

| Bench | Budget (s) | tt | ss | ff |
|---|---|---|---|---|
| blocks, whole | 480 | 507 | 427 | 738 |
| blocks, filter charge runs | | 33 | 34 | 34 |
| loop, bench_cpu_s | 1500 | 1149 | 1108 | 1214 |
| divider_low | 480 | 136 | 116 | 170 |
| divider_high | 480 | 142 | 130 | 176 |
| logic, with the bring-up run (no corners) | 180 and 180 | 56 and 42 | | |
| flow, flow_cpu_s (no corners, one thread) | 600 | 1106 | | |

The blocks bench at tt and ff and the flow are over their budgets (signoff/pending blocks_cpu and
flow). An earlier sign-off run of commit 16bc3de stopped at ff on the filter charge deck
(doc/failures/pump-charge-timestep-ff.md), and its benches at tt and ss took CPU within 10% of these.

## Short benches

The pump_table and ilfd_tracking benches (doc/short_benches.md) took 20, 16 and 29 and 90, 102 and 117 CPU-seconds at tt, ss and ff, the user time of `signoff sim` on the working tree of commit 557c5ed with two runs at a time at a load average of 2.5 to 6.1. On the copies patched with their faults they took 33, 22 and 23 and 128, 106 and 133. That is 13.6 CPU-minutes of sign-off for the two rows and the two faults, where the faults' reruns of the blocks bench took about 56 in the sign-off run of commit 242ec0b, an estimate from the clean blocks bench's CPU in that run.

## Sign-off run of commit 38f4df0

The sign-off run of `bash .ci/run` on a clean clone of commit 38f4df0, with the noise budget in the blocks bench and four faults, took 38.2 minutes of wall time and 129.7 CPU-minutes of user time on 8 cores, the rows in 1310 s and the faults in 916 s, while `make wireload` ran beside it on three more cores. The benches' own printed CPU in seconds is below. blocks_cpu_s is the blocks bench's ngspice work before its model, and the whole blocks bench with the model and the noise budget took 377, 319 and 523 CPU-seconds in `signoff sim` runs of the same code (doc/noise.md).

| Bench | tt | ss | ff |
|---|---|---|---|
| blocks, blocks_cpu_s | 303 | 252 | 462 |
| blocks, pump seeds | 82 | 33 | 171 |
| loop, bench_cpu_s | 951 | 909 | 993 |
| divider_low | 117 | 99 | 151 |
| divider_high | 125 | 115 | 146 |
| logic (no corners) | 52 | | |

`make wireload JOBS=3` on the same commit took 81 and 84 CPU-minutes of signoff sim at 0.15 and 0.30 fF, 164 CPU-minutes of user time in all over 64 minutes of wall time (doc/wireload.md).

## Blocks bench by step

CPU seconds of each step that the blocks bench prints, from `signoff sim signoff/hebilock.toml blocks --corner CORNER` (schematic and model, with the noise budget), one run at a time while other simulations shared the 8 cores. The first two columns are commit bb00efe, the last three this revision, whose pump seed deck sweeps whole codes at ff (doc/failures/blocks-bench-cpu.md). The whole bench is the user time of the command.

| Step | ff, bb00efe | tt, bb00efe | ff | tt | ss |
|---|---|---|---|---|---|
| oscillator table | 86.8 | 79.6 | 95.5 | 90.1 | 79.7 |
| ILFD tracking | 87.0 | 61.8 | 69.6 | 69.4 | 67.8 |
| bias settling | 23.3 | 16.3 | 18.8 | 17.4 | 17.0 |
| pump codes | 20.4 | 11.9 | 17.5 | 11.8 | 7.6 |
| detector reset pulse | 4.4 | 4.6 | 5.3 | 4.1 | 3.8 |
| pump seeds, 16 runs | 203.5 | 92.9 | 145.2 | 93.3 | 37.2 |
| ILFD locking edges, 2 runs | 104.6 | 64.3 | 115.0 | 66.5 | 57.0 |
| blocks_cpu_s | 530.0 | 331.5 | 466.9 | 352.5 | 270.2 |
| model | 12.9 | 14.3 | 13.7 | 14.2 | 13.5 |
| noise budget | 62.2 | 69.5 | 73.0 | 60.4 | 61.0 |
| whole bench | 610 | 419 | 559 | 431 | 349 |
| load average at start and end | 0.4, 4.0 | 6.3, 4.3 | 2.7, 3.1 | 3.1, 6.0 | 6.0, 2.3 |

A working copy of this revision whose deck swept whole codes at every corner took 536, 504 and 469 s at ff, tt and ss, with 135, 132 and 105 s of pump seeds, at a load of 5 to 7, so the deck keeps twentieths at tt and ss. Every printed figure of the bench and its parameter file are the same in the runs before and after at ff and tt. The ff bench stays above the architecture's 8 minutes in these runs, while tt and ss are within it (signoff/pending blocks_cpu).

## Make targets outside CI

| Target | Run | CPU |
|---|---|---|
| make run | the blocks bench at tt with its noise budget, the filter charge runs, the model and its fractional runs, and the pump_table bench, and its table, user time of the whole command on a clean clone of commit b5d7925 with an empty HOME, exit 0 | 9.4 minutes |
| make equivalence | tt and ff, sixteen seeds, both copies (doc/equivalence.md) | 179.3 minutes in 61.9 of wall time, 3 runs at a time |
| make divider-seeds | nominal and sixteen seeds, both ends, three corners, 102 tracking and 102 lock runs (doc/divider_lock.md) | 16 to 20 s a tracking run and 161 to 213 s a lock run, 4 runs at a time at a load of 7 to 8 |
| make power-blocks | the core at 6.0 GHz with a supply for each block, tt, ss and ff (doc/datasheet.md) | 280, 275 and 293 s of ngspice a corner on commit 4145541, the three corners at once at a load of about 10 |
| make crossings | every block's shortest deck at five crossings, in three sweeps of this revision (doc/crossings.md) | 1,365 s for the oscillator, ILFD, bias, pump and detector decks and 1,123 s for count_div2, the divider and outbuf, one run at a time at a load of 8 to 13, and 2,205 s for the oscillator, ILFD, bias, pump and count_div2 decks with its tap-clocked runs on commit 4145541, two runs at a time at a load of about 8 to 12 |

The sections below record the CPU of earlier revisions, whose divider decks carried every device
of a group as its own instance and whose loop ran 600 ns.

## Earlier revisions

In the sign-off run of commit 3dabfa1, on the pump of single-instance mirrors and the bias block
before its amplifiers were stacked, the blocks bench took 3.0, 2.9 and 3.1 CPU-minutes, the loop
bench 12.9, 12.3 and 13.3, the divider benches 1.8 to 2.7 and the logic bench 1.1, and the whole
.ci/run 22.1 minutes of wall time and 79.2 CPU-minutes.

### Sign-off run of commit 95b92df

The sign-off run of `bash .ci/run` on a clean clone of commit 95b92df on 8 cores, with a divider deck
of 823 instances and a 600 ns loop, took 5,315 s of wall time and about 438 CPU-minutes. The benches'
own printed CPU in minutes:

| Bench | tt | ss | ff |
|---|---|---|---|
| blocks, with the model | 7.4 | 7.5 | 8.1 |
| loop | 45.6 | 43.3 | 42.9 |
| divider_low | 37.8 | 29.2 | 45.4 |
| divider_high | 39.5 | 34.7 | 41.4 |
| logic (no corners) | 2.8 | | |

### Divider benches

The divider benches took 52 to 55 CPU-minutes a corner with the earlier schedule (5 settling and 25
judged divider cycles a band, 50 steps in the mean period), and divider_low stopped at ss. With 2
settling and 21 judged cycles and 20 steps in band 0's period they took 36 to 40 (table above). The
decks now leave the step to ngspice's truncation error control (trap, trtol 0.7, abstol 1e-10, at
most 20 ps), which gives every band about the same count of steps in its own period. The lock run
is about 95% of a bench. The runs below come from `signoff sim signoff/hebilock.toml BENCH --corner
CORNER`, with other runs on the 8 cores at a load average of 6 to 7.7.

| Bench | Corner | Time points of the lock run | CPU-minutes |
|---|---|---|---|
| divider_low | tt | 36,451 | 31.6 |
| divider_high | ss | 33,613 | 27.5 |
| divider_low | ss | 31,671 | 23.1 |
| divider_low | ff | 43,272 | 35.7 |
| divider_high | tt | 37,732 | 33.0 |

divider_high at ff has not been run with the present control. A time
point cost about 51 ms of CPU in these runs and 23 ms in a 10 ns probe of the same deck on a nearly
idle machine, at 4.1 Newton iterations a point in both (doc/failures/divider-bench-cpu.md), so the
figures depend on the machine's load by about a factor of two. The benches carry minutes = 80,
twice the longest run with either step, so that a loaded machine still finishes them.

### Divider seed sweep

The tracking part of the divider seed sweep (doc/divider_lock.md) makes the nominal circuit's period run and one transient of about 14 ns at 50 steps in band 0's period a run. The table gives the CPU of a run from the results file, the ngspice child CPU of `python3 scripts/divider.py seeds --parts tracking` with one run at a time under nice 10, while other runs loaded the machine to 6 to 9 on its 8 cores.

| Corner | Nominal circuit, low and high (s) | Seeded runs | Seeded, mean (s) | Seeded, least to largest (s) |
|---|---|---|---|---|
| tt | 16, 21 | 32 | 142 | 114 to 175 |
| ss | 20, 20 | 9 | 149 | 114 to 181 |
| ff | 24, 27 | 7 | 141 | 115 to 164 |

The 55 runs, with the failed one, took 118 CPU-minutes. The whole tracking part, 96 seeded runs, therefore needs about 3.8 CPU-hours, against about 62 for the 93 seeded lock runs that remain.

### First closed loop

The figures are CPU times of schematic decks. The loop figures come from the loop bench of the sign-off run that `bash .ci/run` made on 8 cores,
with the blocks and loop benches of all three corners and a second sign-off run on the machine at
the same time for its first 40 minutes, so they are upper figures for an unloaded core.

| Run | tt | ss | ff |
|---|---|---|---|
| loop deck, CPU per 100 ns simulated (s) | 306 | 289 | 352 |
| loop deck, 1 µs (min) | 51 | 48 | 59 |
| loop bench, the blocks it needs before the deck (s) | 105 | 96 | 116 |
| blocks bench with 96 single oscillator runs, whole (s) | 1464 | 1432 | 1436 |
| whole .ci/run (min) | 63 | | |

On an unloaded core the same tt deck took 235 s per 100 ns in an earlier 500 ns run with an ideal
stand-in for the bias block.

The sign-off runs the blocks and loop benches at the three corners at once, six single-threaded
ngspice processes on 8 cores, so a whole run takes about as long as the slowest loop bench. The loop
deck projects above 30 minutes a corner, so the loop bench carries minutes = 90 in
signoff/hebilock.toml. The specification's two-run form (a behavioural settling run and ten reference
cycles on transistors) would take its place only with rows that the locked limits do not hold yet.

### Blocks bench

The blocks bench measures the oscillator table in 13 transients. Each one holds one control level
and steps the band code through a group of eight bands (two in the first group at 0.70·VDD), from
PWL register drivers behind 1 kΩ with 20 ps edges (benches/vco_bands.sp). A band dwells four of its
longest expected periods, and its frequency is taken from the rising edges of tap0 after the first
of them, over an even number of periods because the injected divider loads every second cycle.
The levels run from 0.70·VDD down, so that each band's period at the level above sets the maximum
time step (50 steps a cycle) and, with 20% added, the dwell at the level below. Along the top level
the periods are extrapolated from the bands already measured, with 15% added, and only its first
two bands run on the design's bounds (100 ps shortest, 200 ps plus 13 ps a band longest). A band
that runs faster than its time step was set for, or that leaves fewer than three edges in its
window, fails the bench.

The nine ILFD tracking runs take their length (17.25 oscillator periods) and time step from the same
table. The 16 pump codes are 16 operating points in one ngspice run (benches/pump_codes.sp), which
also reads the forcing taps. The bias settling run, 300 ns at a largest step of 100 ps, writes vbn for the fit of the model's bias
record, and a 6 ns deck (benches/pfd_pulse.sp) gives the detector's reset pulse.

CPU seconds of each step of this revision, from the sign-off command `signoff sim
signoff/hebilock.toml blocks --corner X` on the schematic, run one corner after the other while
other runs shared the machine at a load average of 7 to 9. The ss and ff runs were made before the
pump deck took noopiter.

| Step | tt | ss | ff |
|---|---|---|---|
| oscillator table, 13 transients | 112 | 143 | 142 |
| ILFD tracking, 9 transients | 80 | 114 | 139 |
| bias settling | 3 | 4 | 3 |
| pump codes | 6 | 7 | 21 |
| detector reset pulse | 4 | 4 | 7 |
| ngspice runs together | 204 | 272 | 311 |
| model | 26 | 27 | 39 |
| whole bench, user time | 237 | 305 | 357 |

The same oscillator table took 94 s at tt at a load average of 5 to 6 in the run before the cuts,
and 158 s in an earlier tt run of this revision at a load average of 7 to 9, so the kind of work
that shares the machine moves every figure by more than the cuts do. The bias settling
run and the tracking runs were shortened without moving their figures, and the oscillator table was
left as it is, because the model's bandwidth rows at ss rest on its exact points
(doc/failures/blocks-bench-cpu.md). At this load the bench stays within 6 CPU-minutes at every corner, by 3 s at ff. The whole
sign-off loads the machine more, and took the revision before to 498 to 520 s a corner, so there the
bench is estimated at 420 to 440 s (doc/failures/blocks-bench-cpu.md).

The old per-band runs and the new sweep were compared at tt on the same netlists, the circuits as
they were before the multi-phase injection. Every band and level of the sweep was within −0.28% to
+0.09% of the 96 single runs (mean −0.19%, largest at band 7 and 0.30·VDD). range_low, range_high
and band_overlap moved from 2.669 GHz, 8.145 GHz and 72.56% to 2.662 GHz, 8.131 GHz and 72.32%. The
sweep reads lower because the ring keeps slowing for tens of nanoseconds after start-up (by 0.45%
over a 20 ns run at band 0, 0.50·VDD), which the single runs of 2.5 to 5.6 ns did not reach. The pump
currents of the one-run deck matched the 16 single runs within 0.001%. In that comparison the old
bench took 1605 CPU-seconds, and the sweep 126 s for the same table.

### Loop bench after the step at 150 ns

The loop bench now runs 600 ns at a 3.3 ps largest step with corners on the reference edges
(doc/loop.md). Its CPU time, from runs of the bench's own code through scripts/loop_long.py with a
load average near 10 on the 8 cores, is below in seconds.

| Part | tt | ss | ff |
|---|---|---|---|
| band, gain and pump runs | 180 | 158 | 173 |
| open-loop runs, 32 ns and 5 ns | 146 | 118 | 151 |
| loop transient | 2425 | 1978 | 2020 |
| whole bench | 2751 | 2254 | 2344 |

The transient ran 600 ns at tt and ss and was shortened to 400 ns at ff. A check at tt with a 2 ps
largest step, run to 250 ns, took 1298 s for its transient (519 s per 100 ns) and 1650 s in all.

### Loop bench at the default charge tolerance

The loop deck now runs at ngspice's default chgtol, the oscillator runs of the band search stop at
their ninth rising edge, and the model takes its band curve and pump currents from the preset runs
(doc/failures/loop-bench-cpu.md). The table gives CPU seconds at tt for the same bench before and
after, from `python3 scripts/loop_long.py tt --after 450e-9` on the revision before and from
`signoff sim signoff/hebilock.toml loop --corner tt`. The two runs overlapped on the 8 cores at a
load average of 8 to 11.

| Part | Before | After |
|---|---|---|
| band, gain and pump runs | 180 | 100 |
| open-loop runs, 32 ns and 5 ns | 132 | 127 |
| loop transient | 2666 | 2288 |
| model parameters and step model | 71 | 7 |
| whole bench | 3049 | 2522 |

At ss the sign-off run of the present bench took 2687 s (111 s of band, gain and pump runs, 141 s of
open-loop runs and 2427 s of transient), against 2254 s for the deck before it in an earlier run at a
similar load. The two ss runs were not made side by side and their iterations were not counted, so
how much of that difference is load has not been measured. At ff the whole 600 ns bench took 2977 s
(105 s, 154 s and 2709 s), and no 600 ns run of the deck before it was made.

A 28 ns run of the tt deck with `.option acct` (doc/failures/loop-bench-cpu.md) took 41,946 Newton
iterations before and 35,198 after. The device load is about 90% of the transient, at 2.5 to 2.8 ms
of CPU an iteration for the 271 instances of the core.

### Loop bench with the logic's code beside its own

The bench now also runs the chosen band on the two forcing taps to give the logic's code, and writes
the step model's band record from its local gain runs. The table gives CPU seconds of the sign-off
command `signoff sim signoff/hebilock.toml loop --corner CORNER` of this revision, run one after the
other on the 8 cores at the load average shown. The tt run and the first ff run ran the logic's code
(4 at both), the second ff run the bench's own code 3 (doc/loop.md).

| Part | tt, code 4 | ff, code 4 | ff, code 3 |
|---|---|---|---|
| band, gain, tap and pump runs | 111 | 86 | 91 |
| open-loop runs, 32 ns and 5 ns | 93 | 144 | 119 |
| loop transient | 1968 | 1957 | 1995 |
| model parameters and step model | 6 | 6 | 7 |
| whole bench | 2177 | 2193 | 2212 |
| load average at start and end | 5.5, 8.0 | 6.4, 5.2 | 4.8, 4.1 |

The tt deck is the deck of the revision before, whose transient took 2288 s in its own sign-off run,
so the difference is load. The same 28 ns deck cost 1.57 to 2.72 ms of CPU a Newton iteration in the
runs of doc/failures/loop-bench-cpu.md, and the tt transient above about 2.61 ms.

### Loop bench of 372 ns

The loop bench now runs 372 ns, ten reference cycles before the step and the step's settling and
the 100 ns figure window after it (doc/loop.md). The table gives CPU seconds of signoff sim loop at
tt on the working tree, schematic, at a load average of 6.4 to 8.1 on the 8 cores.

| Part | tt |
|---|---|
| band, gain, tap and pump runs | 80 |
| open-loop runs, 32 ns and 5 ns | 94 |
| loop transient | 991 |
| model parameters and step model | 3 |
| whole bench | 1169 |
| command user time | 1174 |

The bench has not run at ss and ff or in CI. With its transient scaled from 600 to 372 ns, the tt
bench of the sign-off run of commit 95b92df (45.6 minutes) would take about 29.6 minutes.
