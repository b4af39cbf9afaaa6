# Filtered ring bias lines preset at their level under the switching rings

The second attempt at the row jitter keeps the bias block of the first (doc/failures/bias-line-filter-loop-drift.md), each ring bias line filtered by 100 kOhm and 10 pF behind a fast start, and changes only how the loop bench starts the lines. In the first attempt the lines drifted through the 440 ns loop run and the static phase error rose to 12.12, 15.04 and 9.47 ps at tt, ss and ff.

## Cause

The switching rings draw another gate current from the lines than the still rings of the operating point. The capacitive currents of the main parts' gates average to zero once the rings run periodically, so what remains is a DC gate current of a few nA. Through the 100 kOhm filter resistors it puts each line at another level than the operating point's, and the line reaches that level with the filter's time constant of about 1 µs. The start of the rings kicks the lines as well, but through 10 pF the kick is only about +0.11 mV on vbn and +0.01 mV on vbp at tt.

Open-loop runs of benches/loop.sp at tt, band 6, code 5 and vctrl at 0.379 V (run outside the benches through the loop bench's own functions, with the diode nodes written out, schematic) gave the figures below. A copy of the leaf netlist with both line capacitors at 0.3 pF settles within its 150 ns and gives the level directly, and the 10 pF block's level follows from its drift rate times its time constant of 1 µs.

| Figure at tt | vbn (mV) | vbp (mV) |
|---|---|---|
| diode node, rings running | 414.47 | 256.35 |
| line at the operating point | 414.45 | 256.41 |
| line, mean from 2 to 4 ns after the start, 10 pF | 414.56 | 256.42 |
| drift rate from 8 to 32 ns, 10 pF (mV/µs) | 0.31 | -0.62 |
| level under switching from that rate, 10 pF | 414.87 | 255.80 |
| settled level with 0.3 pF, fitted over 10 to 148 ns | 414.83 | 255.80 |
| fitted time constant with 0.3 pF (ns, 30 ns of filter) | 34.8 | 37.9 |

Under the switching rings vbn sits 0.36 to 0.40 mV above its diode and vbp 0.55 mV below its own, about 4 and 5.5 nA through the filter resistors. The lines' drift in the first attempt, +0.10 mV on vbn and -0.21 mV on vbp over its 440 ns, is this relaxation. Its frequency ramp, about 13 kHz a nanosecond through the ISF's gains of 16.8 and -14.7 GHz/V to vbn and vbp (doc/failures/jitter-bias-line-noise.md), makes vctrl climb by about 3.5 µV/ns, which takes about 70 nA from the pump, a pulse of about 6.4 ps a reference period at code 5, close to the 6.8 ps by which the static phase error rose at tt.

## Fix

The loop bench presets each line where the switching rings hold it, less the kick. A first open-loop run from the operating point reads each line's drift rate, and the line is preset at its starting point moved by its filter's time constant times that rate. A second run from these presets times the output frequency for the preset vctrl and refines the presets by its own, much smaller drift rate (doc/loop.md, step 5). The bias block is that of commit 082e3e7.

## Runs

`signoff sim signoff/hebilock.toml loop --corner X` and `signoff sim signoff/hebilock.toml blocks --corner X` on the working tree (schematic, model for the jitter budget and agreement_pct, jitter an estimate from simulated sensitivities and device noise). The earlier lines are the sign-off run of commit 38f4df0, and the first attempt is the sign-off run of commit 2ddeb90.

| Row | Earlier lines, tt / ss / ff | First attempt, tt / ss / ff | This attempt, tt / ss / ff |
|---|---|---|---|
| jitter (ps) | 6.21 / 7.76 / 5.03 | 1.43 / 1.85 / 1.28 | 1.43 / 1.85 / 1.28 |
| static_phase_error (ps) | 5.31 / 9.71 / 1.43 | 12.12 / 15.04 / 9.47 | 4.97 / 9.74 / 0.014 |
| settled_vctrl (mV) | -0.13 / -0.01 / 0.18 | -1.29 / -0.98 / -1.51 | -0.24 / -0.10 / 0.17 |
| model_agreement (%) | 17.04 / 15.27 / 15.06 | 17.76 / 16.15 / 16.59 | 17.39 / 15.82 / 16.47 |
| bias_settling (%) | 0.0015 / 0.0138 / 0.00014 | 0.0058 / 0.053 / 0.0034 | 0.0058 / 0.053 / 0.0034 |

| Loop bench figure | tt | ss | ff |
|---|---|---|---|
| drift from the operating point, vbn and vbp (mV/µs) | 0.306, -0.611 | 0.486, -0.249 | 0.292, -1.168 |
| drift from the presets, vbn and vbp (mV/µs) | 0.0165, -0.0206 | -0.0017, -0.0067 | 0.0151, -0.0065 |
| change over the transient, vbn and vbp (mV) | -0.012, +0.007 | -0.007, -0.001 | -0.014, +0.031 |

The other rows that the bias block reaches stay met. The earlier lines' figures come from the wire-load run at 0.15 fF (doc/wireload.md), and the divider benches ran with `signoff sim signoff/hebilock.toml divider_low --corner X` and `divider_high` on the working tree.

| Row or figure | Earlier lines, tt / ss / ff | This attempt, tt / ss / ff |
|---|---|---|
| ilfd_tracking (%) | -0.49 / -1.22 / 0.57 | -0.43 / -1.18 / 0.64 |
| lock_time (µs, model) | 2.98 / 3.17 / 2.94 | 3.07 / 3.16 / 2.94 |
| divider_lock_low, unlocked points | 0 / 0 / 0 | 0 / 0 / 0 |
| divider_lock_high, unlocked points | 0 / 0 / 0 | 0 / 0 / 0 |
| divider_low worst_drift_ui | 0.0029 / 0.0036 / 0.0022 | 0.0038 / 0.0054 / 0.0025 |
| divider_high worst_drift_ui | 0.0035 / 0.0023 / 0.0019 | 0.0027 / 0.0022 / 0.0023 |

ilfd_tracking moves by 0.04 to 0.07 points, towards zero at tt and ss and away from it at ff, where its margin falls from 2.43 to 2.36 points. Its bench times the free-running oscillator and divider over their first nanoseconds, where the earlier lines carried the start's kick of about 1.6 mV on vbn and the filtered lines about 0.1 mV. That is the likely cause, but it has not been traced.

## Result

The row jitter is met at every corner, 1.43, 1.85 and 1.28 ps against 5 ps, and with it the architecture's 2.5 ps for the ring and bias and 3.2 ps in all. The static phase error is back within 0.03 ps of the earlier lines' at ss and below it at tt and ff, so the stretch row's 15 ps and the architecture's 10 ps hold at every corner. The free-running oscillator still misses the architecture's -85 dBc/Hz at 1 MHz (doc/failures/vco-phase-noise-ring-floor.md). The drift of the lines after en is a property of the chip that the presets only keep out of the loop bench, and doc/bias.md estimates what it does to the band search, the trim and the first microseconds of lock.
