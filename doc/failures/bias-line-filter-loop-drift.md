# Filtered ring bias lines drift through the loop run

The noise budget puts 95% of the jitter on the ring bias lines vbn and vbp (doc/failures/jitter-bias-line-noise.md). As the first attempt at the jitter row, each line was filtered by 100 kOhm and 10 pF, a corner of 160 kHz at tt, in place of 4 kOhm and 1 pF. A transmission gate of 32 fins of each kind shorted each filter resistor while en was low and until a 200 kOhm and 1 pF delay from en crossed the threshold of two 1-fin inverters, 133, 172 and 100 ns after en at tt, ss and ff, so that the row bias_settling still held. The off pulls moved from the lines to the diodes. Larger reference-tap capacitors were tried beside it and not kept.

## Runs

The sign-off run of .ci/run on a clean clone of the revision with that bias block (commit 2ddeb90), stopped during its faults once its rows were judged, gave the figures below, against the sign-off run of commit 38f4df0 with the earlier filters. Jitter figures are estimates from simulated sensitivities and device noise (model built on schematic runs), the rest schematic.

| Row | 38f4df0, tt / ss / ff | Filtered lines, tt / ss / ff |
|---|---|---|
| jitter (ps) | 6.21 / 7.76 / 5.03 | 1.43 / 1.85 / 1.28 |
| free-running phase noise at 1 MHz (dBc/Hz) | −69.3 / −67.4 / −71.3 | −78.0 / −78.2 / −76.8 |
| bias_settling (%) | 0.0015 / 0.0138 / 0.00014 | 0.0058 / 0.053 / 0.0034 |
| static_phase_error (ps), stretch | 5.31 / 9.71 / 1.43 | 12.12 / 15.04 / 9.47 |
| settled_vctrl (mV) | −0.13 / −0.01 / 0.18 | −1.29 / −0.98 / −1.51 |
| ref_spur (dBc) | −56.7 / −58.4 / −57.4 | −54.6 / −56.1 / −52.6 |
| model_agreement (%) | 17.04 / 15.27 / 15.06 | 17.76 / 16.15 / 16.59 |

Jitter met its 5 ps and the architecture's 2.5 and 3.2 ps at every corner, but the static phase error left the stretch row's 15 ps at ss and the architecture's 10 ps at tt and ss.

## Cause

The loop deck starts from its DC operating point, where the rings do not switch, and the lines then move towards their value under switching with the filter's time constant of about 1 µs. Over the 440 ns of the tt loop run vbn rose from 414.56 to 414.66 mV and vbp fell from 256.42 to 256.21 mV (means over 20 ns at the start and the end of loop.raw), both of which speed the ring up, while with the earlier filters both stayed within 0.01 mV. The loop tracks that frequency ramp with a phase error, and settles vctrl 1 to 1.5 mV below the open-loop oscillator runs, whose lines do not move in their few nanoseconds.

## Fix

Not built in this attempt. The bias block was returned to its 4 kOhm and 1 pF filters, and the row jitter stayed in signoff/pending. The second attempt brought the same bias block back and presets the loop deck's lines at their level under switching, which holds the static phase error of the earlier lines (doc/failures/bias-line-preset-switching-level.md). The architecture's −85 dBc/Hz needs the ring's main parts quieter as well, since with the bias noise set to zero the ring alone gave −84.5 dBc/Hz at tt in that attempt's noise budget.
