# Blocks bench over its CPU budget

The blocks bench had a budget of 6 CPU-minutes a corner with the model, and has 8 once the noise budget runs in it. In the sign-off run of `bash .ci/run` on the revision before this note it took 498 to 520 CPU-seconds a corner, and the fault ilfd_full_fin added 80 to 97 s of model a corner on top of that.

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
| pump seed sweep in whole codes, not twentieths, at every corner | the sixteen seeds at ff and seeds 1 to 4 at tt and ss through the bench's code, Newton iterations from `rusage totiter`, then `signoff sim signoff/hebilock.toml blocks --corner CORNER` | 292,652 iterations against 388,076 at ff, but 66,406 against 37,131 at tt and 52,830 against 17,396 at ss; in the sign-off command the seeds took 135, 132 and 105 CPU-seconds at ff, tt and ss against 203, 93 and 33 before, with every printed figure and the parameter file unchanged | at ff only |
| pump seed sweep in steps of 0.1, 0.2, 1/3 and 0.5 of a code | seeds 1 and 16 at ff | 60,050, 50,965, 47,746 and 57,690 iterations against 46,425 in twentieths and 38,427 in whole codes | no |
| whole codes with a Newton limit (itl2) of 4, 8, 10, 16, 30, 50, 100, 200 and 500 | seeds 1, 5, 9 and 16 at ff | no limit let Newton's method reach the next code without gmin stepping; 4 took 813,815 iterations on seed 16 and 16 took 292,483 on seed 5, against 19,230 and 24,118 at 12; 8 and 10 gave 65,110 and 61,787 against 68,275 over seeds 1, 5 and 9 | no |
| whole codes with gminfactor 3, 30 or 100, gminsteps 3 or 10, gminsteps 0 (source stepping), gmin 1e-11 or 1e-10 | seed 16 at ff | 18,734 to 21,857 iterations with gminfactor, 76,267 with gminsteps, 70,566 with source stepping (and a failed run with srcsteps 5), 19,171 to 19,256 with gmin, against 19,230 | no |
| whole codes with rshunt 1e9, 1e12 or none | seed 16 at ff | 19,288 iterations with 1e9 and currents moved by up to 3.4e-4 of their value; the other two runs failed | no |
| codes in Gray order, one bit a step | seed 1 at ff | 30 gmin steppings in 32 points, 18,884 iterations against 19,197 | no |
| codes as a staircase in one transient, 300 ns a code and a largest step of 20 ns | seed 16 at ff | 3,439 iterations up to the first code step, where the run stopped with a time step too small at node xbias.en_bar, which sits at 8 nV; the same with a 5 ns largest step, a 1 ns code edge, method=gear, abstol 1e-10, itl4 100, vntol 1e-5 or gmin 1e-10 | no |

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

## Pump seeds and locking edges with the noise budget

The architecture gives the bench 8 CPU-minutes a corner once the noise budget runs in it. On commit bb00efe the sign-off command at ff took 610 CPU-seconds of user time at a load average of 0.4 to 4, of which the sixteen pump seeds took 203 s and the two locking runs 105 s, and at tt 419 s at a load of 4 to 7, of which the seeds took 93 s.

### Cause

At ff a pump seed run ends most of its steps from one code to the next in gmin stepping, which costs about 600 Newton iterations at about 0.65 ms each for the deck's 132 instances. Newton's method from the code before did not converge within 500 iterations at any whole-code step tried at ff, and in twentieths of a code seed 16 went into gmin stepping 22 times in its two sweeps of 15 code steps each. At tt and ss it follows most twentieth steps, so a seed takes about 9,300 and 4,300 iterations there against 24,000 at ff. The staircase transient stopped on node xbias.en_bar, a drain held at 8 nV by a device that is on, which points at the device model near zero drain voltage. That cause has not been traced further.

### Fix

The deck's code sweep is a .dc line whose step the bench sets by corner: whole codes at ff, where they take 25% fewer iterations, and twentieths at tt and ss as before (blocks.PUMP_SEED_CODE_STEPS). The sweep at ff reads the same currents as before within 8.4e-6 of their value, in the sixth printed digit, at every code and seed, and pump_sigma.csv moved by at most 1.1e-4 of a percentage point, so the tolerance held to is 1e-5 of each current and 2e-4 of a point of each sigma.

The locking runs were left as they are. The upper ramp loses lock 18.56 ns into its 21 ns run at tt and 17.78 ns at ff, so a ramp of the same slope cut after the slip would save about 2 ns of the 34 ns of both runs, less than 10%, with no margin for a later slip at ss. The lower ramp gives only the bound at its end, which a shorter or faster ramp moves, and a longer time step at ff stopped the run before (doc/failures/ilfd-edges-timestep.md).

### Figures

Every figure that the bench prints, 55 besides its CPU times, is the same at ff and tt in the sign-off command's runs on commit bb00efe and on this revision (schematic and model), and model_params.txt is the same byte for byte. Among them are pump_sigma_pct 0.8485 and 0.8355, ilfd_lock_low_pct beyond −43.88 and −38.45, ilfd_lock_high_pct 18.38 and 16.58, bandwidth 6.775 to 8.953 and 6.747 to 8.738 MHz, phase_margin_deg 62.52 and 61.24, jitter_ps 5.028 and 6.205 and lock_time_us 2.938 and 2.984 at ff and tt. At ss, a run with whole codes and the run of this revision in twentieths wrote the same parameter file and printed the same figures but for pump_sigma_pct, 0.864 against 0.8641, with pump_sigma.csv within 1.9e-4 of a point. The CPU by step of these runs is in doc/cpu_time.md.

## Open

In the runs of this revision the bench took 559, 431 and 349 CPU-seconds at ff, tt and ss, at loads of 2.3 to 6.0, so ff stays 79 s over the 480 s budget while tt and ss are within it. At ff the rest lies in the oscillator table (96 s) and the tracking (70 s), which keep the exactness that the ss bandwidth and tracking rows need (above), in the locking runs (115 s), which keep the 1 ps step that ff needs, and in the noise budget (73 s). The row blocks_cpu stays pending.
