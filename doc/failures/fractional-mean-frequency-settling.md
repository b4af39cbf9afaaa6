# Fractional mean frequency read within the loop's settling

The first fractional long runs of the model fitted the output edges from the moment the lock had held for 1 µs. At 5.999 GHz (code 3, F = 65405) on tests/cases/model_params_hand_tt.txt a 2 µs run read the mean frequency 1.33 ppm low, over the 1 ppm of row frac_error, and an 8 µs run of the same start read 0.12 ppm, so the short run had caught the tail of the loop's settling and not an error of the ratio. The long run now starts 2 µs after the lock has held (model_run.SETTLE_US), and the runs of 6 µs read 0.05 to 0.24 ppm at tt (blocks bench, model with the logic).
