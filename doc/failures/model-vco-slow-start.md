# Oscillator model held back by its first slow half period

With the bias settling deck driven through 1 kOhm with a 200 ps edge, the blocks bench at ff (`signoff sim signoff/hebilock.toml blocks --corner ff`, circuits of commit 7f89816) fitted the bias start with a dead time of 1.39 ns in place of 4.19 ns. The model's cold start then failed its calibration at every ratio, settled in band 8 with code 0, read lock_time as 11.5 µs against 5 µs, and gave no bandwidth or phase margin. The same parameter file with the earlier dead time locked every ratio.

## Cause

The oscillator model waited half a period computed from the frequency at the instant it woke. While the bias rises, the first instant above 1 MHz gave a half period of up to hundreds of nanoseconds, and the model held that wait into the band search, whose first counts then read far too low. Whether that happened depended on where the bias curve fell against the model's 100 ps polls, so one dead time passed and another failed.

## Fix

While ring_scale is below 1, a half period longer than 100 ps is taken in 100 ps steps of phase, so the frequency is read again at every step. The parameter file of that run is tests/cases/model_params_bias_fast_start_ff.txt, and tests/test_model_run.py holds its cold start at ratio code 0 to lock at 4.0 GHz. The test failed on the model before the fix and passes on it. The model rerun on that file gave a lock time of 2.94 µs, bandwidths of 6.78 and 8.95 MHz and a phase margin of 62.5°.
