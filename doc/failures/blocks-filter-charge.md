# The blocks bench's model took the pump's held currents

The loop bench's model takes the pump's currents from the charge that it gives the real loop filter, which is about a quarter less than its held-output currents (doc/failures/loop-agreement-filter-charge.md). The blocks bench's model kept the held currents of benches/pump_codes.sp at every code for its cold starts, its bandwidth and its phase margin, and the trim's constant was computed from the same held currents. Its bandwidth_low, bandwidth_high and phase_margin figures, 6.75, 8.74 and 61.2 at tt, 6.28, 8.94 and 58.3 at ss and 6.78, 8.95 and 62.5 at ff (sign-off run of commit 5a6bb8e), therefore took a pump about 30% stronger than the one that drives the filter.

## How the share depends on the code

benches/pump_charge.sp was run through loop.filter_charges and loop.charge_currents at several codes, with the filter preset at v_mid (schematic, nominal devices, feedback at −100, 0 and +100 ps, 4 ps largest step). The share is the sum of the up and down currents on the filter over the sum of the held currents of benches/pump_codes.sp (output at 0.50·VDD) at the same code.

| Code | tt held up, down (µA) | tt on the filter up, down (µA) | tt share | ss share | ff share |
|---|---|---|---|---|---|
| 0 | 20.13, 20.13 | 15.66, 15.05 | 0.763 | | |
| 1 | 23.52, 23.51 | 18.13, 17.86 | 0.765 | | |
| 3 | 32.09, 32.08 | 24.33, 24.70 | 0.764 | 0.771 | 0.713 |
| 5 | 43.83, 43.81 | 33.15, 33.17 | 0.757 | 0.746 | 0.717 |
| 7 | 59.80, 59.77 | 44.55, 46.09 | 0.758 | 0.761 | 0.707 |
| 9 | 81.70, 81.66 | 60.27, 61.22 | 0.744 | | |
| 11 | 111.46, 111.38 | 81.11, 86.07 | 0.750 | 0.748 | 0.699 |
| 13 | 151.93, 151.84 | 109.20, 113.36 | 0.733 | | |
| 15 | 207.18, 206.98 | 147.60, 162.63 | 0.749 | | |

At code 5 and tt the share is 0.754 with the filter preset at 0.42·VDD and 0.768 at 0.58·VDD. One run of the charge deck took 12 to 16 CPU-seconds.

The share differs between corners by more than it moves over the codes, about 0.76 at tt and ss and 0.71 at ff, so one tt figure can't serve the other corners. Over the codes it falls by about 2% from code 3 to code 11 at every corner. The share of the up current alone falls steadily at tt, from 0.778 at code 0 to 0.712 at code 15, while the down current's share scatters between 0.747 and 0.786 with no order in the code, so the share is taken for the sum of the two and applied to both.

## Fix

The blocks bench runs the charge deck at codes 5 and 11 with the filter at v_mid from its own ladder, prints the shares as filter_share_code5 and filter_share_code11, and scales the held currents of every code by the share on the straight line in the code through the two (blocks.filter_currents). The pump records of the parameter file are these currents, so that the cold start, the bandwidth, the phase margin and the noise budget all take the pump's charge on the filter. The two runs cost 24 to 28 CPU-seconds a corner. The line's slope shows in the stack's current table term, which compares each code's current over code 0 with the register table.

The trim still aimed the loop at the held currents, so the loop on the filter sat about a quarter low. The trim constant c is where the design takes the pump's current, as I0 in c = 4π × 128 × 0.16 × F·VDD/(I0·R1·f_ref) (doc/logic.md), so I0 is now the current of code 0 on the filter. The pump records of tests/cases/model_params_tt.txt were replaced by the filter currents that the blocks bench's measurement gives at tt, and model/loop.py puts c at 49.92 on them, in place of 38.05. The trim_constant register resets to 0x31EA. The register table holds each code's current over that of code 0, and the share's fall of about 1% over six codes leaves it within 1.1% at tt at the codes that the trim picks, so the table was not changed. The pump records of tests/cases/model_params_ss.txt and _ff.txt were replaced by the same measurement at their corners, and the logic bench's changed sets were written again from them.

## Runs

`signoff sim signoff/hebilock.toml blocks --corner X --out build/signoff_blocks_X` on the working tree (schematic, and the model on the parameter file that the bench wrote), the three corners at once on 3 cores. The rows with the old constant come from `python3 scripts/model_run.py` on the same parameter files, on a copy of the working tree with the trim_constant reset of 0x260D.

| Figure | tt | ss | ff | Row limit |
|---|---|---|---|---|
| filter_share_code5 | 0.7568 | 0.7462 | 0.7165 | |
| filter_share_code11 | 0.7502 | 0.7481 | 0.6988 | |
| pump code at every ratio, c = 38.05 | 6 | 7 | 5 | |
| pump code at every ratio, c = 49.92 | 8 | 9 | 7 | |
| bandwidth_min_mhz, held currents, c = 38.05 | 6.747 | 6.278 | 6.775 | at least 6 |
| bandwidth_min_mhz, filter currents, c = 38.05 | 5.718 | 5.365 | 5.366 | at least 6 |
| bandwidth_min_mhz, filter currents, c = 49.92 | 6.657 | 6.464 | 6.280 | at least 6 |
| bandwidth_max_mhz, held currents, c = 38.05 | 8.738 | 8.937 | 8.953 | at most 10 |
| bandwidth_max_mhz, filter currents, c = 38.05 | 8.801 | 8.785 | 9.385 | at most 10 |
| bandwidth_max_mhz, filter currents, c = 49.92 | 8.826 | 8.762 | 9.439 | at most 10 |
| phase_margin_deg, held currents, c = 38.05 | 61.24 | 58.27 | 62.52 | at least 55 |
| phase_margin_deg, filter currents, c = 38.05 | 61.13 | 58.61 | 62.03 | at least 55 |
| phase_margin_deg, filter currents, c = 49.92 | 61.09 | 58.66 | 61.96 | at least 55 |
| lock_time_us, filter currents, c = 49.92 | 3.069 | 3.149 | 2.937 | at most 5 |
| jitter_ps, filter currents, c = 49.92 | 1.439 | 1.863 | 1.299 | at most 5 |

The held rows are those of the sign-off run of commit 5a6bb8e. With the filter currents and the old constant the trimmed unity gain lay at 5.72 to 6.03 MHz at tt, and every corner missed bandwidth_low. With the new constant the trimmed unity gain is 7.66 to 8.07 MHz at tt, 7.21 to 8.17 MHz at ss and 7.14 to 7.44 MHz at ff. ff is now the nearest to the 6 MHz limit. Its share of 0.71 against 0.76 at tt puts its Icp·R1/VDD 4.6% below the typical set's, where the held currents had tracked within 0.5%, and the share's fall over the codes leaves its current table term at 2.6%.

The transistor loop runs the logic's code at N = 24, which rose from 5, 6 and 4 to 7, 8 and 6 at tt, ss and ff. `signoff sim signoff/hebilock.toml loop --corner X` at the three corners (schematic, the model for agreement_pct) met every row: lock_error_ppm 12.72, 6.63 and 12.26, ref_spur_dbc −57.11, −58.53 and −57.93, static_phase_error_ps 6.71, 10.23 and 2.13, vctrl_offset_mv −0.25, −0.10 and 0.11, agreement_pct 5.59, 7.50 and 2.71, in 1183, 1133 and 1217 CPU-seconds (doc/loop.md). The static phase error at ss lies 0.23 ps above the architecture's 10 ps budget and within the specification's 15 ps.

## Planted fault

tests/faults/pump_trim_bit.patch gives codes 4 to 7 about 22% more current than the register table says and codes 12 to 15 about 6% (1.262 times the clean current at tt and 1.225 at ff, benches/pump_code.sp at codes 4 and 5). The new constant moves the trim to code 8 at tt and code 9 at ss, where bit 2 is clear and the fault leaves the loop as it is, and to code 7 at ff, where it is set. The sign-off therefore caught the fault at ff only, until it was aimed at the pump_table row (doc/short_benches.md). On a copy of the working tree with the patch applied, the blocks bench at ff (`signoff sim signoff/hebilock.toml blocks --corner ff`, schematic and model, 681 CPU-seconds) gave bandwidth_max_mhz = 10.79 and bandwidth_min_mhz = 4.89 at code 7 against 9.44 and 6.28 on the clean tree, and its pump_step rows missed as well. The patched pump's shares were 0.707 and 0.691 at codes 5 and 11. tests/cases/model_params_fault_pump_trim_bit_tt.txt was replaced by a set made the same way from tests/cases/model_params_ff.txt with the ff ratio, and the unit test checks that the trim picks a code with bit 2 there.
