# Noise budget

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter and phase noise of Hebilock are estimates from simulated sensitivities and device noise. The blocks bench runs four small decks on the schematic at the lock state that the model's cold start gives for N = 24, and model/noise.py combines their results through the loop's transfer functions at the bandwidth that the logic trimmed. The reference is taken as noiseless, as the specification's row jitter states.

## Method

### Impulse sensitivity of the ring

benches/vco_isf.sp runs the oscillator of circuits/vco.sp at the band and control voltage of the N = 24 lock state, loaded as in the loop by the ILFD, count_div2 and outbuf with its 20 fF, with the bias block on vbn and vbp. Each tap carries a kick capacitor of 0.2 fF (scaled by cscale) from a PWL source. The source steps between 0 and VDD with 2 ps edges, up for a positive kick and down for a negative one, so each kick is a charge of 0.2 fF times VDD, 0.14 fC at tt, and no switch sits on a ring node. The check of linearity below shows the kick small enough. A run of 12 periods without kicks first measures the period, because the kicks are planned on it. The kicked transient then holds 60 kicks, 20 on each tap in turn, one every four periods, and each tap's kicks step through the cycle in twentieths. A tap whose kicks leave more than 0.15 of the cycle without a sample fails the budget (doc/failures/noise-isf-kick-bunching.md).

scripts/noise_bench.py takes the rising edges of tap0 and fits, for every kick, one period, an alternation and two intercepts to the edges on either side of it, leaving out one period after the kick. The alternation is the divider's load on every second cycle of the taps. The step of the intercept is the kick's time shift, and

h(x) = dphi / dq = -2 pi (shift / T) / q

is the tap's sensitivity in rad/C at the kick's position x, the time since the fitted tap0 rising edge over the period. A late edge is a phase lag. h(x) is the ISF Gamma(x) over q_max of Hajimiri and Lee ("A General Theory of Phase Noise in Electrical Oscillators", IEEE JSSC vol. 33 no. 2, 1998), so no tap capacitance or swing has to be assumed.

### Device noise at frozen points

benches/vco_noise.sp holds the three taps of the oscillator through voltage sources at their voltages from the kicked run at 36 equally spaced points of one unkicked cycle, the first where tap0 rises through VDD/2 as the ISF's positions are taken, and holds vctrl, vbn and vbp at their mean levels. The held taps and lines take every current that the ILFD, count_div2 and outbuf could draw, so the deck leaves those blocks out, whose operating points at a frozen point are not defined (doc/failures/noise-frozen-operating-point.md). At each point the script's control block runs an operating point, steps each line by 1 mV for the tap currents' slopes dI/dV, writes the currents to frozen_currents.txt, and runs .noise on the current of each tap's source, read as a voltage through a noiseless 1 ohm transresistance. Each spectrum from 10 kHz to 1 GHz is fitted as S(f) = S_w + S_f / f, the white and flicker parts of the tap's short-circuit noise current. The internal nodes of the stages settle to their operating point at each frozen point. At a few points ngspice ends an operating point on a state with a floating virtual rail, which shows as a tap current above 20 mA or a white noise more than 100 times the tap's median over the cycle. The budget drops those points, prints their count as frozen_points_dropped, and fails where fewer than three quarters of the points are left.

The BSIM-CMG cards of the kit ($PDK_ROOT/asap7/models/ngspice/7nm_*.pm) leave their noise section empty and set neither fnoimod nor tnoimod, so the model's defaults apply. Those defaults give thermal and flicker noise, and the taps' spectra at tt hold a white part of 1.0 to 2.1·10^-22 A^2/Hz and a flicker part that equals it at 30 kHz to 1.6 MHz, depending on the point of the cycle.

### Bias lines and pump

benches/bias_noise.sp holds the taps at the first frozen point and runs .noise on vbn and vbp as the bias block drives them into the gates of both rings, the ILFD injected from the held taps, and on the sum of two controlled sources that weigh vbn and vbp with the oscillator's gains to them. That sum is the oscillator's frequency noise from the bias block with the correlation of the two lines kept.

benches/pump_noise.sp runs .noise on the output current of the pump at each trim code that the cold starts chose, with up and down both on as in the detector's reset pulse and the output held at the lock state's vctrl. Both sources are steered to the dump node outside the pulse, so the noise reaches the filter only for the pulse, and the budget takes the pump's density times the duty, the detector's reset pulse times f_ref. The filter's resistors R1 and R3 carry 4kTR at the corner's temperature, taken to vctrl through the filter network with the pump as an open circuit.

### Combination

In the table, h_k(x) is the ISF of tap k, S_w,k(x) and S_f,k(x) are the white and flicker parts of its noise at position x, and every mean is taken over one cycle.

| Term | Equation | Unit |
|---|---|---|
| white | W = sum over k of mean of h_k^2 S_w,k | rad^2/s |
| flicker | F = sum over k of (mean of h_k sqrt(S_f,k) where h_k > 0)^2 + (the same where h_k < 0)^2 | rad^2/s^2 |
| line gain | K_line = sum over k of mean of h_k dI_k/dV_line | rad/s per V |
| ring, 1/f^2 | L = W / (2 (2 pi f)^2) | 1/Hz |
| ring, 1/f^3 | L = F / f / (2 (2 pi f)^2) | 1/Hz |
| bias lines | L = S_freq / (2 f^2) | 1/Hz |
| flicker corner | f_c = F / W | Hz |

The white term is Gamma_rms^2 i_n^2 / q_max^2 of Hajimiri and Lee with the noise's modulation over the cycle inside the mean. Their 1/f^3 term rests on Gamma_dc. Here each tap's cycle is split by the sign of h, because the positive part belongs to the tap's pull-up devices and the negative part to its pull-down devices, whose flicker noise is uncorrelated. K_vctrl / 2 pi is the oscillator's gain as the ISF sees it, which the bench prints as isf_kvco_ghz_per_v against the gain of the model's band curve.

The locked output at ratio N has the open-loop gain G(s) = Icp / 2 pi Z(s) 2 pi Kvco / s / N exp(-s / 2 f_ref), with Z the filter of model/loop.py. The ring and bias noise reach the output through 1 / (1 + G), the pump's current through Z 2 pi Kvco / s / (1 + G), and the resistors' voltages through their transfer to vctrl and 2 pi Kvco / s / (1 + G). The ring's terms are taken at f_vco, about 6.0 GHz, and scaled as f_out^2 to the other ratios. The rms jitter is sqrt(2 times the integral of L from 10 kHz to 100 MHz) / (2 pi f_out), and the figure is the worst of the ratios 16 to 24.

## Figures printed by the blocks bench

| Figure | Meaning |
|---|---|
| jitter_ps | rms jitter 10 kHz to 100 MHz at the worst ratio, the row jitter (at most 5 ps) |
| jitter_ratio | the ratio N at which it is worst |
| vco_jitter_ps | its ring and bias share, against the architecture's 2.5 ps |
| pump_filter_jitter_ps | its pump and filter share, against the architecture's 1.5 ps |
| phase_noise_1mhz_dbc, phase_noise_10mhz_dbc | locked output at 6.0 GHz |
| vco_phase_noise_1mhz_dbc | free-running ring with its bias at 6.0 GHz, against the architecture's -85 dBc/Hz |
| flicker_corner_khz | the ring devices' 1/f^3 corner |
| share_ring_thermal_pct, share_ring_flicker_pct, share_bias_pct, share_pump_pct, share_filter_pct | each source's share of the jitter variance at the worst ratio |
| isf_kvco_ghz_per_v | the oscillator's gain from the ISF and the frozen points |
| isf_fit_residual_ps | largest residual of the edge fits of the kicked run |
| frozen_points_dropped | frozen points without a defined operating point, of 36 |
| noise_cpu_s | CPU seconds of the noise decks and the budget |
| isf_cpu_s, frozen_cpu_s, bias_noise_cpu_s, pump_noise_cpu_s | CPU seconds of each noise deck |

The run folder holds noise_inputs.json, every input of the budget, and phase_noise.csv, the locked phase noise at N = 24 by source in dBc/Hz against offset. `python3 model/noise.py build/signoff/hebilock.sim.blocks/spec/blocks/tt/noise_inputs.json` prints the figures again from that file.

## Fractional mode

In fractional mode the divider's edges carry two more errors, which noise_bench.fractional_budget takes through the same loop. Both enter as a time error of the feedback edge, which reaches the output through G / (1 + G).

| Term | Source | Edge error |
|---|---|---|
| quantisation | the bit-exact sequence of model/modulator.py, 65,536 reference cycles from the modulator's restart | the running sum of D − 6·(M + F/65536), in sixths of an ILFD period of 1/(3·f_out) |
| spacing | the spacing errors and trims of the six ILFD phases | s_a + 0.5 ps·trim_a of the phase that ends the cycle, the running sum of D modulo six |

The one-sided density of the edge errors, with a Hann window so that a tone keeps its power, times |G/(1 + G)|^2, integrated from 10 kHz to 100 MHz, gives the jitter of a setting. The integer mode's jitter at its worst ratio is added in power. The largest spur is the largest bin of the errors' spectrum with a flat top window, taken to the output as (2π f_out |G/(1 + G)|)^2 times the bin's power over 2, from 10 kHz to half the reference. A bin of noise counts as a spur there, so that figure is an upper bound. The loop at a fractional N is the trimmed loop of the nearest whole N from the model's cold starts, its pump current scaled with N, so that Icp·Kvco/N keeps its trimmed value. The code that the logic recomputes for the fractional ratio is not taken here.

The phases' spacing is a design figure until the divider benches measure it. model/noise.py draws six errors with 7.5 ps sigma at each of seeds 1 to 16 (design_spacing), and every figure that rests on it says so where the bench prints it. frac_jitter_design_ps and frac_spur_design_dbc take the spacing of seed 1 with the trims that the logic's calibration left in the model's 200 µs run at 4.001 GHz (doc/model.md), or the sixteen seeds at reset trims where that run gave no trims. Beside them the bench prints the sixteen seeds at reset trims and at their nearest trim codes, which is the least that a calibration can leave.

| Setting | M | F | f_out (GHz) |
|---|---|---|---|
| near-integer | 8 | 131 | 4.000999 |
| near-integer | 11 | 65405 | 5.999001 |
| half | 9 | 32768 | 4.750000 |
| ordinary | 10 | 19661 | 5.150002 |
| just above a sixth | 8 | 10923 | 4.083336 |
| just below two sixths | 9 | 21845 | 4.666664 |
| just above four sixths | 10 | 43691 | 5.333336 |
| just above five sixths | 11 | 54613 | 5.916664 |

| Figure | Meaning |
|---|---|
| frac_jitter_design_ps | jitter in all with the calibrated pattern, worst setting |
| frac_spur_design_dbc | largest spur with the calibrated pattern, worst setting |
| frac_quantisation_ps | quantisation alone through the trimmed loop, worst setting |
| frac_quantisation_top_ps | quantisation alone with the pump current at the top of the bandwidth stack, worst setting |
| frac_jitter_calibrated_ps, frac_spur_calibrated_dbc | the same as frac_jitter_design_ps and frac_spur_design_dbc, printed where the model's calibration ran |
| frac_jitter_reset_trims_ps, frac_spur_reset_trims_dbc | sixteen seeds at reset trims, worst seed and setting |
| frac_jitter_trim_step_ps, frac_spur_trim_step_dbc | sixteen seeds at their nearest trim codes, worst seed and setting |
| frac_noise_cpu_s | CPU seconds of the fractional budget |

The rows frac_jitter and frac_spur read frac_jitter_ps and frac_spur_dbc, which the bench will print once
the divider benches measure the phases' spacing on transistors, because a model row takes the figure that
the circuit shows. Until then it prints the same figures on the design spacing as frac_jitter_design_ps
and frac_spur_design_dbc, and both rows stay unmeasured and in signoff/pending.

### Results

The blocks bench at each corner, `signoff sim signoff/hebilock.toml blocks --corner CORNER`, on a copy of commit 8310d82 (estimates from simulated sensitivities and device noise, the model on schematic runs, with the modulator's bit-exact sequence). Every jitter and spur figure rests on the design spacing, frac_jitter_ps and frac_spur_dbc on seed 1 with the trims of the model's 200 µs calibration run (doc/model.md), the others on sixteen seeds.

| Figure | Limit or budget | tt | ss | ff |
|---|---|---|---|---|
| frac_jitter_design_ps, worst at 4.001 GHz | at most 5 | 2.87 | 2.90 | 3.05 |
| frac_spur_design_dbc, worst at 5.999 GHz | at most −35 | −36.8 | −35.9 | −33.7 |
| frac_quantisation_ps, worst at 4.001 GHz | | 2.41 | 2.12 | 2.64 |
| frac_quantisation_top_ps, worst at 4.001 GHz | 3.3 | 2.88 | 2.42 | 3.61 |
| frac_jitter_reset_trims_ps | | 8.34 | 8.37 | 8.36 |
| frac_spur_reset_trims_dbc | | −13.9 | −13.9 | −14.0 |
| frac_jitter_trim_step_ps | | 2.81 | 2.83 | 2.94 |
| frac_spur_trim_step_dbc | | −52.4 | −52.4 | −52.4 |
| stack top at N = 16 (MHz) | | 8.87 | 8.73 | 9.39 |
| frac_noise_cpu_s | | 6.4 | 7.8 | 5.7 |

Without calibration the spacing pattern leaves a tone of −13.9 dBc at 500 kHz from 5.999 GHz at the worst of the sixteen seeds, and 8.4 ps in all. With the trims of the model's calibration the tone falls to −36.8 dBc at tt and −33.7 dBc at ff, where the trims had not settled (frac_spacing_after_ps 1.15 ps). Trims at their nearest codes would leave −52.4 dBc. At ff the quantisation at the top of the stack, 9.39 MHz, reads 3.61 ps against the architecture's 3.3 ps, above the 3.08 ps that the typical filter gives at 9.4 MHz.

### Checks

The architecture's check figures were run through model/noise.py on the typical filter with Kvco of 3 GHz/V, and tests/test_noise.py holds them. At M = 8 with F = 131, 10923, 20000, 32771 and 45007, trimmed to 7.75 MHz, the quantisation alone reads 2.23 to 2.45 ps, and 2.81 to 3.08 ps at 9.4 MHz, against the architecture's 2.4 and 3.1 ps. At 4.001 GHz with the design spacing at reset trims, the tone sits at 500 kHz and its median over the sixteen seeds is −24.0 dBc, against about −25 dBc. The mean of exp(j2πE/6) over the modulator's phase error E is 0.753 at that setting (tests/test_modulator.py).

## Checks of the method

Each check below was run once at tt, outside the bench, through the functions of scripts/noise_bench.py and model/noise.py on the corner header and leaf netlist of the tt bench run (schematic runs, model budget). All but the ratio check use the ring at band 6 and 0.3761 V, the N = 24 lock state of that run. The linearity, time step and ratio checks ran on the frozen deck of an earlier revision of the bench, with twelve points and the tap loads in place, and compare runs of the same deck.

| Check | Result |
|---|---|
| linearity, kicks of 0.1 fF against 0.2 fF at 200 steps a cycle | ISF rms of the three taps 22.1, 21.3 and 21.3 against 21.3, 21.4 and 21.2 (10^12 rad/C) |
| time step, 100 and 150 against 200 steps a cycle, 0.2 fF | white term 219.9 and 221.3 against 220.8 (10^3 rad^2/s), vbn gain 15.83 and 15.53 against 15.66 GHz/V |
| gain to vctrl from the ISF against the model's band curve | 3.46 against 3.18 GHz/V |
| frozen points started where tap0 crosses 0.342 V, the middle of its swing, in place of VDD/2, 36 points | white term 220.8 against 219.1 (10^3 rad^2/s), gains to vctrl and vbn 3.60 and 16.30 against 3.68 and 16.66 GHz/V |
| ring terms scaled from N = 24 to N = 16 as f_out^2, against the ISF and frozen points taken at the N = 16 lock state (band 18, 0.3562 V, code 6) | jitter at N = 16 of 5.90 against 5.93 ps, gain to vctrl 2.23 GHz/V against the model's 2.00 |

Both kick sizes show the same spike of the ISF of tap0 at about 0.76 of the cycle, so it belongs to the circuit and not to the size of the kick.

## Results

Every figure below is an estimate from simulated sensitivities and device noise (model built on schematic runs), from `signoff sim signoff/hebilock.toml blocks --corner CORNER` on the working tree, with the bias block's lines filtered through 100 kOhm and 10 pF behind a fast start (doc/bias.md). Each run shared the 8 cores with one other run of this work and the runs of other work, at a load of about 6 to 8. The specification's limit is 5 ps, and the architecture's budgets are 2.5 ps for the ring with its bias, 1.5 ps for the pump and filter, 3.2 ps in all and -85 dBc/Hz at 1 MHz from 6.0 GHz for the free-running oscillator.

| Figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps, worst ratio | 1.43 | 1.85 | 1.28 |
| ratio N at the worst | 16 | 22 | 16 |
| ring and bias (ps) | 1.30 | 1.73 | 1.16 |
| pump and filter (ps) | 0.61 | 0.66 | 0.53 |
| locked at 6.0 GHz, 1 MHz (dBc/Hz) | -98.3 | -97.7 | -98.3 |
| locked at 6.0 GHz, 10 MHz (dBc/Hz) | -102.9 | -100.1 | -104.8 |
| free-running at 6.0 GHz, 1 MHz (dBc/Hz) | -78.0 | -78.2 | -76.8 |
| ring thermal share (%) | 56.3 | 71.6 | 43.2 |
| ring flicker share (%) | 2.52 | 2.33 | 2.15 |
| bias share (%) | 23.3 | 13.3 | 37.2 |
| pump share (%) | 2.31 | 2.06 | 1.81 |
| filter share (%) | 15.6 | 10.7 | 15.7 |
| ring flicker corner (kHz) | 248 | 167 | 285 |
| gain to vctrl from the ISF (GHz/V) | 3.61 | 3.13 | 4.11 |
| model's gain at the N = 24 lock state (GHz/V) | 3.18 | 2.88 | 3.40 |
| frozen points dropped, of 36 | 0 | 0 | 0 |
| kicked run (CPU s) | 70.1 | 64.8 | 76.9 |
| frozen points (CPU s) | 4.1 | 1.5 | 3.4 |
| bias lines (CPU s) | 0.9 | 0.8 | 1.6 |
| pump (CPU s) | 0.6 | 0.2 | 0.5 |
| noise budget in all (CPU s) | 75.7 | 67.3 | 82.4 |
| pump seeds (CPU s) | 142.5 | 43.8 | 212.1 |
| whole blocks bench with the model, user time of signoff (CPU min) | 8.9 | 6.8 | 10.7 |

The row jitter is met at every corner, and the loop bench presets the filtered lines at their level under the switching rings, so that they hold still through its run (doc/failures/bias-line-preset-switching-level.md). Before the line filters the bias lines set 95% to 96% of the jitter variance and the row was missed at every corner, with 6.21, 7.76 and 5.03 ps (doc/failures/jitter-bias-line-noise.md). The ring's own devices now set most of it, and the pump and filter meet their budget at every corner. The free-running oscillator misses the architecture's -85 dBc/Hz at 1 MHz, and the ring alone would give -84.5 dBc/Hz at tt (doc/failures/vco-phase-noise-ring-floor.md). The gain to vctrl from the ISF lies 9 to 21% above the model's band curve, so the line gains and with them the bias share may read high by about as much. doc/plots/phase_noise_tt.png shows the locked phase noise at N = 24 by source at tt. Below about 1 MHz the bias lines set the locked noise, from the thermal noise of their filter resistors below the filters' corner, which the loop suppresses.

The blocks bench took 8.9 and 10.7 CPU-minutes at tt and ff, over the architecture's 8 minutes a corner, 3.5 of them in the pump seeds at ff. The same circuit's first runs, on a less loaded machine, took 7.1, 5.8 and 9.5 CPU-minutes, and the bench before the line filters 6.3, 5.3 and 8.7, so most of the rise is the load. Every noise figure of the table is the same to its digits as in those first runs.

The budget leaves out the noise of the ILFD, the divider, the detector, the buffer and the supply, and takes the pump's noise only for the detector's reset pulse.
