# Divider benches over their CPU budget

The divider benches have a budget of 10 CPU-minutes a bench and corner, and do not meet it.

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

## Changes

| Change | Share of the lock run's time points |
|---|---|
| judged window from the beat of the specified ±11% range, 21 divider cycles, not of an 8% range, 25 | 0.87 |
| 2 settling cycles, not 5, and a 2% schedule margin, not 5% | 0.86 |
| step of 20 in band 0's period, not 50 in the mean period (28 to 31 in band 0's) | about 0.72 |

The period run now lasts 5.5 ns at 5 ps, not 7 ns at 4 ps. Together the lock run of divider_low at tt went from 101,303 time points to 54,386, and of divider_high at ss from 114,069 to 60,134. The bench's CPU fell by less, from 53.9 to 38.3 CPU-minutes at tt and from 53.8 to 38.7 at ss (doc/cpu_time.md), because each point takes more Newton iterations at the longer step and the machine's load was not the same in the two runs. The window's length is proven in tests/test_divider.py and doc/divider_lock.md, the settling by the drift of the earlier sign-off runs one and two cycles after each band change, and the step on the known case (doc/failures/divider-coarse-step.md).

The bias block was not split into a ring part and a pump part. The pump loop shares the amplifiers' bias and foot with the ring loops, so a lock deck without it would not hold the ring bias of the circuit, and its share is 12%.

## Open

The benches still need several times their budget (doc/cpu_time.md). Within one transient the step is set by the fastest band, so the slow bands take up to 2.6 times the steps a cycle that band 0 does. The deck's cost is in its instances, and 55% of them are in the bias block. Four transients of eight bands, each with its own step, would cut the lock run's points by about 37% at tt, but the architecture asks for one transient through the 32 bands. No ngspice option was tried, because the matrix factor and solve that the solver options touch take 5% of the run.
