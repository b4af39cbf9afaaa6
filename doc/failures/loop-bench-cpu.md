# Loop bench over its CPU budget

The loop bench took 46 CPU-minutes at tt and 35 at ss against the architecture's 25, and its transient was about 88% of that. The transient's length (150 ns to the step and 450 ns after it) and its largest step (3.3 ps, 50 steps a cycle at 6 GHz) are fixed by the procedure, so at least 181,818 time points must be solved.

The bench's own deck was run at tt for 28 ns with `.option acct`, preset by the bench's code and with the step at 20 ns (build folder of `python3 scripts/loop_long.py tt --step 20e-9 --after 8e-9`, then the deck alone with ngspice). Every run below shared the 8 cores with other work at a load average of 8 to 11.

| Deck variant | Accepted points | Rejected points | Newton iterations | CPU (s) |
|---|---|---|---|---|
| as committed, chgtol 1e-16, reference corners | 10,082 | 1,430 | 41,946 | 116.4 |
| chgtol 1e-16, no reference corners | 9,327 | 1,486 | 40,114 | 99.5 |
| default chgtol, reference corners | 9,377 | 0 | 35,198 | 98.6 |
| default chgtol, no reference corners | 8,567 | 0 | 33,019 | 94.0 |

A 28 ns run needs 8,485 points at 3.3 ps. The device load took about 90% of the analysis time and the KLU factor and solve about 6%, so the cost is the count of device evaluations, 271 BSIM-CMG instances in every Newton iteration at 2.5 to 2.8 ms of CPU an iteration. With chgtol at 1e-16 the truncation error test rejected 12% of the steps. That tolerance had been set with abstol against a 'timestep too small' stop that the 1 kOhm control drivers then removed (doc/failures/loop-timestep.md). At the default chgtol no step was rejected and the iterations fell by 16%, so the loop deck now runs at the default. The reference corners cost 6% of the iterations and stay, because they remove the plateaus of doc/failures/loop-plateaus.md.

The Newton tolerances were tried on a 5 ns open-loop run of the same deck at the default chgtol (6,226 iterations, 1,666 points). vntol 1e-5 and 1e-4 saved 2.5% and 5% of the iterations, reltol 2e-3 saved 3.4% and abstol 1e-8 saved nothing, and each moved the output edges by 0.1 to 0.3 ps in 5 ns. None was kept. The iterations stay near 3.75 a point whatever the tolerance, which suggests that the BSIM-CMG devices through OSDI get no predicted operating point at a new time point. Every repeated group of the core is already one instance at mismatch = 0, and no two instances of the core share all four terminals.

The runs before the transient were cut as well. The oscillator runs of the band search and the gain now stop at the ninth rising edge (ngspice's autostop) with the same frequency to the last digit, which took the band, gain and pump runs from 180 s to 100 s at tt. The model's band curve and pump currents are taken from those runs instead of running them again after the transient, which saved about 60 s more.

The whole bench at tt went from 3,049 CPU-seconds (51 minutes, `python3 scripts/loop_long.py tt --after 450e-9` on the revision before) to 2,522 s (42 minutes, `signoff sim signoff/hebilock.toml loop --corner tt`), with the transient from 2,666 s to 2,288 s. Both runs overlapped on the same machine at a load average of 8 to 11, and every row kept its figure within its limit (doc/loop.md). At ss the sign-off run of the present bench took 2,687 s, more than the 2,254 s of the deck before it in an earlier run, and the two were not run side by side, so the change at ss is not measured.

At 3.75 iterations a point and 2.5 ms an iteration the transient alone needs about 1,700 CPU-seconds (28 minutes), before the band, gain, pump and open-loop runs. The bench therefore cannot fit 25 minutes through simulator options. It needs fewer device evaluations a time point, from fewer instances in the core or a simulator that predicts the device state, or a budget that follows this floor. This is still open.

## Second attempt: the transient's levers

The deck of the present bench at tt (band 6, code 4) was run for 28 ns with `.option acct`, from the build folder of `python3 scripts/loop_long.py tt --step 20e-9 --after 8e-9` and then alone with ngspice, one variant after another beside the sign-off loop run at tt. The CPU time of an iteration moved with the machine's load, so the load average at the start and end of each run is given.

| Deck variant | Points | Newton iterations | Iterations a point | CPU (s) | CPU an iteration (ms) | Load average |
|---|---|---|---|---|---|---|
| as the bench runs it (trap, 3.3 ps, reference corners, default chgtol) | 9,377 | 35,215 | 3.76 | 88.0 | 2.50 | 4.3 to 5.4 |
| the same, run again | 9,377 | 35,215 | 3.76 | 95.8 | 2.72 | 7.2 to 8.9 |
| Gear integration of order 2 | 9,377 | 35,588 | 3.80 | 93.9 | 2.64 | 5.4 to 7.0 |
| reltol 2e-3 and vntol 1e-4 | 9,377 | 32,573 | 3.47 | 69.7 | 2.14 | 6.4 to 7.4 |
| largest step 1.65 ps | 17,672 | 56,548 | 3.20 | 133.4 | 2.36 | 7.2 to 7.4 |

Inside the bench's own run (`loop_long.py` above) the same deck took 55.2 s, 1.57 ms an iteration, at a load average between 2.5 and 5, the lowest of these runs.

No step was rejected in any variant. The points are set by the 3.3 ps largest step (8,485 in 28 ns) and the reference corners, which add 10.5%. ngspice starts every Newton loop from the last point's solution and tests convergence from the second iteration on, so two iterations a point is the least it can take. The rest depends on how far the circuit moves in one step. Halving the step brought the count down to 3.20 a point but raised the iterations by 61% in all. Gear integration changed nothing. The looser tolerances saved 7.5% of the iterations and were not taken, because they moved the output edges by 0.1 to 0.3 ps in the earlier 5 ns test and no full run was made with them.

The expanded deck holds 271 BSIM-CMG instances at mismatch = 0 (`listing expand`): bias 39, pump 30, detector 28, divider 80, count_div2 11, oscillator 35, ILFD 36, outbuf 6 and filter 6. The bias block and the 30 band-bank devices hold their state through the run. ngspice's OSDI interface evaluates and loads every instance in every iteration and has no bypass (ngspice 45 source, the OSDI load routine), so a still device costs as much as a switching one. No lever within the procedure and the circuits brings the transient near 25 minutes at the loaded cost of an iteration. Not met.

## Third attempt: the runs before the transient, the model step and the load

The sign-off run of the present bench at tt (`signoff sim signoff/hebilock.toml loop --corner tt`, load average 5.5 to 8.0) took 2,177 CPU-seconds (36.3 minutes). The band, gain, tap and pump runs took 111 s, the open-loop runs 93 s, the transient 1,968 s and the model's parameters and step 6 s. Its transient is the same deck as in the sign-off run of the revision before, which took 2,288 s, so the 14% between them is the machine's load alone.

The eleven oscillator runs before the transient (five of the band search, two for the curve, two for the local gain and two on the forcing taps) took 4.5 to 9.3 s each and the pump run 9.2 s, when their decks were run again alone at a load average near 7. The open-loop runs cover 37 ns, set by the 30 ns that the bias filter needs to settle after the ring starts. All of this is 9.4% of the bench. Without any of it, the transient alone would still take 32.8 minutes at this load, so no cut before the transient can meet the budget. The model step is below 0.3%.

The whole transient needs about 201,000 points (600 ns at 3.3 ps and the 10.5% of the reference corners) and 754,600 Newton iterations at 3.76 a point, so the tt transient cost 2.61 ms an iteration. At the 1.57 ms of the quietest run above, the transient would take 1,185 s, and the bench about 22 minutes with the runs before it at that load (about 140 s). The bench therefore meets 25 minutes only where an iteration costs less than about 1.81 ms, which this machine gave only with few other runs on it. With the sign-off running eight benches on eight cores it costs 2.5 to 2.8 ms, and the budget is out of reach without fewer device evaluations a point. Not met, and the row stays pending with 36.3 minutes at tt as its best figure.

## Fourth attempt: the shorter run

The model starts from the transistor loop's measured state at the step, so the bench now runs ten
reference cycles past its preset before the step and ends after the step's settling and the 100 ns
figure window, 372 ns in all instead of 600 (doc/loop.md). The deck, its 3.3 ps largest step and its
reference corners are unchanged. The band, gain, tap and pump runs and both open-loop runs serve the
preset, which moves every figure, and they were kept.

| Part | CPU (s) |
|---|---|
| band, gain, tap and pump runs | 80 |
| open-loop runs, 32 ns and 5 ns | 94 |
| loop transient, 126,251 time points | 991 |
| model parameters and step model | 3 |
| whole bench | 1169 |
| command user time | 1174 |

These are the figures of signoff sim loop at tt on the working tree, schematic, at a load average
of 6.4 to 8.1 on the 8 cores, which met every row. The bench meets 25 minutes at tt at that load.
It has not run in CI. The transient of the 600 ns sign-off run of commit 95b92df cost about 420 s a
100 ns against 266 s here, and at that cost the 372 ns bench would take about 29.6 minutes, still
over 25 and within half a minute of 30. At tt the figure window of the 372 ns run holds the end of
the step's settling (doc/failures/loop-short-run-settling.md), so the run was lengthened to 440 ns,
which at 266 s a 100 ns of transient comes to about 22 minutes. In CI the divider benches now end
within minutes, so the loop benches run most of their transient beside each other alone, at a lower
load than the 600 ns sign-off run had. The sign-off figures are in doc/cpu_time.md.
