# CPU time

ngspice runs on one thread, and each BSIM-CMG instance costs about 6.6 µs of CPU for each Newton
iteration (a 62-instance inverter ring, 30,113 iterations in 12.3 s of load time). The transient of a
6 GHz loop takes about 3.3 iterations at every 2 ps time point, so the cost grows with the instance
count and the simulated time alone.

## Instances

| Block | Instances |
|---|---|
| vco | 36 |
| ilfd | 36 |
| divider (input inverter and three 2/3 cells) | 80 |
| pump | 30 |
| pfd | 28 |
| bias | 21 |
| count_div2 | 11 |
| outbuf | 6 |
| loop_filter | 6 |
| core | 254 |

## Measured

The figures are CPU times of schematic decks. The loop figures come from the loop bench of the sign-off run that `bash .ci/run` made on 8 cores,
with the blocks and loop benches of all three corners and a second sign-off run on the machine at
the same time for its first 40 minutes, so they are upper figures for an unloaded core.

| Run | tt | ss | ff |
|---|---|---|---|
| loop deck, CPU per 100 ns simulated (s) | 306 | 289 | 352 |
| loop deck, 1 µs (min) | 51 | 48 | 59 |
| loop bench, the blocks it needs before the deck (s) | 105 | 96 | 116 |
| blocks bench, whole (s) | 1464 | 1432 | 1436 |
| whole .ci/run (min) | 63 | | |

On an unloaded core the same tt deck took 235 s per 100 ns in an earlier 500 ns run with an ideal
stand-in for the bias block. The blocks bench is over its 5-minute budget, mostly in the 96 oscillator
runs of 2.5 ns to 5.6 ns each.

The sign-off runs the blocks and loop benches at the three corners at once, six single-threaded
ngspice processes on 8 cores, so a whole run takes about as long as the slowest loop bench. The loop
deck projects above 30 minutes a corner, so the loop bench carries minutes = 90 in
signoff/hebilock.toml. The specification's two-run form (a behavioural settling run and ten reference
cycles on transistors) would take its place only with rows that the locked limits do not hold yet.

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
