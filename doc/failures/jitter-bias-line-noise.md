# Jitter over its limit from the ring bias lines

The noise budget gives 6.21 ps of rms jitter from 10 kHz to 100 MHz at tt, worst at N = 16, against the specification's 5 ps, and misses at ss and ff as well (doc/noise.md). It is an estimate from simulated sensitivities and device noise (model built on schematic runs) from `signoff sim signoff/hebilock.toml blocks --corner tt`. The ring and its bias take 6.18 ps against the architecture's 2.5 ps, and the free-running oscillator reads -69.4 dBc/Hz at 1 MHz from 6.0 GHz against its -85 dBc/Hz. The pump and the filter take 0.61 ps against their 1.5 ps.

## Cause

The noise of vbn and vbp sets 96% of the jitter variance at tt. The ring is current-defined, so its frequency follows the main starving parts, and the ISF with the frozen points gives the oscillator 16.8 GHz/V to vbn and -14.7 GHz/V to vbp. The same method gives 3.70 GHz/V to vctrl against the model's 3.18 GHz/V at that lock state, so its scale holds within about 16%. At tt the bias block puts 20.6 nV/√Hz on vbn and 29.1 nV/√Hz on vbp at 1 MHz, flat from about 100 kHz to 10 MHz, where the loop no longer suppresses the oscillator's noise. The 4 kOhm and 1 pF filters on the lines cut off near 40 MHz, and the 50 fF capacitors on the reference taps, behind 64 to 91 kOhm of ladder, near 35 to 50 MHz, so neither filters the band that counts. The ring's own devices give 1.06 ps of thermal and 0.23 ps of flicker jitter, and their flicker corner lies at 255 kHz.

## Runs behind the cause

benches/bias_noise.sp was run again with ngspice outside the bench at tt, with the deck, the taps and the gains of that bench run, on copies of its leaf netlist in which only the bias block's capacitors were changed. model/noise.py then gave the figures below from the bench's noise_inputs.json with the new bias spectra (schematic runs, model budget).

| Reference tap capacitors | Line filter capacitors | vbn, vbp at 1 MHz (nV/√Hz) | jitter_ps | ring and bias (ps) | free-running at 1 MHz (dBc/Hz) |
|---|---|---|---|---|---|
| 50 fF | 1 pF | 20.6, 29.1 | 6.21 | 6.18 | -69.4 |
| 5 pF | 1 pF | 11.7, 16.6 | 3.42 | 3.36 | -72.5 |
| 5 pF | 10 pF | 11.3, 16.0 | 2.20 | 2.12 | -72.8 |

The reference ladder's thermal noise is therefore about half of the line noise at 1 MHz, and the rest comes from the filter resistors and the diodes below the filters' corners.

## Fix

Filter the reference taps and the ring lines well below the loop bandwidth of about 7 MHz. The capacitors of the last row meet the specification's 5 ps and the architecture's 3.2 ps, but a ladder tap of 64 to 91 kOhm with 5 pF settles with 320 to 460 ns and a 4 kOhm filter with 10 pF with 40 ns, against the 100 ns of the row bias_settling. A fast start that shorts the filter resistors and drives the taps from a low-impedance copy for the first part of the 100 ns, then opens, keeps that row. The free-running -85 dBc/Hz at 1 MHz needs the lines about 12 dB quieter at 1 MHz than in the last row, a corner near 100 kHz. The bias block now filters the lines through 100 kOhm and 10 pF with a fast start of transmission gates across the filter resistors (doc/bias.md). The reference taps keep their 50 fF, because the line filters, with a corner of 160 kHz at tt, remove the taps' noise as well. `signoff sim signoff/hebilock.toml blocks --corner tt` on that block gives 1.43 ps for jitter_ps, 1.30 ps for the ring and bias, and -78.0 dBc/Hz for the free-running oscillator at 1 MHz (model budget on schematic runs). The first attempt with these filters was taken back because the lines drifted through the loop run (doc/failures/bias-line-filter-loop-drift.md), and the second keeps them with the loop deck's lines preset at their level under switching (doc/failures/bias-line-preset-switching-level.md).
