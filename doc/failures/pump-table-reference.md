# Bandwidth at tt with the previous pump's table and reference

The first blocks run of the grouped pump at tt (`signoff sim signoff/hebilock.toml blocks --corner tt`, schematic and model) gave bandwidth_low 5.53 MHz against 6 MHz. Its stack carried 5.4% for the current table and 7.2% for Icp·R1, against 0.0% once the tables followed the new pump.

## Cause

The model's pump table (scripts/model_params.py), the typical characterisation that the trim constant and the Icp·R1 term rest on (tests/cases/model_params_tt.txt) and the trim_constant reset still held the previous pump, whose code 0 gave 21.6 µA and whose steps ran 15.6 to 17.8%.

## Fix

The table, the typical characterisation's pump records, the recorded ss and ff files' pump records and the trim_constant reset now come from the grouped pump's blocks run at tt, and the same bench gives 6.38 MHz at tt, 6.07 MHz at ss and 6.43 MHz at ff.
