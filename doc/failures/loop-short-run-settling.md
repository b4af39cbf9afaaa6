# Loop figures read on the end of the step's settling

The loop bench of 372 ns gives the step 58 reference cycles (232 ns) to settle before its 100 ns
figure window. In signoff sim loop at tt on the working tree, schematic (doc/loop.md), the phase
came within 1 ps of its mean over the window only 248 ns after the step, 16 ns into the window.
Every row was met, but the lock, static phase error and spur rows were read while the loop still
drew its phase in.

| Figure | 372 ns run | Settled 600 ns run, sign-off of 95b92df | Limit |
|---|---|---|---|
| lock_error_ppm | 48.6 | 8.02 | at most 100 |
| static_phase_error_ps | 6.34 | 5.05 | at most 15 |
| ref_spur_dbc | -60.6 | -58.3 | at most -35 |

The 232 ns was an estimate of the settling. After its overshoot of 13.7 ps, 100 ns after the step,
the phase returns slowly toward its static error and still fell by 0.04 to 0.05 ps a nanosecond at
the start of the window. The lock row takes the largest of the last 20 reference windows, and that
drift gave -48.6 ppm in the first of them (from 288 ns). The windows fall to -10.7 ppm at 328 ns,
288 ns after the step, and hold -7.1 to -8.0 ppm from 336 ns on.

The bench now prints where the phase settles inside the figure window. A figure window whose 20 lock
windows have all settled needs about 69 cycles of settling (276 ns) and a run of 104 cycles (416
ns). At this run's cost (266 s of transient a 100 ns, load average about 8) that bench would take
about 21.4 CPU-minutes at tt, and at the transient's cost in the sign-off run of commit 95b92df
(about 420 s a 100 ns) about 33. The settling has been measured at tt only. ss settled about 20 ns
later than tt in the 600 ns runs of doc/loop.md, so its lock row would read further up the drift.
## Fix

The step now gets 75 reference cycles (300 ns) to settle and the run lasts 110 cycles (440 ns). The
600 ns runs of doc/loop.md came within 1 ps of their settled phase 290 ns after the step at tt and
310 ns at ss, taken against a window that had settled, so the lock row's 20 windows, which now start
320 ns after the step, lie past the settling at both corners. The figures at every corner come from
the sign-off run of doc/cpu_time.md.
