# Closed loop on transistors

The closed-loop deck benches/loop.sp holds the whole core at N = 24 (ratio 4, 6.0 GHz) with every
analog block on transistors. The reference enters through 1 kOhm with 25 ps edges, clk_out drives the
specified 20 fF, and fcnt drives 0.6 fF in place of the counter flip-flop's clock pin. The logic's
outputs do not change once it has released the loop, so they are sources behind 1 kOhm at the levels
it holds in lock: en high, cal and the forcing inputs low, pfd_en high, and the band and trim codes
found below. The logic's own lock detection is exercised around the model by the logic bench.

The loop starts as close to lock as the bench can place it, so that the whole run after the
reference step is the loop's response to that step. The preset puts C1 on the vctrl where the deck's
own oscillator runs at 6.0 GHz, the ring bias on its settled level and the first feedback edge on the
first reference edge.

## Procedure

The corner script (scripts/corner.py, bench loop) runs these steps at each corner.

1. Band. A binary search over the band code at 0.50·VDD, on benches/vco_band.sp, finds the first
   band at or below 6.0 GHz, and the nearer of it and its neighbour is kept. Each oscillator run
   stops at the ninth rising edge of tap0, where its frequency is taken.
2. Bench vctrl. The chosen band is simulated at 0.30 and 0.70·VDD, and vctrl for 6.0 GHz is
   interpolated. Two more runs, at that vctrl and 12 mV above it, give the local gain.
3. Trim code. All 16 pump codes are simulated with the bias block in one run
   (benches/pump_codes.sp), which also reads the forcing taps v_lo and v_hi of the ladder. The
   chosen band is simulated once with vctrl on each tap, and each frequency gives the gain count that
   the logic would take, 128·f_osc/f_ref to the nearest count. The code is the one that hebilock_trim
   picks from these two counts at M = 12, with trim_constant and gain_curvature at their resets and
   the pump table that bring-up writes (logic_trim_code in model/loop.py, which tests/test_trim.py
   holds to the logic itself). The transistor loop therefore runs the code that the calibration
   would set at its corner.
4. Settling run. The deck runs open-loop for 32 ns, with pfd_en low and the filter preset at the
   bench vctrl. The output frequency over its last 8 ns, against the local gain, moves the preset
   vctrl onto 6.0 GHz. The decay of vbn and vbp after the start is fitted, and both are preset below
   their operating points by the fitted kick (doc/failures/loop-preset-offset.md).
5. Edge run. A 5 ns open-loop run from the final preset gives the first rising edge of fdiv and the
   delay of a reference edge through its 1 kOhm. The reference's first edge is placed on that fdiv
   edge.
6. Transient. The reference runs at 250 MHz, every edge from 150 ns on is delayed by 100 ps, and the
   run ends at 600 ns, with trapezoidal integration and a 3.3 ps largest step (50 steps a cycle at
   6 GHz). Every rising reference edge carries corners every 5 ps from 30 ps before to 150 ps after
   it, which force finer steps where the detector and pump switch
   (doc/failures/loop-plateaus.md). The deck runs at ngspice's default charge tolerance
   (doc/failures/loop-bench-cpu.md).
7. Model. The model's parameters for the step (model_params.txt) take the band curve of step 2 and
   the pump currents of step 3, with the filter values and the detector's reset pulse at the corner.

Both open-loop runs and the transient start from the same initial state: the filter nodes cp,
c1_top and vctrl at the preset vctrl, vbn and vbp at their presets, the detector idle with the
feedback latch disarmed, the divider just past an output edge, the ring tail mean node at VDD/2 and
one ring tap low. The operating point is solved with these nodes held.

`make loop` runs the bench at one corner through signoff. `make loop-long` runs the same bench outside
signoff to 1 µs (step at 150 ns, 850 ns after it) in build/loop_long/CORNER, and
`python3 scripts/loop_long.py CORNER --after 450e-9 --max-step 2p` repeats the bench's own run with
a smaller step.

## Figures

| Figure | Definition |
|---|---|
| gain_count_low, gain_count_high | the logic's gain counts from the oscillator runs on the forcing taps |
| trim_relative_current | the quotient c·M/Δ_lock that the trim matches against the pump table |
| preset_icp_code, preset_icp_ua | the logic's trim code and the mean of its up and down currents |
| lock_error_ppm | largest error of the time of 24 clk_out periods against the reference period, over the last 20 reference cycles |
| ref_spur_dbc | sideband at 250 MHz from the clk_out edge times over the last 100 ns, as narrow-band phase modulation |
| power_mw | mean supply power over the last 100 ns, with the buffer and its load |
| static_phase_error_ps | magnitude of the mean fdiv minus ref edge time over the last 100 ns |
| settled_vctrl_v | mean vctrl over the last 100 ns |
| vctrl_offset_mv | settled_vctrl_v minus the preset vctrl, the vctrl for 6.0 GHz from the settling run (row settled_vctrl, within ±2 mV) |
| first_feedback_phase_ps | first fdiv edge minus the nearest reference edge |
| phase_before_step_ps | mean fdiv minus ref over the 20 ns before the step |
| peak_after_step_ps, overshoot_ps | fdiv minus ref of largest magnitude after the step, and its most positive value |
| settle_1ps_ns | time from the step after which fdiv minus ref stays within 1 ps of its final mean |
| blocks_cpu_s, open_loop_cpu_s, loop_cpu_s, bench_cpu_s | CPU time of the block runs, the open-loop runs, the transient and the whole bench |

## Step state

The bench writes phase_after_step.csv, the fdiv minus ref edge time of every reference cycle from
20 ns before the step, and step_state.txt, from which the model starts its own response to the same
step. step_state.txt has one record a line, in SI units.

| Record | Content |
|---|---|
| t_step | where the first delayed reference edge would have come without the step |
| phase | fdiv minus ref at the last reference edge before the step, one reference period before t_step |
| period | fdiv period ending at that edge |
| vctrl, c1, cp | filter voltages at that edge |
| icp_code | pump trim code |
| band | band code |

## Results

The figures below come from the schematic, with the multi-phase ILFD injection and the bias
references with repeated input pairs, at mismatch 0. Each column is the sign-off command
`signoff sim signoff/hebilock.toml loop --corner CORNER` (step at 150 ns, end at 600 ns). Both runs
shared the machine with other work at a load average of 8 to 11 on 8 cores.

| Figure | tt | ss |
|---|---|---|
| preset band | 6 | 2 |
| bench vctrl for 6.0 GHz (V) | 0.37289 | 0.35289 |
| local gain (GHz/V) | 3.68 | 3.27 |
| trim code and its current (µA) | 4, 40.9 | 5, 39.8 |
| settled open-loop frequency at the bench vctrl (GHz) | 5.98070 | 5.98061 |
| preset vctrl (V) | 0.37813 | 0.35883 |
| first_feedback_phase_ps | 0.03 | -0.01 |
| phase_before_step_ps | 3.51 | 2.28 |
| lock_error_ppm | 9.8 | 15.3 |
| ref_spur_dbc | -58.3 | -59.2 |
| power_mw | 2.07 | 1.60 |
| static_phase_error_ps | 5.06 | 4.50 |
| settled_vctrl_v | 0.37803 | 0.35878 |
| vctrl_offset_mv | -0.10 | -0.05 |
| peak_after_step_ps | -96.1 | -97.6 |
| overshoot_ps | 14.7 | 12.0 |
| settle_1ps_ns | 290 | 310 |
| agreement_pct | 7.46 | 6.17 |
| blocks_cpu_s | 100 | 111 |
| open_loop_cpu_s | 127 | 141 |
| loop_cpu_s | 2288 | 2427 |
| bench_cpu_s | 2522 | 2687 |

At ff the bench ran its whole 600 ns once, outside signoff with the bench's own code
(`python3 scripts/loop_long.py ff --after 450e-9`), at the default charge tolerance and the same load.
It chose band 11, a local gain of 4.24 GHz/V and code 3 (42.9 µA), and preset vctrl at 0.35339 V from
an open-loop frequency of 5.96092 GHz at the bench's 0.34418 V. It gave first_feedback_phase_ps
-0.09, phase_before_step_ps 7.98, lock_error_ppm 4.0, ref_spur_dbc -59.6, power_mw 2.80,
static_phase_error_ps 7.72, vctrl_offset_mv 0.16, peak_after_step_ps -91.9, overshoot_ps 19.6,
settle_1ps_ns 258 and agreement_pct 16.2, in 2977 s of CPU (105 s of band, gain and pump runs, 154 s
of open-loop runs and 2709 s of transient). Its phase error after the step, minus its mean before,
was -72.9, +10.7, +10.6, +3.6, 0.0 and -0.3 ps at 10, 66, 98, 198, 298 and 438 ns. The model's
agreement at ff is the widest of the three corners and has not been traced.

The phase error after the step, minus its mean over the 20 ns before the step, against the linear
model of scripts/loop_design.py with the corner's pump current, local gain and filter values:

| Time after the step | tt, transistors | tt, model | ss, transistors | ss, model |
|---|---|---|---|---|
| 10 ns | -77.4 ps | -82.0 ps | -80.2 ps | -85.0 ps |
| 66 ns | +8.9 ps | +11.5 ps | +8.3 ps | +11.0 ps |
| 98 ns | +11.1 ps | +10.5 ps | +9.6 ps | +9.1 ps |
| 198 ns | +5.8 ps | +4.8 ps | +5.9 ps | +4.9 ps |
| 298 ns | +2.3 ps | +2.2 ps | +3.3 ps | +2.7 ps |
| 438 ns | +1.2 ps | +0.7 ps | +1.9 ps | +1.2 ps |

The trace has no plateaus. From 200 ns after the step it follows the model within 1 ps at tt and
ss. The settled loop sits 0.10 mV below its preset at tt and 0.05 mV below it at ss, and at tt C1
moved by 0.08 mV between the start and the last edge before the step.

## Charge tolerance

The deck ran with chgtol at 1e-16 until this revision. The table compares that deck with the
present one at tt. Before is the loop bench's own code outside signoff on the revision before
(`python3 scripts/loop_long.py tt --after 450e-9`), after is the sign-off run of the Results. The
two runs overlapped in time on the same loaded machine, and only the deck options and the reuse of
the preset runs for the model differ between them.

| Figure | chgtol 1e-16 | default chgtol |
|---|---|---|
| settled open-loop frequency at the bench vctrl (GHz) | 5.98100 | 5.98070 |
| preset vctrl (V) | 0.37805 | 0.37813 |
| phase_before_step_ps | -0.02 | 3.51 |
| lock_error_ppm | 29.8 | 9.8 |
| ref_spur_dbc | -63.5 | -58.3 |
| power_mw | 2.065 | 2.065 |
| static_phase_error_ps | 5.06 | 5.06 |
| vctrl_offset_mv | -0.61 | -0.10 |
| peak_after_step_ps | -99.7 | -96.1 |
| overshoot_ps | 12.7 | 14.7 |
| settle_1ps_ns | 290 | 290 |
| agreement_pct | 6.54 | 7.46 |
| blocks_cpu_s | 180 | 100 |
| open_loop_cpu_s | 132 | 127 |
| loop_cpu_s | 2666 | 2288 |
| bench_cpu_s | 3049 | 2522 |

Every row keeps its figure within its limit. With chgtol at 1e-16 the loop at tt started at zero
phase and drifted toward a lag of 5 ps, with C1 losing 0.38 mV before the step, and after the step
it kept a tail 3.7 to 4.1 ps above the model from 200 ns on. At the default the loop holds a lag of
3.5 ps from its first cycles with C1 nearly still, and the tail follows the model. An earlier check
at tt with a 2 ps largest step and chgtol at 1e-16 (`python3 scripts/loop_long.py tt --after 100e-9
--max-step 2p`, run to 250 ns) also held +3.85 ps at 52 ns and +3.56 ps at 148 ns, with C1 drifting
0.05 mV, and its step response was within 1.5 ps of the 3.3 ps run over the 100 ns after the step.
The present deck therefore agrees with the finer step where the old one drifted, and that drift
was an error of the old deck's time steps (doc/failures/loop-step-tail.md).

`make loop-long` (1 µs) has not been run on this version of the circuit.

## CPU time

The bench took 42 CPU-minutes at tt and 45 at ss against a budget of 25, with its transient at 381
and 404 s per 100 ns, on a machine at a load average of 8 to 11. The deck evaluates 271 BSIM-CMG
instances at every Newton iteration, takes about 3.75 iterations at each time point and needs at
least 181,818 points, so the transient alone stays near 28 minutes at the 2.5 ms an iteration
measured here. doc/failures/loop-bench-cpu.md gives the measurements, the attempts and the floor.

## Filter

| Element | Value | Role |
|---|---|---|
| R1 | 7.6 kOhm·rscale | zero with C1 |
| C1 | 20 pF·cscale | integrator |
| C2 | 0.35 pF·cscale | ripple pole |
| R3, C3 | 5 kOhm·rscale, 0.2 pF·cscale | extra pole |

scripts/loop_design.py gives the open-loop unity-gain frequency and phase margin from these values,
with the detector's sampling delay of half a reference period. At the pump's code 7 (65.1 µA at tt)
and 2.5 GHz/V it gives 7.86 MHz and 62.6°, and a 100 ps step settles within 1 ps 391 ns after it.

The behavioural loop, benches/loop_behavioural.sp, closes the same detector, pump, filter and bias
block on transistors around a behavioural oscillator and divider (run with `make behavioural`). As
committed it runs with a 5 ps largest step and no corners on its reference, and it shows the
plateaus of doc/failures/loop-plateaus.md. A copy of it at tt whose reference carried the loop
bench's corners, run with a 3.3 ps largest step, follows the linear model within 1 ps from 66 ns
after the step.

| Time after the step | Behavioural loop, minus its static error | Linear model |
|---|---|---|
| 10 ns | -71.4 ps | -80.6 ps |
| 66 ns | +9.8 ps | +11.5 ps |
| 100 ns | +9.7 ps | +9.4 ps |
| 200 ns | +4.7 ps | +4.3 ps |
| 300 ns | +1.7 ps | +2.0 ps |
| 391 ns | +0.8 ps | +1.0 ps |
| 499 ns | +0.3 ps | +0.4 ps |
