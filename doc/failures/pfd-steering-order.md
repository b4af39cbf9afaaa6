# Detector steering order and reset path under doubled wire load

This note records the second attempt on the detector's static phase error and reset pulse under the
doubled wire load of 0.30 fF (doc/failures/static-phase-wire-load-ss.md,
doc/failures/pfd-reset-pulse-wire-load.md). Both figures are now inside their budgets at ss at both
loads, from the schematic.

## Cause

The pump steers each source with two switches, one to the output and one to the dump node. On the up
side the detector drove the dump switch from up and the output switch from upb, one stage later. At
the start of an up pulse the dump switch therefore opened before the output switch closed, and the
up source charged its drain for the length of one inverter delay. That charge reached the output
when the output switch closed, so an up pulse delivered more than its width. The dn side drove its
output switch from dn and its dump switch from dnb, so its output switch closed first and both
switches shared the current for a moment. The two sides differed by about one and a half inverter
delays, which at ss is several picoseconds of up charge by this account, and the loop settled with
fdiv ahead by that much. The new driver order alone, with the reset path unchanged, moved the
zero-charge skew at ss with 0.30 fF from -8.61 to -1.51 ps (figures below). A stronger dn driver shortened the dnb delay and with it part of the difference, which is
why attempt 1 helped.

The reset pulse moved with the wire load because the reset path and the latch pull-ups were 1- and
2-fin devices with a 2.5 fF delay load, so 0.15 fF more on each net was a large share of their load.

## Fix

The up side now runs ref_latch through a first inverter to upb and then to up, so that each side
closes its output switch one stage before it opens its dump switch, and opens it one stage before it
closes the dump switch. The dn side runs fb_latch through two inverters to dn, so that both latch
nodes carry the same 7 fins of driver gate as before. Every device of the reset path and the latch
pull-ups has three times its fins, and the delay load is 11 fF, so that the devices' own capacitance
outweighs the wire load. The delay load was set from the pulse deck at ss with 0.30 fF and at ff
with 0.15 fF, which bound the pulse, to sit at the geometric middle of 40 and 100 ps.

| Device | Before | After |
|---|---|---|
| ref_arm_reset, fb_arm_reset | nmos_lvt, 2 | nmos_lvt, 6 |
| ref_latch_pull, fb_latch_pull | pmos_lvt, 1 | pmos_lvt, 3 |
| reset_pull_en, reset_drop_en, reset_drop_ref, reset_drop_fb | 1 | 3 |
| reset_pull_ref, reset_pull_fb | pmos_lvt, 2 | pmos_lvt, 6 |
| reset_delay_p, reset_delay_n | 1 | 3 |
| reset_drive_p, reset_drive_n | 2 | 6 |
| cdelay | 2.5 fF | 11 fF |
| up_pre (ref_latch to up_pre) | none | 4 and 3 |
| upb (up_pre to upb) | 8 and 6, from up | 8 and 6 |
| up (upb to up) | 4 and 3, from ref_latch | 8 and 6 |
| dn_first, dn_second | none | 4 and 3 each |
| dn (dn_second to dn) | 4 and 3, from fb_latch | 8 and 6 |
| dnb | 8 and 6 | 8 and 6 |

## Figures

The pulse and skew figures below come from benches/pfd_pulse.sp and benches/pfd_skew.sp through
blocks.pfd_pulse and loop.detector_skew, run from a scratch script outside the repository with the
sign-off corner headers and cwire set as stated (schematic). The skew deck holds the pump at the
loop's code and bench vctrl of the earlier wire load runs (doc/wireload.md). Each pulse point took
4 to 6 CPU-s and each skew point 94 to 191 CPU-s.

Reset pulse, up and dn in ps, of the circuits tried:

| Circuit | ss, 0.30 fF | ff, 0.15 fF |
|---|---|---|
| as before | 108.4, 112.7 | 45.0, 47.4 |
| dn driver 8 and 6 | 111.2, 116.6 | 47.3, 49.5 |
| up and dn drivers 8 and 6 | 117.2, 119.8 | 49.8, 51.4 |
| up and dn drivers 8 and 6, reset path and pull-ups twice, 2.5 fF | 70.1, 72.6 | 31.5, 33.0 |
| the same, 5 fF | 89.4, 91.9 | 40.1, 41.6 |
| new drivers, reset path as before | 110.8, 111.8 | 46.2, 46.7 |
| new drivers, reset path twice, 6 fF | 93.1, 94.3 | 41.5, 42.1 |
| new drivers, reset path three times, 9 fF | 84.3, 85.6 | 38.6, 39.5 |
| new drivers, reset path three times, 11 fF (kept) | 94.0, 95.3 | 42.9, 43.7 |

The kept circuit at every corner and load:

| Figure | tt, 0.15 fF | tt, 0.30 fF | ss, 0.15 fF | ss, 0.30 fF | ff, 0.15 fF | ff, 0.30 fF |
|---|---|---|---|---|---|---|
| up pulse (ps) | 60.8 | 65.7 | 86.5 | 94.0 | 42.9 | 46.3 |
| dn pulse (ps) | 61.7 | 66.7 | 87.8 | 95.3 | 43.7 | 47.1 |
| pulse before (ps), up | 62.8 | 76.1 | 88.7 | 108.4 | 45.0 | 54.0 |

The pulse now grows by 8 to 9% from 0.15 to 0.30 fF, where it grew by 21 to 22%.

Zero-charge skew at ss, fdiv minus ref in ps: as before -7.01 at 0.15 fF and -8.61 at 0.30 fF, the
new drivers with the reset path as before -1.51 at 0.30 fF, the kept circuit -0.72 at 0.15 fF and
-1.30 at 0.30 fF.

Loop bench, `signoff sim signoff/hebilock.toml loop --corner CORNER -j 1` at 0.15 fF and the same
with `--at cwire=3e-16` at 0.30 fF, each with its own --out folder (schematic, the model for
agreement_pct). The figures before come from the wire load runs of commit 38f4df0 (doc/wireload.md).

| Figure | tt, 0.15 fF | ss, 0.15 fF | ss, 0.30 fF | ff, 0.15 fF | Limit |
|---|---|---|---|---|---|
| zero_charge_skew_ps, before | -2.91 | -7.01 | -8.61 | 0.28 | |
| zero_charge_skew_ps | -0.17 | -0.72 | -1.30 | 1.11 | |
| pfd_pulse_ps, before | 62.82 | 88.72 | 108.4 | 45.01 | 40 to 100, sizing rule |
| pfd_pulse_ps | 60.81 | 86.47 | 93.98 | 42.94 | |
| static_phase_error_ps, before | 5.314 | 9.707 | 13.17 | 1.43 | at most 15, budget 10 |
| static_phase_error_ps | 1.138 | 0.845 | 0.349 | 2.015 | |
| agreement_pct, before | 17.04 | 15.27 | 17.81 | 15.06 | at most 20 |
| agreement_pct | 13.47 | 11.78 | 12.14 | 13.14 | |
| lock_error_ppm, before | 18.12 | 9.885 | 11.86 | 37.95 | at most 100 |
| lock_error_ppm | 22.51 | 12.96 | 12.58 | 44.36 | |
| ref_spur_dbc, before | -56.73 | -58.37 | -58.7 | -57.35 | at most -35 |
| ref_spur_dbc | -58.14 | -57.90 | -57.41 | -58.12 | |
| vctrl_offset_mv, before | -0.128 | -0.007 | 0.034 | 0.177 | -2 to 2 |
| vctrl_offset_mv | -0.130 | 0.005 | 0.055 | 0.197 | |
| power_mw, before | 2.173 | 1.684 | 1.698 | 2.919 | at most 20 at tt |
| power_mw | 2.174 | 1.686 | 1.699 | 2.921 | |
| overshoot_ps, before | 2.75 | -2.57 | -6.42 | 12.89 | |
| overshoot_ps | 9.40 | 8.56 | 8.21 | 16.44 | |
| bench_cpu_s | 1196 | 1113 | 991 | 1086 | |

The static phase error falls at tt with 0.15 fF and at ss at both loads, and rises at ff with 0.15 fF from 1.43 to
2.02 ps, where the zero-charge skew moves from 0.28 to 1.11 ps. agreement_pct falls at every corner
that ran. lock_error_ppm rises at every corner at 0.15 fF, from 18.1 to 22.5 ppm at tt, 9.9 to 13.0
ppm at ss and 38.0 to 44.4 ppm at ff, and ref_spur_dbc at ss from -58.4 to -57.9 dBc, all far inside
their limits. vctrl_offset_mv grows by 0.02 mV at ff and power_mw by at most 0.002 mW. The step's
overshoot also grows at every corner. The skew deck's net charge rises by 0.041 to 0.047 fC a
picosecond between -9 and +21 ps of skew at ss with 0.15 fF, as on the detector before (the skew
deck's own periods, read from its raw output), so the detector's gain did not change. The cause of
the larger lock error and overshoot is not traced.

Blocks bench at ss, `signoff sim signoff/hebilock.toml blocks --corner ss -j 1` and the same with
`--at cwire=3e-16` (schematic, the model for the loop figures): pfd_pulse_ps 86.47 and 93.98 ps,
phase_margin_deg 58.27 and 58.25, jitter_ps 7.757 and 7.638, lock_time_us 3.169 and 3.164 at 0.15
and 0.30 fF, where the detector before gave 88.72 and 108.4 ps, 58.27 and 58.25, 7.758 and 7.639,
3.169 and 3.164. Every blocks row keeps its figure within its last digit, and jitter stays missed as
before. The runs took 368 and 363 CPU-s.

Not run on this circuit: the loop bench at tt and ff with 0.30 fF, the blocks bench at tt and ff,
the divider benches (which hold no detector), benches/pfd.sp, the crossings and the mismatch runs.
