# Blocks bench over its CPU budget

The blocks bench has a budget of 6 CPU-minutes a corner with the model. In the sign-off run of `bash .ci/run` on the revision before this note it took 498 to 520 CPU-seconds a corner, and the fault ilfd_full_fin added 80 to 97 s of model a corner on top of that.

## Where the time goes

Every ngspice run of the bench costs its time points times its Newton iterations times the device evaluations of its instances, so the table gives the time points as the measure that the machine's load does not move. The CPU figures come from `signoff sim signoff/hebilock.toml blocks --corner tt` (schematic and model), the first on the revision before at a load average of 5 to 6 on the 8 cores, the second on this revision at 7 to 9.

| Step | Time points before | Time points after | CPU before (s) | CPU after (s) |
|---|---|---|---|---|
| oscillator table, 13 transients | 29,830 | 29,830 | 93.8 | 157.7 |
| ILFD tracking, 9 transients | 37,332 | 31,125 | 93.1 | 130.8 |
| bias settling | 30,013 | 3,019 | 25.3 | 4.8 |
| pump codes, 16 operating points | | | 8.6 | 12.5 |
| detector reset pulse | 2,577 | 2,577 | 3.6 | 4.9 |
| model, 5 cold starts | | | 22.6 | 31.2 |
| whole bench, user time of signoff | | | 252.4 | 348.9 |

The two runs did not share a load, so their CPU figures differ by the load as well as by the change. The oscillator table has the same time points in both and took 1.68 times the CPU in the second run, which is about the factor of the load. A tracking deck (band 15, 0.50·VDD, tt, `.option acct`) took 3.03 Newton iterations a point, with 89% of its analysis time in the device load, so the simulator's own options offer little.

## Attempts

Each attempt below was measured on its own before it was kept.

| Attempt | Run | Result | Kept |
|---|---|---|---|
| bias settling at a largest step of 100 ps, not 10 ps | the bias deck alone through the bench's code, tt, ss and ff, back to back | 35.2, 35.9 and 38.3 s fell to 3.6, 3.6 and 3.7 s, with the figures of the table below | yes |
| ILFD tracking runs ended at 1.15 times 15 oscillator periods, not 18 | the nine decks through the bench's code at tt, then the sign-off run | every tracking figure the same to its printed digits, 17% fewer time points | yes |
| cold start ended at its start where the divider cannot lock | tb_cold_start on tests/cases/model_params_tt.txt with the ilfd offset set to 1.0, and the sign-off run on a patched copy | 41.0 s of model before, 0.38 s after, lock_time_us = 10 | yes |
| pump codes as four DC sweeps of two bits each, not 16 operating points | the pump deck alone at tt | the same currents to six digits, 7,650 Newton iterations against 8,403, no CPU saved | no |
| pump codes with noopiter, so that each operating point starts in gmin stepping, where it ended after 100 failed direct iterations | the pump deck alone at tt, ss and ff | the same currents and taps to every printed digit, 6,786, 4,195 and 11,594 Newton iterations against 8,403, 5,743 and 13,219 | yes |
| operating point without gmin stepping (gminsteps=0) in a tracking deck | one tracking deck at tt | 438 operating point iterations against 722, 3% of the run, tracking moved in its sixth digit | no |
| noopiter in a tracking deck | one tracking deck at tt | the same figures, 96 of 11,186 iterations saved | no |
| model with a bias step of 200 ps, an ILFD poll of 2 ns or a filter step of 1 ns | tb_cold_start at ratio code 4, tt | 8.1, 8.5 and 7.9 s against 8.1 s, and the lock time moved by up to 69 ns | no |
| pump seed deck with KLU | seed 1 at tt through the bench's code | the first operating point failed | no |
| pump seed deck giving up Newton's method at a sweep point after 8, 12, 15, 20 and 200 iterations, not 50 (itl2) | seed 1 at ff through the bench's code | 16.0, 12.8, 13.3, 16.7 and 39.7 CPU-seconds against 25.5, the same currents to every printed digit; with 12, the sixteen seeds in `signoff sim signoff/hebilock.toml blocks --corner CORNER` gave pump_sigma_pct 0.8355, 0.8641 and 0.8485 at tt, ss and ff as before, every entry of pump_sigma.csv within 4·10^-5 of a percentage point, in 79.9, 33.3 and 170.5 CPU-seconds against 110.5, 40.8 and 262.3 in runs at a load average of about 9 before | yes, 12 |

The bias settling figures at both steps are below.

| Corner | Settling at 10 ps (%) | Settling at 100 ps (%) | Time constant at 10 ps (ns) | Time constant at 100 ps (ns) |
|---|---|---|---|---|
| tt | 0.000923 | 0.000922 | 8.376 | 8.377 |
| ss | 0.0532 | 0.0532 | 12.029 | 12.026 |
| ff | 0.0000177 | 0.0000178 | 5.400 | 5.401 |

The dead time of the fit moved from 1.459 ns to 1.452 ns at tt, and with it the model's lock time at ratio code 0 from 3.022 µs to 3.048 µs.

The eighth rising edge of the free-running divider, the last edge that the tracking deck measures, came 14.2 oscillator periods into every tracking run at tt, because the divider starts from its .ic state within half a period of its first rise. The runs had been sized for 18 periods, so the 15 periods that they now take, with 15% added, still cover a divider 3% slow.

The cold start's early end rests on the model's own rule. The ILFD model is locked at an input edge where the detuning lies inside its range, and its free-running frequency is the band curve times 1 + offset, so the steady detuning is the same at every band and control voltage (doc/model.md).

## Why the oscillator table was not cut

The oscillator table's transient lengths, dwell and step were left as they are, because the model's bandwidth rows rest on the shape of every band's curve through its three points. The committed ss parameter set (tests/cases/model_params_ss.txt) gives bandwidth_min_mhz = 6.035 against the specification's 6. With each of its 96 band points moved by a random 0.05% (sigma) under three fixed seeds, `python3 scripts/model_run.py` gave 6.014, 6.053 and 5.949. A change in the step or the dwell moves the points by about that much, so it could fail bandwidth_low at ss without any change in the circuit. The dwell is already the shortest that leaves three rising edges in each band's window for a period that is only bounded from above. The tracking runs keep their 200 steps a cycle for the same reason, since ss reads 2.97% against the 3% limit.

## Result

The sign-off command at each corner on this revision (`signoff sim signoff/hebilock.toml blocks --corner CORNER`, schematic and model, one corner after the other at a load average of 7 to 9) met every row that the bench prints. ilfd_tracking read 2.449%, 2.967% and 1.875% at tt, ss and ff, and bandwidth_low 6.465, 6.035 and 6.506 MHz, the same as the run before the change at tt and as the README's figures of the revision before at ss and ff. The bench took 349, 305 and 357 CPU-seconds. With the pump deck's noopiter added, a last tt run at a load average of 7.2 to 7.3 gave the same figures in 237 CPU-seconds, with 112 s of oscillator table and 80 s of tracking, so the machine's load moved the tt figure by a third between two runs of nearly the same bench.

## Open

Those runs stay within 6 CPU-minutes, by 3 s at ff, and 289 s of the first tt run went to the oscillator table and the tracking, which can be cut only by a different measurement with its own proof at ss. Scaled by the time points of each step, the tt run before the change would have taken about 214 s instead of 252 s at its load. The whole sign-off took the revision before to about twice its 252 s, so the bench is estimated at 420 to 440 s a corner there. That estimate has not been run, and the row blocks_cpu stays pending.
