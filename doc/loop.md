# Closed loop on transistors

The closed-loop deck benches/loop.sp holds the whole core at N = 24 (ratio 4, 6.0 GHz) with every
analog block on transistors. The reference enters through 1 kOhm with 25 ps edges, clk_out drives the
specified 20 fF, and fcnt drives 0.6 fF in place of the counter flip-flop's clock pin. The logic is
not built yet, so its outputs are static sources at the levels it would hold in lock: en high, cal and
the forcing inputs low, pfd_en high, and the band and trim codes found below.

## Procedure

The corner script (scripts/corner.py, bench loop) runs these steps at each corner.

1. Band. A binary search over the band code at 0.50·VDD, on benches/vco_band.sp, finds the first
   band at or below 6.0 GHz, and the nearer of it and its neighbour is kept.
2. Preset vctrl. The chosen band is simulated at 0.30, 0.50 and 0.70·VDD, and vctrl for 6.0 GHz is
   interpolated. The gain there comes from the neighbouring segment slopes.
3. Trim code. All 16 pump codes are simulated with the bias block (benches/pump_code.sp), and the code
   whose current is nearest, on a log scale, to 2π·N·fc/(R1·Kvco) for fc = 7.75 MHz is kept. R1 is read
   from the loop filter in the simulated netlist at the corner's rscale.
4. Initial state. The filter nodes (cp, c1_top, vctrl) start at the preset vctrl, the detector in its
   idle state with the feedback latch disarmed, the divider just past an output edge, the tail mean
   nodes at VDD/2 and one ring tap low. The operating point is then solved with these nodes held.
5. Transient. 500 ns of settling, a 100 ps delay of every reference edge from 500 ns on, and 500 ns
   more, with trapezoidal integration and a 2 ps maximum step.

## Figures

| Figure | Definition |
|---|---|
| lock_error_ppm | largest error of the time of 24 clk_out periods against the reference period, over the last 20 reference cycles |
| ref_spur_dbc | sideband at 250 MHz from the clk_out edge times over the last 100 ns, as narrow-band phase modulation |
| power_mw | mean supply power over the last 100 ns, with the buffer and its load |
| static_phase_error_ps | magnitude of the mean fdiv minus ref edge time over the last 100 ns |
| first_feedback_phase_ps | first fdiv edge minus the nearest reference edge |
| phase_before_step_ps | mean fdiv minus ref over the 20 ns before the step |
| settled_vctrl_v | mean vctrl over the last 100 ns |
| loop_cpu_s_per_100ns | ngspice CPU time of the transient per 100 ns simulated |

The script also writes phase_after_step.csv, the fdiv minus ref edge time of every reference cycle
from 20 ns before the step, which the real-number model will be compared against.

## Results

Figures of the loop bench in the sign-off run that `bash .ci/run` makes, on the schematic:

| Figure | tt | ss | ff |
|---|---|---|---|
| preset band | 5 | 2 | 8 |
| preset vctrl (V) | 0.3563 | 0.3543 | 0.3452 |
| gain at the preset (GHz/V) | 3.46 | 3.25 | 3.79 |
| trim code and its current (µA) | 5, 47.6 | 5, 39.8 | 4, 50.5 |
| first_feedback_phase_ps | −100.9 | −87.1 | −101.3 |
| phase_before_step_ps | 6.2 | 13.2 | 6.1 |
| lock_error_ppm | 7.5 | 12.6 | 18.2 |
| ref_spur_dbc | −82.2 | −74.8 | −78.0 |
| power_mw | 1.79 | 1.41 | 2.35 |
| static_phase_error_ps | 3.0 | 5.0 | 5.1 |
| settled_vctrl_v | 0.3652 | 0.3645 | 0.3563 |
| loop_cpu_s_per_100ns | 306 | 289 | 352 |

The loop settles 9 to 11 mV above the preset vctrl taken from the oscillator bench, and the feedback
lags the reference by 3 to 5 ps once settled. The detector alone gives about -2.6 ps at code 7
(doc/pump.md). Neither offset has been traced to its cause yet. The reference spur is
a deterministic figure of a noiseless run and says nothing of random jitter, which has not been
estimated yet.

![Lock transient at tt](plots/lock_tt.png)

## Filter

| Element | Value | Role |
|---|---|---|
| R1 | 7.6 kOhm·rscale | zero with C1 |
| C1 | 20 pF·cscale | integrator |
| C2 | 0.35 pF·cscale | ripple pole |
| R3, C3 | 5 kOhm·rscale, 0.2 pF·cscale | extra pole |

scripts/loop_design.py gives the open-loop unity-gain frequency and phase margin from these values,
with the detector's sampling delay of half a reference period. At the pump's code 7 (65.1 µA at tt)
and 2.5 GHz/V it gives 7.86 MHz and 62.6°. The behavioural loop, benches/loop_behavioural.sp, closes
the same detector, pump, filter and bias block on transistors around a behavioural oscillator and
divider. At tt it settles to vctrl = 0.3500 V with a static phase error of -1.34 ps and, after the
100 ps step, peaks at -101.3 ps, overshoots to +9.4 ps and ends at -1.13 ps at 1000 ns (run with
`make behavioural`).
