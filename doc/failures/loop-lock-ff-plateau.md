# Lock row at ff read inside the loop's settling

lock_error_ppm read 65.5 ppm at ff against 7.3 and 9.0 at tt and ss in the sign-off run of commit 242ec0b, with the 440 ns bench at N = 24. 65 ppm is 0.26 ps of phase from one reference period to the next.

## Cause

The loop was still settling inside the figure window. Two runs at ff and N = 24 outside signoff traced it (schematic, the bench's own deck with the step at 40 ns). `python3 scripts/loop_long.py ff --after 500e-9` ran the bench at its 3.3 ps largest step to 540 ns. `python3 scripts/loop_long.py ff --after 700e-9 --max-step 2p` ran it at 2 ps and was stopped at 624 ns, and its figures come from its raw file up to there. The table gives fdiv minus ref and the lock row's error of each reference period, from the bench's phase trace and from lock_after_step.csv.

| Time after the step (ns) | Phase, 3.3 ps (ps) | Error, 3.3 ps (ppm) | Phase, 2 ps (ps) | Error, 2 ps (ppm) |
|---|---|---|---|---|
| 152 | +8.87 | -143.5 | +8.38 | -90.1 |
| 176 | +7.11 | -1.5 | +6.94 | -9.8 |
| 200 | +6.96 | -8.2 | +6.65 | -21.5 |
| 240 | +6.62 | -5.3 | +5.12 | -50.8 |
| 280 | +6.24 | -14.6 | +4.18 | -8.7 |
| 320 | +4.96 | -63.5 | +3.66 | -22.2 |
| 340 | +3.77 | -23.5 | +3.16 | -31.6 |
| 360 | +3.43 | -9.7 | +2.60 | -26.1 |
| 400 | +3.23 | -2.8 | +2.13 | -2.1 |
| 440 | +3.13 | -3.0 | +2.06 | -0.8 |
| 496 | +2.95 | -4.3 | +2.01 | -0.6 |

After the overshoot the loop does not decay smoothly. At 3.3 ps it holds a plateau near +7 ps from about 170 to 260 ns after the step and then drops to +3.4 ps by 360 ns. At 2 ps it holds shorter plateaus near +6.8 and +4.2 ps and drops to +2.2 ps by 380 ns. The 440 ns bench reads its lock row from the 20 reference periods 320 to 396 ns after the step, which held the steepest part of the last drop, -63.5 ppm at 3.3 ps and -32.5 ppm at 2 ps. From 400 ns after the step both runs stay within 5 ppm, so the loop ends in no limit cycle. The time step changes where the plateaus lie and how long they last, as in doc/failures/loop-plateaus.md, but it is not the cause of the figure, since the 2 ps run reads half of it in the same window. The 440 ns bench at N = 16 and 20 at ff settles without plateaus and reads 13.1 and 14.4 ppm. At N = 16 the model's step run moves by 12.8 ppm a period at the start of the window, where the transistors move by 11.1 ppm, so there the row reads the linear loop's own tail. Reading the clk_out crossings with a cubic through four samples in place of the line through two moved the lock errors at ff by less than 0.6 ppm at N = 16 and 20, so the measurement's interpolation plays no part.

The flat stretches have not been traced to the detector, the pump or the integration, because that needs the charge against skew in 0.5 ps steps around +7 ps at ff.

## Fix

The step now has 100 reference cycles to settle before the 25 of the figure window, and the bench runs 540 ns. The first run above is that bench at ff and reads 4.63 ppm, with every other row met, in 1246 CPU-seconds. Through signoff at tt the same bench reads 7.44 ppm in 1222 CPU-seconds (doc/loop.md).
