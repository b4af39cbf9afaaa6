# Ring bias drift through 300 kOhm line filters

With 300 kOhm and 10 pF line filters, the blocks bench met every row that it measured at tt (`signoff sim signoff/hebilock.toml blocks --corner tt`, schematic, model budget for the jitter, 420 CPU-seconds), with bias_settling at 0.0059%, jitter_ps at 1.32 and vco_phase_noise_1mhz_dbc at -81.4. The ring bias it gives is still not the final one 100 ns after en.

## Cause

The gates of the rings' main parts leak, and the leakage flows through the filter resistors. An operating point of benches/bias_settling.sp with en held high put vbp 0.40 mV above its diode at ss, 0.09% of its gate drive of 0.445 V, and vbn 0.11 mV below its own. The line takes that step only after the bypass opens, with the filter's time constant of 3.45 µs at ss, so it is a drift during the band search and the gain counts and not an error that the row sees at 300 ns. Against the operating point, vbp was 0.14% from its final voltage 100 ns after en at ss, against the 0.1% of the row bias_settling, in a run of the settling deck with the diode nodes written out and a delay of 130 kOhm in place of 200 kOhm, which opens the gates at 112 ns at ss.

## Fix

The filter resistors are 100 kOhm, which puts vbp 0.13 mV above its diode at ss and leaves it 0.080% from its final voltage 100 ns after en, vbn 0.036%. The lines' noise at 1 MHz rises by 5.2 dB (vbn) and 5.7 dB (vbp), and the free-running oscillator at 1 MHz from -81.4 to -78.0 dBc/Hz at tt.
