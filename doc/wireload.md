<!-- written by scripts/wireload.py -->
# Doubled wire load

No analog block of Hebilock is drawn on ASAP7, so every local net carries an estimated wire capacitance cwire in place of an extracted one. The locked corners set it to 0.15 fF. The layout's uncertainty is carried by doubling it to 0.30 fF at every corner, and this page gives how each row of the specification moves between the two loads.

Every figure comes from the schematic with estimated wire loads, that is the hand-written netlists with {cwire} on every local net, simulated in ngspice 45 on the ASAP7 BSIM-CMG models. Rows marked (model) in the specification come from the loop model fitted to those schematic runs at the same corner and load. `make wireload` runs the four benches that simulate a corner (blocks, loop, divider_low and divider_high) at tt, ss and ff at each load. Every figure is taken from spec/values.csv in the load's run folder and every verdict from the lines that signoff sim printed, so no row is judged again here.

| Load | Folder |
|---|---|
| 0.15 fF | build/wireload/cwire_0.15 |
| 0.30 fF | build/wireload/cwire_0.30 |

## Rows

Margin is the distance from the figure to the nearer limit, in the row's unit, positive inside the limit. Move is the margin at 0.30 fF less the margin at 0.15 fF, so a negative move is margin lost to the heavier load.

| Row | Corner | Limit | Unit | 0.15 fF | Margin | 0.30 fF | Margin | Move |
|---|---|---|---|---|---|---|---|---|
| range_low | tt | ≤ 4 | GHz | 2.764 | 1.236 | 2.765 | 1.235 | -0.00109 |
| range_low | ss | ≤ 4 | GHz | 2.113 | 1.887 | 2.114 | 1.886 | -0.00069 |
| range_low | ff | ≤ 4 | GHz | 3.589 | 0.4115 | 3.59 | 0.4098 | -0.00169 |
| range_high | tt | ≥ 6 | GHz | 8.342 | 2.342 | 8.272 | 2.272 | -0.0696 |
| range_high | ss | ≥ 6 | GHz | 7.12 | 1.12 | 7.052 | 1.052 | -0.0682 |
| range_high | ff | ≥ 6 | GHz | 9.545 | 3.545 | 9.478 | 3.478 | -0.0664 |
| band_overlap | tt | ≥ 10 | % | 69.72 | 59.72 | 69.94 | 59.94 | +0.222 |
| band_overlap | ss | ≥ 10 | % | 55.24 | 45.24 | 56.66 | 46.66 | +1.42 |
| band_overlap | ff | ≥ 10 | % | 80.38 | 70.38 | 79.8 | 69.8 | -0.576 |
| divider_lock_low | tt | ≤ 0 | points | 0 | 0 | 0 | 0 | +0 |
| divider_lock_low | ss | ≤ 0 | points | 0 | 0 | 0 | 0 | +0 |
| divider_lock_low | ff | ≤ 0 | points | 0 | 0 | 0 | 0 | +0 |
| divider_lock_high | tt | ≤ 0 | points | 0 | 0 | 0 | 0 | +0 |
| divider_lock_high | ss | ≤ 0 | points | 0 | 0 | 0 | 0 | +0 |
| divider_lock_high | ff | ≤ 0 | points | 0 | 0 | 0 | 0 | +0 |
| pump_span | tt | ≥ 8.5 and ≤ 12 | ratio | 10.29 | 1.714 | 10.29 | 1.714 | +0 |
| pump_span | ss | ≥ 8.5 and ≤ 12 | ratio | 10.1 | 1.597 | 10.1 | 1.597 | +0 |
| pump_span | ff | ≥ 8.5 and ≤ 12 | ratio | 10.33 | 1.674 | 10.33 | 1.674 | +0 |
| pump_step_low | tt | ≥ 12 | % | 16.73 | 4.727 | 16.73 | 4.727 | +0 |
| pump_step_low | ss | ≥ 12 | % | 16.33 | 4.327 | 16.33 | 4.327 | +0 |
| pump_step_low | ff | ≥ 12 | % | 16.51 | 4.514 | 16.51 | 4.514 | +0 |
| pump_step_high | tt | ≤ 22 | % | 16.97 | 5.028 | 16.97 | 5.028 | +0 |
| pump_step_high | ss | ≤ 22 | % | 17.6 | 4.405 | 17.6 | 4.405 | +0 |
| pump_step_high | ff | ≤ 22 | % | 16.92 | 5.081 | 16.92 | 5.081 | +0 |
| bandwidth_low | tt | ≥ 6 | MHz | 6.747 | 0.7473 | 6.751 | 0.7507 | +0.00336 |
| bandwidth_low | ss | ≥ 6 | MHz | 6.278 | 0.2784 | 6.272 | 0.2722 | -0.00622 |
| bandwidth_low | ff | ≥ 6 | MHz | 6.775 | 0.7752 | 6.78 | 0.7802 | +0.005 |
| bandwidth_high | tt | ≤ 10 | MHz | 8.738 | 1.262 | 8.735 | 1.265 | +0.00326 |
| bandwidth_high | ss | ≤ 10 | MHz | 8.937 | 1.063 | 8.943 | 1.057 | -0.00585 |
| bandwidth_high | ff | ≤ 10 | MHz | 8.953 | 1.047 | 8.948 | 1.052 | +0.00493 |
| phase_margin | tt | ≥ 55 | deg | 61.24 | 6.238 | 61.24 | 6.244 | +0.0055 |
| phase_margin | ss | ≥ 55 | deg | 58.27 | 3.268 | 58.25 | 3.255 | -0.0131 |
| phase_margin | ff | ≥ 55 | deg | 62.52 | 7.524 | 62.53 | 7.53 | +0.0055 |
| jitter | tt | ≤ 5 | ps | 6.205 | -1.205 | 6.127 | -1.127 | +0.078 |
| jitter | ss | ≤ 5 | ps | 7.757 | -2.757 | 7.638 | -2.638 | +0.119 |
| jitter | ff | ≤ 5 | ps | 5.028 | -0.028 | 5.067 | -0.067 | -0.039 |
| lock_time | tt | ≤ 5 | us | 2.984 | 2.016 | 3.048 | 1.952 | -0.0641 |
| lock_time | ss | ≤ 5 | us | 3.169 | 1.831 | 3.163 | 1.837 | +0.0055 |
| lock_time | ff | ≤ 5 | us | 2.938 | 2.062 | 2.97 | 2.03 | -0.0318 |
| lock_typical | tt | ≤ 100 | ppm | 18.12 | 81.88 | 19.21 | 80.79 | -1.09 |
| lock | tt | ≤ 100 | ppm | 18.12 | 81.88 | 19.21 | 80.79 | -1.09 |
| lock | ss | ≤ 100 | ppm | 12.96 | 87.04 | 12.58 | 87.42 | +0.38 |
| lock | ff | ≤ 100 | ppm | 37.95 | 62.05 | 25.74 | 74.26 | +12.2 |
| ref_spur | tt | ≤ -35 | dBc | -56.73 | 21.73 | -57.49 | 22.49 | +0.76 |
| ref_spur | ss | ≤ -35 | dBc | -57.9 | 22.9 | -57.41 | 22.41 | -0.49 |
| ref_spur | ff | ≤ -35 | dBc | -57.35 | 22.35 | -56.54 | 21.54 | -0.81 |
| power | tt | ≤ 20 | mW | 2.173 | 17.83 | 2.185 | 17.82 | -0.012 |
| static_phase_error (stretch) | tt | ≤ 15 | ps | 5.314 | 9.686 | 7.436 | 7.564 | -2.12 |
| static_phase_error (stretch) | ss | ≤ 15 | ps | 0.8454 | 14.15 | 0.3491 | 14.65 | +0.496 |
| static_phase_error (stretch) | ff | ≤ 15 | ps | 1.43 | 13.57 | 2.37 | 12.63 | -0.94 |
| model_agreement | tt | ≤ 20 | % | 17.04 | 2.96 | 18.62 | 1.38 | -1.58 |
| model_agreement | ss | ≤ 20 | % | 11.78 | 8.22 | 12.14 | 7.86 | -0.36 |
| model_agreement | ff | ≤ 20 | % | 15.06 | 4.94 | 16.43 | 3.57 | -1.37 |
| ilfd_tracking | tt | ≥ -3 and ≤ 3 | % | -0.4875 | 2.513 | -0.5817 | 2.418 | -0.0942 |
| ilfd_tracking | ss | ≥ -3 and ≤ 3 | % | -1.219 | 1.781 | -1.34 | 1.66 | -0.121 |
| ilfd_tracking | ff | ≥ -3 and ≤ 3 | % | 0.5687 | 2.431 | 0.4512 | 2.549 | +0.117 |
| bias_settling | tt | ≤ 0.1 | % | 0.00145 | 0.09855 | 0.001494 | 0.09851 | -4.4e-05 |
| bias_settling | ss | ≤ 0.1 | % | 0.01376 | 0.08624 | 0.01405 | 0.08595 | -0.00029 |
| bias_settling | ff | ≤ 0.1 | % | 0.0001405 | 0.09986 | 0.0001378 | 0.09986 | +2.7e-06 |
| settled_vctrl | tt | ≥ -2 and ≤ 2 | mV | -0.1275 | 1.873 | -0.1118 | 1.888 | +0.0157 |
| settled_vctrl | ss | ≥ -2 and ≤ 2 | mV | 0.005048 | 1.995 | 0.05531 | 1.945 | -0.0503 |
| settled_vctrl | ff | ≥ -2 and ≤ 2 | mV | 0.1768 | 1.823 | 0.2268 | 1.773 | -0.05 |

Rows that leave their limit or lose more than a tenth of their margin at 0.30 fF: jitter at ff (-0.039), static_phase_error at tt (-2.12), model_agreement at tt (-1.58), model_agreement at ff (-1.37).

## Budgets

The architecture's budgets that a bench prints a figure for, with margin and move as above. The detector's reset pulse of 40 to 100 ps is its sizing rule in the table of analog blocks. The other budgets of the architecture are not printed by these benches. Misses under the doubled load and the attempts on them are kept as notes in doc/failures/.

| Quantity | Figure | Budget | Corner | 0.15 fF | Margin | 0.30 fF | Margin | Move |
|---|---|---|---|---|---|---|---|---|
| band 0 at 0.70·VDD | blocks.f_high_ghz | ≥ 6.3 | tt | 8.342 | 2.042 | 8.272 | 1.972 | -0.0696 |
| band 0 at 0.70·VDD | blocks.f_high_ghz | ≥ 6.3 | ss | 7.12 | 0.8201 | 7.052 | 0.752 | -0.0682 |
| band 0 at 0.70·VDD | blocks.f_high_ghz | ≥ 6.3 | ff | 9.545 | 3.245 | 9.478 | 3.178 | -0.0664 |
| band 31 at 0.30·VDD | blocks.f_low_ghz | ≤ 3.8 | tt | 2.764 | 1.036 | 2.765 | 1.035 | -0.00109 |
| band 31 at 0.30·VDD | blocks.f_low_ghz | ≤ 3.8 | ss | 2.113 | 1.687 | 2.114 | 1.686 | -0.00069 |
| band 31 at 0.30·VDD | blocks.f_low_ghz | ≤ 3.8 | ff | 3.589 | 0.2115 | 3.59 | 0.2098 | -0.00169 |
| ILFD locking range above the input | blocks.ilfd_lock_high_pct | ≥ 11 | tt | 16.58 | 5.58 | 16.6 | 5.6 | +0.02 |
| ILFD locking range above the input | blocks.ilfd_lock_high_pct | ≥ 11 | ss | 13.6 | 2.6 | 13.56 | 2.56 | -0.04 |
| ILFD locking range above the input | blocks.ilfd_lock_high_pct | ≥ 11 | ff | 18.38 | 7.38 | 18.66 | 7.66 | +0.28 |
| ILFD locking range below the input | blocks.ilfd_lock_low_pct | ≤ -11 | tt | -38.45 | 27.45 | -38.49 | 27.49 | +0.04 |
| ILFD locking range below the input | blocks.ilfd_lock_low_pct | ≤ -11 | ss | -31.84 | 20.84 | -31.88 | 20.88 | +0.04 |
| ILFD locking range below the input | blocks.ilfd_lock_low_pct | ≤ -11 | ff | -43.88 | 32.88 | -43.92 | 32.92 | +0.04 |
| pump code current sigma | blocks.pump_sigma_pct | ≤ 1.4 | tt | 0.8355 | 0.5645 | 0.8355 | 0.5645 | +0 |
| pump code current sigma | blocks.pump_sigma_pct | ≤ 1.4 | ss | 0.8641 | 0.5359 | 0.8641 | 0.5359 | +0 |
| pump code current sigma | blocks.pump_sigma_pct | ≤ 1.4 | ff | 0.8485 | 0.5515 | 0.8485 | 0.5515 | +0 |
| phase margin | blocks.phase_margin_deg | ≥ 58 | tt | 61.24 | 3.238 | 61.24 | 3.244 | +0.0055 |
| phase margin | blocks.phase_margin_deg | ≥ 58 | ss | 58.27 | 0.2678 | 58.25 | 0.2547 | -0.0131 |
| phase margin | blocks.phase_margin_deg | ≥ 58 | ff | 62.52 | 4.524 | 62.53 | 4.53 | +0.0055 |
| lock time | blocks.lock_time_us | ≤ 4 | tt | 2.984 | 1.016 | 3.048 | 0.9523 | -0.0641 |
| lock time | blocks.lock_time_us | ≤ 4 | ss | 3.169 | 0.831 | 3.163 | 0.8365 | +0.0055 |
| lock time | blocks.lock_time_us | ≤ 4 | ff | 2.938 | 1.062 | 2.97 | 1.03 | -0.0318 |
| reference spur | loop.ref_spur_dbc | ≤ -45 | tt | -56.73 | 11.73 | -57.49 | 12.49 | +0.76 |
| reference spur | loop.ref_spur_dbc | ≤ -45 | ss | -57.9 | 12.9 | -57.41 | 12.41 | -0.49 |
| reference spur | loop.ref_spur_dbc | ≤ -45 | ff | -57.35 | 12.35 | -56.54 | 11.54 | -0.81 |
| power at 6 GHz | loop.power_mw | ≤ 4.15 | tt | 2.173 | 1.977 | 2.185 | 1.965 | -0.012 |
| static phase error | loop.static_phase_error_ps | ≤ 10 | tt | 5.314 | 4.686 | 7.436 | 2.564 | -2.12 |
| static phase error | loop.static_phase_error_ps | ≤ 10 | ss | 0.8454 | 9.155 | 0.3491 | 9.651 | +0.496 |
| static phase error | loop.static_phase_error_ps | ≤ 10 | ff | 1.43 | 8.57 | 2.37 | 7.63 | -0.94 |
| model against transistors | loop.agreement_pct | ≤ 10 | tt | 17.04 | -7.04 | 18.62 | -8.62 | -1.58 |
| model against transistors | loop.agreement_pct | ≤ 10 | ss | 11.78 | -1.78 | 12.14 | -2.14 | -0.36 |
| model against transistors | loop.agreement_pct | ≤ 10 | ff | 15.06 | -5.06 | 16.43 | -6.43 | -1.37 |
| detector reset pulse | blocks.pfd_pulse_ps | ≥ 40 and ≤ 100 | tt | 62.82 | 22.82 | 76.05 | 23.95 | +1.13 |
| detector reset pulse | blocks.pfd_pulse_ps | ≥ 40 and ≤ 100 | ss | 86.47 | 13.53 | 93.98 | 6.02 | -7.51 |
| detector reset pulse | blocks.pfd_pulse_ps | ≥ 40 and ≤ 100 | ff | 45.01 | 5.01 | 53.96 | 13.96 | +8.95 |

Budgets that are left or lose more than a tenth of their margin at 0.30 fF: static phase error at tt (-2.12), static phase error at ff (-0.94), model against transistors at tt (-1.58), model against transistors at ss (-0.36), model against transistors at ff (-1.37), detector reset pulse at ss (-7.51).

## Verdicts

Signoff's verdict of each row over the three corners, as signoff sim printed it. Because --corner puts tt, ss and ff in place of each row's own corners, the verdicts of lock_typical and power cover ss and ff too, while the rows table above lists them at tt alone.

| Row | 0.15 fF | 0.30 fF |
|---|---|---|
| range_low | met on the schematic | met on the schematic |
| range_high | met on the schematic | met on the schematic |
| band_overlap | met on the schematic | met on the schematic |
| divider_lock_low | met on the schematic | met on the schematic |
| divider_lock_high | met on the schematic | met on the schematic |
| pump_span | met on the schematic | met on the schematic |
| pump_step_low | met on the schematic | met on the schematic |
| pump_step_high | met on the schematic | met on the schematic |
| bandwidth_low | met on the schematic | met on the schematic |
| bandwidth_high | met on the schematic | met on the schematic |
| phase_margin | met on the schematic | met on the schematic |
| jitter | missed on the schematic | missed on the schematic |
| lock_time | met on the schematic | met on the schematic |
| lock_typical | met on the schematic | met on the schematic |
| lock | met on the schematic | met on the schematic |
| ref_spur | met on the schematic | met on the schematic |
| power | met on the schematic | met on the schematic |
| static_phase_error | met on the schematic | met on the schematic |
| model_agreement | met on the schematic | met on the schematic |
| ilfd_tracking | met on the schematic | met on the schematic |
| bias_settling | met on the schematic | met on the schematic |
| settled_vctrl | met on the schematic | met on the schematic |

## Rows outside the wire load

| Row | Bench | Why the wire load does not reach it |
|---|---|---|
| logic_bench | logic | simulated with the model alone, at no corner and no wire load |
| logic_cal_fail | logic | simulated with the model alone, at no corner and no wire load |
| logic_reset | logic | simulated with the model alone, at no corner and no wire load |
| bringup | logic | simulated with the model alone, at no corner and no wire load |
| flow_setup_slack | flow | no bench of this name yet, so not measured at either load |
| flow_hold_slack | flow | no bench of this name yet, so not measured at either load |
| flow_violations | flow | no bench of this name yet, so not measured at either load |

The bring-up row and the rows of the flow are not measured at any load yet, because their code is not built (signoff/pending).

## Runs

| Load | Command | Circuits | CPU-minutes of signoff sim |
|---|---|---|---|
| 0.15 fF | `signoff sim signoff/hebilock.toml loop blocks divider_low divider_high --corner tt,ss,ff --at cwire=1.50e-16 -j 2 --out build/wireload/cwire_0.15` | commit 38f4df0 | 81 |
| 0.30 fF | `signoff sim signoff/hebilock.toml loop blocks divider_low divider_high --corner tt,ss,ff --at cwire=3.00e-16 -j 2 --out build/wireload/cwire_0.30` | commit 38f4df0 | 84 |
| 0.15 fF | `signoff sim signoff/hebilock.toml loop --corner ss -j 1 --out build/pfd3/loop_ss_0.15` | the detector of doc/failures/pfd-steering-order.md | 18.6 |
| 0.30 fF | `signoff sim signoff/hebilock.toml loop --corner ss --at cwire=3e-16 -j 1 --out build/pfd3/loop_ss_0.30` | the detector of doc/failures/pfd-steering-order.md | 16.6 |
| 0.15 fF | `signoff sim signoff/hebilock.toml blocks --corner ss -j 1 --out build/pfd3/blocks_ss_0.15` | the detector of doc/failures/pfd-steering-order.md | 6.1 |
| 0.30 fF | `signoff sim signoff/hebilock.toml blocks --corner ss --at cwire=3e-16 -j 1 --out build/pfd3/blocks_ss_0.30` | the detector of doc/failures/pfd-steering-order.md | 6.0 |

The loop and blocks benches at ss were rerun at both loads on the detector of doc/failures/pfd-steering-order.md, and every cell of those two benches at ss on this page comes from those four runs. Every other cell comes from commit 38f4df0, so the loop and blocks benches at tt and ff are those of the detector before. On the new detector the pulse deck gives 42.9 to 95.3 ps at tt, ss and ff at both loads (doc/failures/pfd-steering-order.md).

CPU-minutes of each bench at each corner, from the CPU figures that the bench prints (blocks_cpu_s with model_cpu_s, bench_cpu_s, divider_cpu_s).

| Bench | Corner | 0.15 fF | 0.30 fF |
|---|---|---|---|
| loop | tt | 15.6 | 16.3 |
| loop | ss | 18.5 | 16.5 |
| loop | ff | 16.3 | 17.0 |
| blocks | tt | 5.2 | 5.2 |
| blocks | ss | 5.0 | 5.0 |
| blocks | ff | 7.8 | 7.7 |
| divider_low | tt | 2.0 | 2.0 |
| divider_low | ss | 1.8 | 1.7 |
| divider_low | ff | 2.8 | 2.5 |
| divider_high | tt | 2.2 | 2.1 |
| divider_high | ss | 1.9 | 1.9 |
| divider_high | ff | 2.4 | 2.5 |

## Bench figures

Every figure that the benches printed, rows and budgets alike, with its change from 0.15 fF to 0.30 fF.

| Bench | Corner | Figure | 0.15 fF | 0.30 fF | Change |
|---|---|---|---|---|---|
| loop | tt | agreement_pct | 17.04 | 18.62 | +1.58 |
| loop | tt | bench_cpu_s | 936.3 | 975.3 | +39 |
| loop | tt | bench_icp_code | 5 | 5 | +0 |
| loop | tt | bench_vctrl_v | 0.3739 | 0.3802 | +0.00622 |
| loop | tt | blocks_cpu_s | 141.2 | 148.8 | +7.64 |
| loop | tt | first_feedback_phase_ps | -0.09916 | 0.03377 | +0.133 |
| loop | tt | gain_count_high | 3136 | 3125 | -11 |
| loop | tt | gain_count_low | 2930 | 2920 | -10 |
| loop | tt | lock_down_ua | 43.7 | 43.68 | -0.028 |
| loop | tt | lock_error_ppm | 18.12 | 19.21 | +1.09 |
| loop | tt | lock_up_ua | 43.72 | 43.69 | -0.029 |
| loop | tt | logic_icp_code | 5 | 5 | +0 |
| loop | tt | loop_cpu_s | 735.2 | 764.4 | +29.2 |
| loop | tt | loop_cpu_s_per_100ns | 167.1 | 173.7 | +6.65 |
| loop | tt | model_path_skew_ps | -2.892 | -3.895 | -1 |
| loop | tt | model_pump_offset_ps | -0.01955 | -0.02351 | -0.00396 |
| loop | tt | model_settled_offset_ps | -1.527 | -2.447 | -0.92 |
| loop | tt | open_loop_cpu_s | 59.79 | 61.81 | +2.02 |
| loop | tt | open_loop_ghz | 5.988 | 5.98 | -0.00791 |
| loop | tt | overshoot_ps | 2.751 | 0.9548 | -1.8 |
| loop | tt | peak_after_step_ps | -107.2 | -108.3 | -1.1 |
| loop | tt | pfd_pulse_ps | 62.82 | 76.05 | +13.2 |
| loop | tt | phase_before_step_ps | -5.319 | -5.976 | -0.657 |
| loop | tt | power_mw | 2.173 | 2.185 | +0.012 |
| loop | tt | preset_band | 6 | 6 | +0 |
| loop | tt | preset_gain_ghz_per_v | 3.682 | 3.646 | -0.0358 |
| loop | tt | preset_icp_code | 5 | 5 | +0 |
| loop | tt | preset_icp_ua | 43.82 | 43.82 | +0 |
| loop | tt | preset_vctrl_v | 0.3771 | 0.3855 | +0.00842 |
| loop | tt | ref_spur_dbc | -56.73 | -57.49 | -0.76 |
| loop | tt | settle_1ps_ns | 288.1 | 280.2 | -7.9 |
| loop | tt | settled_vctrl_v | 0.377 | 0.3854 | +0.00843 |
| loop | tt | static_phase_error_ps | 5.314 | 7.436 | +2.12 |
| loop | tt | trim_relative_current | 2.154 | 2.146 | -0.0078 |
| loop | tt | vctrl_offset_mv | -0.1275 | -0.1118 | +0.0157 |
| loop | tt | zero_charge_skew_ps | -2.912 | -3.918 | -1.01 |
| loop | ss | agreement_pct | 11.78 | 12.14 | +0.36 |
| loop | ss | bench_cpu_s | 1113 | 990.7 | -122 |
| loop | ss | bench_icp_code | 6 | 6 | +0 |
| loop | ss | bench_vctrl_v | 0.349 | 0.362 | +0.0131 |
| loop | ss | blocks_cpu_s | 162.2 | 163.7 | +1.45 |
| loop | ss | first_feedback_phase_ps | -0.004856 | 0.06068 | +0.0655 |
| loop | ss | gain_count_high | 3136 | 3115 | -21 |
| loop | ss | gain_count_low | 2964 | 2945 | -19 |
| loop | ss | lock_down_ua | 42.57 | 42.5 | -0.068 |
| loop | ss | lock_error_ppm | 12.96 | 12.58 | -0.38 |
| loop | ss | lock_up_ua | 42.76 | 42.69 | -0.07 |
| loop | ss | logic_icp_code | 6 | 6 | +0 |
| loop | ss | loop_cpu_s | 885.9 | 761.2 | -125 |
| loop | ss | loop_cpu_s_per_100ns | 201.4 | 173 | -28.4 |
| loop | ss | model_path_skew_ps | -0.3425 | -0.8976 | -0.555 |
| loop | ss | model_pump_offset_ps | -0.3727 | -0.3986 | -0.0259 |
| loop | ss | model_settled_offset_ps | 1.114 | 0.6793 | -0.435 |
| loop | ss | open_loop_cpu_s | 64.5 | 65.66 | +1.17 |
| loop | ss | open_loop_ghz | 5.98 | 5.969 | -0.01 |
| loop | ss | overshoot_ps | 8.557 | 8.214 | -0.343 |
| loop | ss | peak_after_step_ps | -100.7 | -101 | -0.3 |
| loop | ss | pfd_pulse_ps | 86.47 | 93.98 | +7.51 |
| loop | ss | phase_before_step_ps | 0.2482 | 0.2626 | +0.0144 |
| loop | ss | power_mw | 1.686 | 1.699 | +0.013 |
| loop | ss | preset_band | 2 | 2 | +0 |
| loop | ss | preset_gain_ghz_per_v | 3.283 | 3.248 | -0.035 |
| loop | ss | preset_icp_code | 6 | 6 | +0 |
| loop | ss | preset_icp_ua | 42.74 | 42.74 | +0 |
| loop | ss | preset_vctrl_v | 0.3552 | 0.3715 | +0.0162 |
| loop | ss | ref_spur_dbc | -57.9 | -57.41 | +0.49 |
| loop | ss | settle_1ps_ns | 280.3 | 284.3 | +4 |
| loop | ss | settled_vctrl_v | 0.3552 | 0.3715 | +0.0163 |
| loop | ss | static_phase_error_ps | 0.8454 | 0.3491 | -0.496 |
| loop | ss | trim_relative_current | 2.602 | 2.587 | -0.0147 |
| loop | ss | vctrl_offset_mv | 0.005048 | 0.05531 | +0.0503 |
| loop | ss | zero_charge_skew_ps | -0.7152 | -1.296 | -0.581 |
| loop | ff | agreement_pct | 15.06 | 16.43 | +1.37 |
| loop | ff | bench_cpu_s | 975.5 | 1020 | +44.7 |
| loop | ff | bench_icp_code | 3 | 3 | +0 |
| loop | ff | bench_vctrl_v | 0.344 | 0.3468 | +0.00281 |
| loop | ff | blocks_cpu_s | 147.1 | 162.9 | +15.8 |
| loop | ff | first_feedback_phase_ps | 0.116 | -0.1696 | -0.286 |
| loop | ff | gain_count_high | 3236 | 3231 | -5 |
| loop | ff | gain_count_low | 2986 | 2982 | -4 |
| loop | ff | lock_down_ua | 46.22 | 46.21 | -0.014 |
| loop | ff | lock_error_ppm | 37.95 | 25.74 | -12.2 |
| loop | ff | lock_up_ua | 46.24 | 46.22 | -0.014 |
| loop | ff | logic_icp_code | 4 | 4 | +0 |
| loop | ff | loop_cpu_s | 759.9 | 796 | +36.1 |
| loop | ff | loop_cpu_s_per_100ns | 172.7 | 180.9 | +8.21 |
| loop | ff | model_path_skew_ps | 0.291 | -0.2253 | -0.516 |
| loop | ff | model_pump_offset_ps | -0.01266 | -0.0153 | -0.00264 |
| loop | ff | model_settled_offset_ps | 1.031 | 0.5478 | -0.483 |
| loop | ff | open_loop_cpu_s | 68.47 | 61.2 | -7.27 |
| loop | ff | open_loop_ghz | 5.961 | 5.956 | -0.00503 |
| loop | ff | overshoot_ps | 12.89 | 12.37 | -0.52 |
| loop | ff | peak_after_step_ps | -100.3 | -101.4 | -1.1 |
| loop | ff | pfd_pulse_ps | 45.01 | 53.96 | +8.95 |
| loop | ff | phase_before_step_ps | -0.3347 | -1.205 | -0.87 |
| loop | ff | power_mw | 2.919 | 2.931 | +0.012 |
| loop | ff | preset_band | 11 | 11 | +0 |
| loop | ff | preset_gain_ghz_per_v | 4.238 | 4.243 | +0.005 |
| loop | ff | preset_icp_code | 4 | 4 | +0 |
| loop | ff | preset_icp_ua | 46.11 | 46.11 | +0 |
| loop | ff | preset_vctrl_v | 0.3531 | 0.3571 | +0.00398 |
| loop | ff | ref_spur_dbc | -57.35 | -56.54 | +0.81 |
| loop | ff | settle_1ps_ns | 308.1 | 284.1 | -24 |
| loop | ff | settled_vctrl_v | 0.3533 | 0.3573 | +0.00403 |
| loop | ff | static_phase_error_ps | 1.43 | 2.37 | +0.94 |
| loop | ff | trim_relative_current | 1.871 | 1.875 | +0.0037 |
| loop | ff | vctrl_offset_mv | 0.1768 | 0.2268 | +0.05 |
| loop | ff | zero_charge_skew_ps | 0.2783 | -0.2406 | -0.519 |
| blocks | tt | band_overlap_pct | 69.72 | 69.94 | +0.222 |
| blocks | tt | bandwidth_max_mhz | 8.738 | 8.735 | -0.00326 |
| blocks | tt | bandwidth_min_mhz | 6.747 | 6.751 | +0.00336 |
| blocks | tt | bias_cpu_s | 16.59 | 16.53 | -0.0627 |
| blocks | tt | bias_delay_ns | 0 | 0 | +0 |
| blocks | tt | bias_noise_cpu_s | 0.5831 | 0.7331 | +0.15 |
| blocks | tt | bias_settling_pct | 0.00145 | 0.001494 | +4.4e-05 |
| blocks | tt | bias_tau_ns | 9.965 | 9.987 | +0.022 |
| blocks | tt | blocks_cpu_s | 301.1 | 299.1 | -2.05 |
| blocks | tt | f_high_ghz | 8.342 | 8.272 | -0.0696 |
| blocks | tt | f_low_ghz | 2.764 | 2.765 | +0.00109 |
| blocks | tt | flicker_corner_khz | 254.9 | 257 | +2.1 |
| blocks | tt | frozen_cpu_s | 3.243 | 3.135 | -0.108 |
| blocks | tt | frozen_points_dropped | 0 | 0 | +0 |
| blocks | tt | ibias_ua | 10.01 | 10.01 | +0 |
| blocks | tt | ilfd_lock_high_beyond | 0 | 0 | +0 |
| blocks | tt | ilfd_lock_high_pct | 16.58 | 16.6 | +0.02 |
| blocks | tt | ilfd_lock_low_beyond | 1 | 1 | +0 |
| blocks | tt | ilfd_lock_low_pct | -38.45 | -38.49 | -0.04 |
| blocks | tt | isf_cpu_s | 53.75 | 53.3 | -0.45 |
| blocks | tt | isf_fit_residual_ps | 0.04819 | 0.04636 | -0.00183 |
| blocks | tt | isf_kvco_ghz_per_v | 3.701 | 3.678 | -0.023 |
| blocks | tt | jitter_ps | 6.205 | 6.127 | -0.078 |
| blocks | tt | jitter_ratio | 16 | 16 | +0 |
| blocks | tt | lock_edge_cpu_s | 54.55 | 52.61 | -1.94 |
| blocks | tt | lock_time_ratio0_us | 2.929 | 2.841 | -0.088 |
| blocks | tt | lock_time_ratio1_us | 2.797 | 3.01 | +0.212 |
| blocks | tt | lock_time_ratio2_us | 2.984 | 2.961 | -0.0226 |
| blocks | tt | lock_time_ratio3_us | 2.829 | 3.048 | +0.218 |
| blocks | tt | lock_time_ratio4_us | 2.92 | 2.977 | +0.0564 |
| blocks | tt | lock_time_us | 2.984 | 3.048 | +0.0641 |
| blocks | tt | model_cpu_s | 12.81 | 12.4 | -0.404 |
| blocks | tt | model_warnings | 0 | 5 | +5 |
| blocks | tt | noise_cpu_s | 57.86 | 57.46 | -0.4 |
| blocks | tt | oscillator_cpu_s | 73.87 | 73.78 | -0.0927 |
| blocks | tt | pfd_cpu_s | 3.893 | 3.946 | +0.0529 |
| blocks | tt | pfd_pulse_ps | 62.82 | 76.05 | +13.2 |
| blocks | tt | phase_margin_deg | 61.24 | 61.24 | +0.0055 |
| blocks | tt | phase_noise_10mhz_dbc | -88.89 | -89 | -0.11 |
| blocks | tt | phase_noise_1mhz_dbc | -89.99 | -90.13 | -0.14 |
| blocks | tt | pump_cpu_s | 11.68 | 11.72 | +0.0413 |
| blocks | tt | pump_filter_jitter_ps | 0.6074 | 0.6167 | +0.0093 |
| blocks | tt | pump_mismatch_worst_pct | 0.09658 | 0.09658 | +0 |
| blocks | tt | pump_noise_cpu_s | 0.2874 | 0.2957 | +0.0083 |
| blocks | tt | pump_seed_cpu_s | 79.21 | 79.17 | -0.0443 |
| blocks | tt | pump_sigma_other_pct | 0.834 | 0.834 | +0 |
| blocks | tt | pump_sigma_pct | 0.8355 | 0.8355 | +0 |
| blocks | tt | pump_span | 10.29 | 10.29 | +0 |
| blocks | tt | pump_step_max_pct | 16.97 | 16.97 | +0 |
| blocks | tt | pump_step_min_pct | 16.73 | 16.73 | +0 |
| blocks | tt | share_bias_pct | 95.96 | 95.83 | -0.13 |
| blocks | tt | share_filter_pct | 0.8348 | 0.8594 | +0.0246 |
| blocks | tt | share_pump_pct | 0.1232 | 0.1536 | +0.0304 |
| blocks | tt | share_ring_flicker_pct | 0.1352 | 0.1396 | +0.0044 |
| blocks | tt | share_ring_thermal_pct | 2.942 | 3.02 | +0.078 |
| blocks | tt | tracking_b0_v30_pct | 0.01139 | -0.1566 | -0.168 |
| blocks | tt | tracking_b0_v50_pct | 0.01835 | -0.1485 | -0.167 |
| blocks | tt | tracking_b0_v70_pct | 0.08002 | -0.09161 | -0.172 |
| blocks | tt | tracking_b15_v30_pct | -0.3178 | -0.4134 | -0.0956 |
| blocks | tt | tracking_b15_v50_pct | -0.4074 | -0.501 | -0.0936 |
| blocks | tt | tracking_b15_v70_pct | -0.4875 | -0.5817 | -0.0942 |
| blocks | tt | tracking_b31_v30_pct | 0.1219 | 0.05358 | -0.0683 |
| blocks | tt | tracking_b31_v50_pct | 0.04594 | -0.02127 | -0.0672 |
| blocks | tt | tracking_b31_v70_pct | -0.01353 | -0.0805 | -0.067 |
| blocks | tt | tracking_cpu_s | 61.32 | 61.31 | -0.0063 |
| blocks | tt | tracking_worst_pct | -0.4875 | -0.5817 | -0.0942 |
| blocks | tt | unlocked_ratios | 0 | 0 | +0 |
| blocks | tt | vco_jitter_ps | 6.176 | 6.096 | -0.08 |
| blocks | tt | vco_phase_noise_1mhz_dbc | -69.35 | -69.45 | -0.1 |
| blocks | ss | band_overlap_pct | 55.24 | 56.66 | +1.42 |
| blocks | ss | bandwidth_max_mhz | 8.937 | 8.943 | +0.00585 |
| blocks | ss | bandwidth_min_mhz | 6.278 | 6.272 | -0.00622 |
| blocks | ss | bias_cpu_s | 18.88 | 16.27 | -2.61 |
| blocks | ss | bias_delay_ns | 0 | 0 | +0 |
| blocks | ss | bias_noise_cpu_s | 0.5903 | 0.5671 | -0.0232 |
| blocks | ss | bias_settling_pct | 0.01376 | 0.01405 | +0.00029 |
| blocks | ss | bias_tau_ns | 11.96 | 11.98 | +0.02 |
| blocks | ss | blocks_cpu_s | 288.4 | 283.2 | -5.14 |
| blocks | ss | f_high_ghz | 7.12 | 7.052 | -0.0682 |
| blocks | ss | f_low_ghz | 2.113 | 2.114 | +0.00069 |
| blocks | ss | flicker_corner_khz | 165.3 | 163.7 | -1.6 |
| blocks | ss | frozen_cpu_s | 1.772 | 1.658 | -0.114 |
| blocks | ss | frozen_points_dropped | 0 | 0 | +0 |
| blocks | ss | ibias_ua | 8.271 | 8.271 | +0 |
| blocks | ss | ilfd_lock_high_beyond | 0 | 0 | +0 |
| blocks | ss | ilfd_lock_high_pct | 13.6 | 13.56 | -0.04 |
| blocks | ss | ilfd_lock_low_beyond | 1 | 1 | +0 |
| blocks | ss | ilfd_lock_low_pct | -31.84 | -31.88 | -0.04 |
| blocks | ss | isf_cpu_s | 59.26 | 55.74 | -3.52 |
| blocks | ss | isf_fit_residual_ps | 0.04078 | 0.05122 | +0.0104 |
| blocks | ss | isf_kvco_ghz_per_v | 3.159 | 3.114 | -0.045 |
| blocks | ss | jitter_ps | 7.757 | 7.638 | -0.119 |
| blocks | ss | jitter_ratio | 22 | 22 | +0 |
| blocks | ss | lock_edge_cpu_s | 58.96 | 57.18 | -1.78 |
| blocks | ss | lock_time_ratio0_us | 2.996 | 3.163 | +0.168 |
| blocks | ss | lock_time_ratio1_us | 3.169 | 3.116 | -0.0529 |
| blocks | ss | lock_time_ratio2_us | 2.769 | 2.857 | +0.0878 |
| blocks | ss | lock_time_ratio3_us | 3.088 | 2.816 | -0.272 |
| blocks | ss | lock_time_ratio4_us | 3.024 | 3.035 | +0.0115 |
| blocks | ss | lock_time_us | 3.169 | 3.163 | -0.0055 |
| blocks | ss | model_cpu_s | 13.5 | 15.7 | +2.2 |
| blocks | ss | model_warnings | 3 | 11 | +8 |
| blocks | ss | noise_cpu_s | 61.81 | 58.15 | -3.65 |
| blocks | ss | oscillator_cpu_s | 82.44 | 91.59 | +9.15 |
| blocks | ss | pfd_cpu_s | 5.055 | 4.019 | -1.04 |
| blocks | ss | pfd_pulse_ps | 86.47 | 93.98 | +7.51 |
| blocks | ss | phase_margin_deg | 58.27 | 58.25 | -0.0131 |
| blocks | ss | phase_noise_10mhz_dbc | -86.94 | -87.04 | -0.1 |
| blocks | ss | phase_noise_1mhz_dbc | -87.22 | -87.44 | -0.22 |
| blocks | ss | pump_cpu_s | 8.853 | 7.51 | -1.34 |
| blocks | ss | pump_filter_jitter_ps | 0.6585 | 0.6694 | +0.0109 |
| blocks | ss | pump_mismatch_worst_pct | 0.5762 | 0.5762 | +0 |
| blocks | ss | pump_noise_cpu_s | 0.1793 | 0.1922 | +0.0129 |
| blocks | ss | pump_seed_cpu_s | 36.41 | 35.61 | -0.805 |
| blocks | ss | pump_sigma_other_pct | 0.7985 | 0.7985 | +0 |
| blocks | ss | pump_sigma_pct | 0.8641 | 0.8641 | +0 |
| blocks | ss | pump_span | 10.1 | 10.1 | +0 |
| blocks | ss | pump_step_max_pct | 17.6 | 17.6 | +0 |
| blocks | ss | pump_step_min_pct | 16.33 | 16.33 | +0 |
| blocks | ss | share_bias_pct | 94.9 | 94.71 | -0.19 |
| blocks | ss | share_filter_pct | 0.6063 | 0.6379 | +0.0316 |
| blocks | ss | share_pump_pct | 0.1142 | 0.1303 | +0.0161 |
| blocks | ss | share_ring_flicker_pct | 0.137 | 0.1382 | +0.0012 |
| blocks | ss | share_ring_thermal_pct | 4.241 | 4.384 | +0.143 |
| blocks | ss | tracking_b0_v30_pct | -0.8509 | -1.079 | -0.228 |
| blocks | ss | tracking_b0_v50_pct | -0.867 | -1.096 | -0.229 |
| blocks | ss | tracking_b0_v70_pct | -0.8444 | -1.075 | -0.231 |
| blocks | ss | tracking_b15_v30_pct | -0.9994 | -1.121 | -0.122 |
| blocks | ss | tracking_b15_v50_pct | -1.099 | -1.221 | -0.122 |
| blocks | ss | tracking_b15_v70_pct | -1.219 | -1.34 | -0.121 |
| blocks | ss | tracking_b31_v30_pct | -0.347 | -0.4307 | -0.0837 |
| blocks | ss | tracking_b31_v50_pct | -0.4142 | -0.4971 | -0.0829 |
| blocks | ss | tracking_b31_v70_pct | -0.4914 | -0.5747 | -0.0833 |
| blocks | ss | tracking_cpu_s | 77.78 | 71.07 | -6.71 |
| blocks | ss | tracking_worst_pct | -1.219 | -1.34 | -0.121 |
| blocks | ss | unlocked_ratios | 0 | 0 | +0 |
| blocks | ss | vco_jitter_ps | 7.729 | 7.609 | -0.12 |
| blocks | ss | vco_phase_noise_1mhz_dbc | -67.4 | -67.46 | -0.06 |
| blocks | ff | band_overlap_pct | 80.38 | 79.8 | -0.576 |
| blocks | ff | bandwidth_max_mhz | 8.953 | 8.948 | -0.00493 |
| blocks | ff | bandwidth_min_mhz | 6.775 | 6.78 | +0.005 |
| blocks | ff | bias_cpu_s | 16.66 | 16.59 | -0.0726 |
| blocks | ff | bias_delay_ns | 1.388 | 1.372 | -0.016 |
| blocks | ff | bias_noise_cpu_s | 0.7268 | 0.8789 | +0.152 |
| blocks | ff | bias_settling_pct | 0.0001405 | 0.0001378 | -2.7e-06 |
| blocks | ff | bias_tau_ns | 7.293 | 7.309 | +0.016 |
| blocks | ff | blocks_cpu_s | 454.3 | 446.2 | -8.14 |
| blocks | ff | f_high_ghz | 9.545 | 9.478 | -0.0664 |
| blocks | ff | f_low_ghz | 3.589 | 3.59 | +0.00169 |
| blocks | ff | flicker_corner_khz | 282.7 | 284 | +1.3 |
| blocks | ff | frozen_cpu_s | 3.438 | 2.848 | -0.59 |
| blocks | ff | frozen_points_dropped | 1 | 0 | -1 |
| blocks | ff | ibias_ua | 12.36 | 12.36 | +0 |
| blocks | ff | ilfd_lock_high_beyond | 0 | 0 | +0 |
| blocks | ff | ilfd_lock_high_pct | 18.38 | 18.66 | +0.28 |
| blocks | ff | ilfd_lock_low_beyond | 1 | 1 | +0 |
| blocks | ff | ilfd_lock_low_pct | -43.88 | -43.92 | -0.04 |
| blocks | ff | isf_cpu_s | 66.41 | 55.93 | -10.5 |
| blocks | ff | isf_fit_residual_ps | 0.01995 | 0.01934 | -0.00061 |
| blocks | ff | isf_kvco_ghz_per_v | 4.103 | 4.123 | +0.02 |
| blocks | ff | jitter_ps | 5.028 | 5.067 | +0.039 |
| blocks | ff | jitter_ratio | 18 | 16 | -2 |
| blocks | ff | lock_edge_cpu_s | 106.4 | 101.5 | -4.93 |
| blocks | ff | lock_time_ratio0_us | 2.925 | 2.821 | -0.104 |
| blocks | ff | lock_time_ratio1_us | 2.805 | 2.904 | +0.0982 |
| blocks | ff | lock_time_ratio2_us | 2.908 | 2.912 | +0.0038 |
| blocks | ff | lock_time_ratio3_us | 2.938 | 2.97 | +0.0318 |
| blocks | ff | lock_time_ratio4_us | 2.868 | 2.824 | -0.0436 |
| blocks | ff | lock_time_us | 2.938 | 2.97 | +0.0318 |
| blocks | ff | model_cpu_s | 14.04 | 12.83 | -1.21 |
| blocks | ff | model_warnings | 11 | 8 | -3 |
| blocks | ff | noise_cpu_s | 71.31 | 60.02 | -11.3 |
| blocks | ff | oscillator_cpu_s | 76.77 | 75.89 | -0.877 |
| blocks | ff | pfd_cpu_s | 4.303 | 4.015 | -0.288 |
| blocks | ff | pfd_pulse_ps | 45.01 | 53.96 | +8.95 |
| blocks | ff | phase_margin_deg | 62.52 | 62.53 | +0.0055 |
| blocks | ff | phase_noise_10mhz_dbc | -90.88 | -90.85 | +0.03 |
| blocks | ff | phase_noise_1mhz_dbc | -92.95 | -92.93 | +0.02 |
| blocks | ff | pump_cpu_s | 15.9 | 16.09 | +0.193 |
| blocks | ff | pump_filter_jitter_ps | 0.5364 | 0.5384 | +0.002 |
| blocks | ff | pump_mismatch_worst_pct | 0.06498 | 0.06498 | +0 |
| blocks | ff | pump_noise_cpu_s | 0.7344 | 0.361 | -0.373 |
| blocks | ff | pump_seed_cpu_s | 171.2 | 169.4 | -1.76 |
| blocks | ff | pump_sigma_other_pct | 0.8434 | 0.8434 | +0 |
| blocks | ff | pump_sigma_pct | 0.8485 | 0.8485 | +0 |
| blocks | ff | pump_span | 10.33 | 10.33 | +0 |
| blocks | ff | pump_step_max_pct | 16.92 | 16.92 | +0 |
| blocks | ff | pump_step_min_pct | 16.51 | 16.51 | +0 |
| blocks | ff | share_bias_pct | 96.01 | 96.03 | +0.02 |
| blocks | ff | share_filter_pct | 1.02 | 0.992 | -0.028 |
| blocks | ff | share_pump_pct | 0.1174 | 0.1371 | +0.0197 |
| blocks | ff | share_ring_flicker_pct | 0.1333 | 0.1345 | +0.0012 |
| blocks | ff | share_ring_thermal_pct | 2.722 | 2.71 | -0.012 |
| blocks | ff | tracking_b0_v30_pct | 0.3961 | 0.2857 | -0.11 |
| blocks | ff | tracking_b0_v50_pct | 0.4214 | 0.3127 | -0.109 |
| blocks | ff | tracking_b0_v70_pct | 0.5687 | 0.4512 | -0.117 |
| blocks | ff | tracking_b15_v30_pct | 0.0903 | 0.02027 | -0.07 |
| blocks | ff | tracking_b15_v50_pct | 0.0003635 | -0.06617 | -0.0665 |
| blocks | ff | tracking_b15_v70_pct | -0.01338 | -0.08181 | -0.0684 |
| blocks | ff | tracking_b31_v30_pct | 0.3506 | 0.2988 | -0.0518 |
| blocks | ff | tracking_b31_v50_pct | 0.2685 | 0.2172 | -0.0513 |
| blocks | ff | tracking_b31_v70_pct | 0.2418 | 0.1918 | -0.05 |
| blocks | ff | tracking_cpu_s | 63.08 | 62.68 | -0.401 |
| blocks | ff | tracking_worst_pct | 0.5687 | 0.4512 | -0.117 |
| blocks | ff | unlocked_ratios | 0 | 0 | +0 |
| blocks | ff | vco_jitter_ps | 5 | 5.038 | +0.038 |
| blocks | ff | vco_phase_noise_1mhz_dbc | -71.35 | -71.32 | +0.03 |
| divider_low | tt | divider_cpu_s | 119.4 | 117.2 | -2.24 |
| divider_low | tt | fewest_steps_per_period | 24 | 23.9 | -0.1 |
| divider_low | tt | ibias_ua | 10 | 10 | +0 |
| divider_low | tt | max_step_ps | 20 | 20 | +0 |
| divider_low | tt | most_steps_per_period | 27 | 27 | +0 |
| divider_low | tt | ring_bias_n_ua | 1198 | 1198 | +0 |
| divider_low | tt | ring_bias_p_ua | 1269 | 1269 | +0 |
| divider_low | tt | seed | 101 | 101 | +0 |
| divider_low | tt | simulated_ns | 373.6 | 374.8 | +1.2 |
| divider_low | tt | time_points | 3.801e+04 | 3.792e+04 | -91 |
| divider_low | tt | unlocked_points | 0 | 0 | +0 |
| divider_low | tt | worst_drift_ui | 0.00286 | 0.002547 | -0.000313 |
| divider_low | ss | divider_cpu_s | 110.7 | 99.94 | -10.8 |
| divider_low | ss | fewest_steps_per_period | 20 | 20 | +0 |
| divider_low | ss | ibias_ua | 8.303 | 8.303 | +0 |
| divider_low | ss | max_step_ps | 20 | 20 | +0 |
| divider_low | ss | most_steps_per_period | 24.1 | 24.2 | +0.1 |
| divider_low | ss | ring_bias_n_ua | 953.4 | 953.4 | +0 |
| divider_low | ss | ring_bias_p_ua | 1031 | 1031 | +0 |
| divider_low | ss | seed | 102 | 102 | +0 |
| divider_low | ss | simulated_ns | 481.5 | 482.9 | +1.4 |
| divider_low | ss | time_points | 3.287e+04 | 3.286e+04 | -8 |
| divider_low | ss | unlocked_points | 0 | 0 | +0 |
| divider_low | ss | worst_drift_ui | 0.003649 | 0.002503 | -0.00115 |
| divider_low | ff | divider_cpu_s | 166.3 | 151.5 | -14.8 |
| divider_low | ff | fewest_steps_per_period | 28.7 | 28.5 | -0.2 |
| divider_low | ff | ibias_ua | 12.4 | 12.4 | +0 |
| divider_low | ff | max_step_ps | 20 | 20 | +0 |
| divider_low | ff | most_steps_per_period | 31.5 | 31.5 | +0 |
| divider_low | ff | ring_bias_n_ua | 1434 | 1434 | +0 |
| divider_low | ff | ring_bias_p_ua | 1500 | 1500 | +0 |
| divider_low | ff | seed | 103 | 103 | +0 |
| divider_low | ff | simulated_ns | 309.6 | 310.5 | +0.9 |
| divider_low | ff | time_points | 4.619e+04 | 4.619e+04 | +5 |
| divider_low | ff | unlocked_points | 0 | 0 | +0 |
| divider_low | ff | worst_drift_ui | 0.002243 | 0.002268 | +2.5e-05 |
| divider_high | tt | divider_cpu_s | 130.7 | 123.7 | -6.97 |
| divider_high | tt | fewest_steps_per_period | 24.1 | 24 | -0.1 |
| divider_high | tt | ibias_ua | 9.986 | 9.986 | +0 |
| divider_high | tt | max_step_ps | 20 | 20 | +0 |
| divider_high | tt | most_steps_per_period | 26.5 | 26.5 | +0 |
| divider_high | tt | ring_bias_n_ua | 1136 | 1136 | +0 |
| divider_high | tt | ring_bias_p_ua | 1283 | 1283 | +0 |
| divider_high | tt | seed | 201 | 201 | +0 |
| divider_high | tt | simulated_ns | 334.5 | 335.5 | +1 |
| divider_high | tt | time_points | 3.855e+04 | 3.848e+04 | -73 |
| divider_high | tt | unlocked_points | 0 | 0 | +0 |
| divider_high | tt | worst_drift_ui | 0.0035 | 0.003282 | -0.000218 |
| divider_high | ss | divider_cpu_s | 117 | 116.3 | -0.632 |
| divider_high | ss | fewest_steps_per_period | 21 | 21 | +0 |
| divider_high | ss | ibias_ua | 8.288 | 8.288 | +0 |
| divider_high | ss | max_step_ps | 20 | 20 | +0 |
| divider_high | ss | most_steps_per_period | 24 | 24 | +0 |
| divider_high | ss | ring_bias_n_ua | 959.1 | 959.1 | +0 |
| divider_high | ss | ring_bias_p_ua | 1036 | 1036 | +0 |
| divider_high | ss | seed | 202 | 202 | +0 |
| divider_high | ss | simulated_ns | 424 | 425.4 | +1.4 |
| divider_high | ss | time_points | 3.393e+04 | 3.393e+04 | -3 |
| divider_high | ss | unlocked_points | 0 | 0 | +0 |
| divider_high | ss | worst_drift_ui | 0.002334 | 0.003068 | +0.000734 |
| divider_high | ff | divider_cpu_s | 144.4 | 149.6 | +5.19 |
| divider_high | ff | fewest_steps_per_period | 29.1 | 29.1 | +0 |
| divider_high | ff | ibias_ua | 12.36 | 12.36 | +0 |
| divider_high | ff | max_step_ps | 20 | 20 | +0 |
| divider_high | ff | most_steps_per_period | 31.5 | 31.5 | +0 |
| divider_high | ff | ring_bias_n_ua | 1434 | 1434 | +0 |
| divider_high | ff | ring_bias_p_ua | 1644 | 1644 | +0 |
| divider_high | ff | seed | 203 | 203 | +0 |
| divider_high | ff | simulated_ns | 259.1 | 259.9 | +0.8 |
| divider_high | ff | time_points | 4.599e+04 | 4.602e+04 | +31 |
| divider_high | ff | unlocked_points | 0 | 0 | +0 |
| divider_high | ff | worst_drift_ui | 0.001877 | 0.001647 | -0.00023 |
