# Plateaus after the reference step

After the 100 ps reference step the closed loop held its phase error near +8 ps and then near +3.5 ps for about 100 ns each, and it settled to a static error other than the one it had before the step. The behavioural loop (benches/loop_behavioural.sp, tt, pump code 7, 5 ps largest step) did the same, so the oscillator, the ILFD and the divider were not the cause. Holding the pump's dump node on cp with an ideal follower, in a diagnostic copy of the deck, left the trace unchanged (+8.6 ps at 100 ns, +3.4 ps at 250 ns and -1.2 ps at 500 ns after the step), so the dump node was not the cause either.

The cause is the time step. The detector's latches, the pump's switch gates and the switch drains move within about 40 ps of each reference edge, with current spikes of up to 90 uA in the pump output. With a largest step of a few picoseconds these edges are under-resolved, and the charge that a cycle delivers then depends on where the time points fall relative to them. The reference edges are breakpoints and the feedback edges are not, so that error is a function of the phase error itself. The detector bench (benches/pfd.sp, tt, code 7, out held at half supply) gives the net charge per cycle below.

| Skew, fb after ref | 1 ps step | 3.3 ps step | 5 ps step |
|---|---|---|---|
| -4 ps | -0.090 fC | -0.254 fC | -0.055 fC |
| 0 | 0.166 fC | -0.026 fC | 0.374 fC |
| 1 ps | 0.230 fC | 0.086 fC | 0.220 fC |
| 4 ps | 0.420 fC | 0.448 fC | 0.467 fC |
| 8 ps | 0.669 fC | 0.598 fC | 0.706 fC |

At 1 ps the charge rises by 0.065 fC a picosecond, the pump current at code 7 times the skew. At 3.3 ps the local slope runs from 0.037 to 0.10 fC a picosecond, and at 5 ps it even falls in places. A loop that meets a flat stretch of this curve integrates almost nothing there, so its phase error waits until C1 has drifted past it.

The loop bench now gives every rising reference edge collinear corners every 5 ps from 30 ps before to 150 ps after it. They leave the waveform unchanged and make ngspice take time points where the detector and the pump switch, while the largest step stays at 3.3 ps elsewhere. The behavioural loop with these corners and a 3.3 ps largest step has a static error of -2.70 ps before the step and -2.38 ps 500 ns after it, overshoots to +7.8 ps, and comes within 1 ps of its static error 371 ns after the step, where the linear model of scripts/loop_design.py gives 391 ns. The corners add about 12% to the time points of a run.
