# CPU time

ngspice runs on one thread, and each BSIM-CMG instance costs about 6.6 µs of CPU for each Newton
iteration (a 62-instance inverter ring, 30,113 iterations in 12.3 s of load time). The transient of a
6 GHz loop takes about 3.3 iterations at every 2 ps time point, so the cost grows with the instance
count and the simulated time alone.

## Instances

Decks run with mismatch = 0 take each repeated group as one device of the summed fins, and the
mismatch decks (divider benches, seed sweeps) carry every instance. The loop and divider bench times
below were measured before the ILFD gained its six inverter load devices, with 271 instances in the core
and 183 in the ILFD's mismatch deck.

| Block | Instances, mismatch = 0 | Instances, mismatch = 1 |
|---|---|---|
| vco | 35 | 179 |
| ilfd | 42 | 189 |
| divider (input inverter and three 2/3 cells) | 80 | 80 |
| pump | 30 | 30 |
| pfd | 28 | 28 |
| bias | 39 | 449 |
| count_div2 | 11 | 11 |
| outbuf | 6 | 6 |
| loop_filter | 6 | 6 |
| core | 277 | |

## Benches of this revision

CPU minutes of each sign-off bench at each corner against the architecture's table. The blocks figures
come from `signoff sim signoff/hebilock.toml BENCH` of this revision, the divider figures from the
sign-off runs and the benches' own runs listed in doc/divider_lock.md with the present schedule, the loop
figures at tt and ss from `signoff sim signoff/hebilock.toml loop --corner CORNER` and at ff from
`python3 scripts/loop_long.py ff --after 450e-9` (the loop bench's own code), all at the default
charge tolerance, and the logic figure from `signoff sim signoff/hebilock.toml logic`. Every run
shared the 8 cores with six to ten other single-threaded runs, so the figures are upper figures for
an unloaded core.

| Bench | Budget | tt | ss | ff |
|---|---|---|---|---|
| blocks, with the model | 6 | 7.3 | 7.1 | 7.8 |
| loop | 25 | 42.0 | 44.8 | 49.6 |
| divider_low | 10 | 38.3 | 39.9 | 35.6 |
| divider_high | 10 | 39.6 | 38.7 | 37.4 |
| logic (no corners) | 3 | 3.1 | | |

With the divider's scaled inverter and smaller banks, the blocks bench was run again with `signoff sim
signoff/hebilock.toml blocks --corner X`, one corner at a time, at a load average of 5.3 to 6.5 on the
8 cores. The table gives the user CPU of the whole command in minutes, with the bench's own printed
ngspice and model seconds.

| Run | tt | ss | ff |
|---|---|---|---|
| whole command (min) | 6.4 | 7.1 | 6.3 |
| blocks_cpu_s | 349 | 374 | 345 |
| model_cpu_s | 27 | 42 | 26 |

The faults rerun their rows after the benches, with the cores shared among them:
band_search_farther the logic bench once, and pump_trim_bit and ilfd_full_fin the blocks bench at
the three corners each. Under ilfd_full_fin the blocks bench took 8.4, 8.2 and 9.3 CPU-minutes at
tt, ss and ff (user time of `signoff sim signoff/hebilock.toml blocks` on a patched copy, with other
runs on the machine), against 7.5 at tt on the clean copy in the same session. Its ngspice runs cost
about what they cost on the clean circuit, and its model runs take 80 to 97 s a corner instead of
34 to 41 s, because every ratio runs on to the testbench's 10 µs limit and 1 µs of hold. The fault
therefore adds about 26 CPU-minutes. With the unit tests (about 3 minutes, Verilator builds
included) CI adds up to about 440 CPU-minutes against the architecture's 170, with the divider
benches run to their end, so it does not fit a 2-core machine within 120 minutes. On 8 cores the
sign-off runs eight benches at a time in the order of the locked rows, so the third loop bench
starts only when the first divider bench ends, about 40 minutes in, and the faults start when it
ends, so the whole run takes about 90 to 100 minutes by that schedule, an estimate from the bench
times above.

The sign-off of `bash .ci/run` on a clean clone of this revision, on 8 cores, gave the CPU times
below (the benches' own printed CPU, in minutes). The whole .ci/run took 5,891 s of wall time, of
which the specification's rows took 4,743 s and the three faults 1,006 s. Three seeded divider runs
of the sweep shared the machine for its last 48 minutes at a lower priority, so the wall time is an
upper figure. The landed revision before this one, with the divider benches stopped at a 20-minute
limit and two faults, took 4,369 s.

| Bench | tt | ss | ff |
|---|---|---|---|
| blocks, with the model | 8.5 | 8.3 | 8.7 |
| loop | 42.4 | 40.0 | 42.2 |
| divider_low | 37.4 | 38.8 | 35.2 |
| divider_high | 37.3 | 38.0 | 34.3 |
| logic (no corners) | 3.0 | | |

## Divider benches

The divider benches took 52 to 55 CPU-minutes a corner with the earlier schedule (5 settling and 25
judged divider cycles a band, 50 steps in the mean period) in the sign-off run of this revision, and
divider_low stopped at ss. With 2 settling and 21 judged cycles and 20 steps in band 0's period
they take 36 to 40 (table above), and every corner runs to its end. The lock run is about 95% of a
bench. A time point of the lock run cost about 41 ms of CPU at tt against 31 ms in the earlier
sign-off run. The longer step takes more Newton iterations a point (4.2 at 4.88 ps and 5.2 at
9.76 ps in the profile), and the rest of the difference is the shared machine's load, which was not
the same in the two runs. The benches carry minutes = 80,
twice the longest run, so that a loaded machine still finishes them. doc/failures/divider-bench-cpu.md
gives the profile of the deck.

## First closed loop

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

## Blocks bench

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

The nine ILFD tracking runs take their length (20.7 oscillator periods) and time step from the same
table. The 16 pump codes are 16 operating points in one ngspice run (benches/pump_codes.sp), which
also reads the forcing taps. The bias settling run writes vbn for the fit of the model's bias
record, and a 6 ns deck (benches/pfd_pulse.sp) gives the detector's reset pulse.

CPU seconds of each step, from the sign-off command `signoff sim signoff/hebilock.toml blocks
--corner X` on the schematic with the multi-phase injected ILFD, the averaged starving parts and the
repeated-pair bias block, while other runs shared the machine:

| Step | tt | ss | ff |
|---|---|---|---|
| oscillator table, 13 transients | 161 | 166 | 131 |
| ILFD tracking, 9 transients | 52 | 55 | 59 |
| bias settling | 46 | 41 | 35 |
| pump codes | 13 | 11 | 16 |
| detector reset pulse | 5 | 7 | 4 |
| whole bench | 277 | 280 | 244 |

That leaves at least 1.3 CPU-minutes a corner of the 6 that the architecture gives the blocks bench
with the model.

The old per-band runs and the new sweep were compared at tt on the same netlists, the circuits as
they were before the multi-phase injection. Every band and level of the sweep was within −0.28% to
+0.09% of the 96 single runs (mean −0.19%, largest at band 7 and 0.30·VDD). range_low, range_high
and band_overlap moved from 2.669 GHz, 8.145 GHz and 72.56% to 2.662 GHz, 8.131 GHz and 72.32%. The
sweep reads lower because the ring keeps slowing for tens of nanoseconds after start-up (by 0.45%
over a 20 ns run at band 0, 0.50·VDD), which the single runs of 2.5 to 5.6 ns did not reach. The pump
currents of the one-run deck matched the 16 single runs within 0.001%. In that comparison the old
bench took 1605 CPU-seconds, and the sweep 126 s for the same table.

## Loop bench after the step at 150 ns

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

## Loop bench at the default charge tolerance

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
