# The pump gives the loop filter less charge than its held currents

The third attempt at the model agreement budget. On the pump of degenerated groups model_agreement read 17.04%, 15.27% and 15.06% at tt, ss and ff against the architecture's 10%, and the transistor loop took back about 30% less of the 100 ps step than the model in the first three reference cycles after it (doc/failures/loop-agreement-grouped-pump.md). A dump capacitor of 8 pF and a hold capacitor on the pump's common gate did not help (doc/failures/loop-agreement-ibias-hold.md).

## Cause

The model's pump took its currents from decks whose pump output is held by a source. In the loop the output drives the filter, and cp moves by about 10 mV during a 100 ps pulse. The pump then gives the filter about a quarter less charge than its held currents. A first form of benches/pump_charge.sp (schematic, tt, code 5, filter preset at 0.374 V, 1 ps largest step, each feedback skew held for two reference periods, the charge read from the filter's capacitor voltages) and the same schedule on benches/pfd_skew.sp with the output held at 0.374 V gave these charges in the second period of each skew, against fdiv minus ref at the detector inputs.

| Skew at the inputs (ps) | Held output (fC) | On the filter (fC) | Ratio |
|---|---|---|---|
| −94.8 | −4.095 | −2.986 | 0.73 |
| −54.8 | −2.340 | −1.729 | 0.74 |
| −24.8 | −0.994 | −0.682 | 0.69 |
| −4.8 | −0.089 | 0.039 | |
| +15.2 | 0.821 | 0.756 | 0.92 |
| +35.2 | 1.698 | 1.452 | 0.86 |
| +65.2 | 2.997 | 2.461 | 0.82 |
| +105.2 | 4.719 | 3.791 | 0.80 |

The charge on the filter rises in a straight line with the lag on either side of zero, with a slope of 33.6 µA against 44.5 µA held on the lead side and 33.7 µA against 43.3 µA on the lag side, so the loss is a loss of gain rather than of large pulses only. The whole loss arrives within 150 ps of the reference source's edge, while the detector's outputs are high, and in the rest of the period the filter's charge moves by only 0.08 fC. In the present deck with the pump's internal nodes saved, the down source's drain fell by 12 mV during a 100 ps down pulse while cp fell by 8 to 10 mV, and went back near its level before the pulse once the switch steered it to dump. The drain capacitance of the steered source, about 10,000 fins, most likely keeps part of each pulse from the filter and returns it to dump. The loss of 1.1 fC would take about 100 fF at that swing. That path was not separated from others. The pump's output capacitance of 1.3 to 13.5 fF measured earlier is that of the idle pump, with both switches steering to dump.

A held deck therefore overstates the charge of every pulse by about 30%, the 30% that the model took back too fast after the step. The charge's zero lies 2 to 3 ps lower on the filter in these runs (−5.9 ps against −2.8 ps), nearer the transistor loop's −5.3 ps before the step at tt. The model keeps the zero of the skew deck, whose seven skews and 1 ps step place it more finely, and a zero taken from the filter has not been tried.

## Fix

benches/pump_charge.sp puts the detector, the bias block and the pump of pfd_skew.sp on circuits/loop_filter.sp, preset at the bench vctrl, through a 0 V probe that reads the pump's current. The loop bench runs it at the loop's code with the feedback source at −100, 0 and +100 ps, each held for two periods after one at zero skew, with a 4 ps largest step. The slopes of the charge from the middle skew to the lagging one and from the leading one to the middle give the model's up and down currents at that code (loop.charge_currents, filter_up_ua and filter_down_ua), and the model's detector skew is taken from them so that the model still settles at zero_charge_skew_ps. The deck's charges at tt differ from those of a 2 ps largest step by at most 0.02 fC, and the probe's charges from those of the capacitor voltages by at most 0.005 fC. With the bias block's en and cal on static sources the deck stopped with 'timestep too small' at a 2 ps largest step, once with the probe and once without it. With both through 1 kOhm, as the logic drives them, it ran at 2 ps without the probe and at 4 ps with it.

| Corner, code | Held up, down (µA) | On the filter up, down (µA) | Deck CPU (s) |
|---|---|---|---|
| tt, 5 | 43.72, 43.70 | 33.56, 33.08 | 16 |
| ss, 6 | 42.76, 42.57 | 33.76, 30.93 | 18 |
| ff, 4 | 46.24, 46.22 | 32.67, 33.88 | 16 |

The currents come from the loop bench runs below (schematic). The deck's CPU comes from runs of the deck alone through loop.filter_charges at the same code and bench vctrl, which gave the same currents to the digit.

## Runs

`signoff sim signoff/hebilock.toml loop --corner CORNER` on the working tree (schematic, and the model for agreement_pct), one corner after the other on 1 core, against the sign-off run of .ci/run on a clean clone of commit 5a6bb8e with the held currents.

| Figure | tt, held | tt, filter | ss, held | ss, filter | ff, held | ff, filter | Limit |
|---|---|---|---|---|---|---|---|
| agreement_pct | 17.04 | 5.89 | 15.27 | 6.70 | 15.06 | 3.09 | at most 20, architecture 10 |
| model_path_skew_ps | | −2.00 | | 1.13 | | −1.39 | |
| model_settled_offset_ps | −1.53 | −1.00 | −5.23 | −4.35 | 1.03 | 1.33 | |
| static_phase_error_ps | 5.31 | 5.31 | 9.71 | 9.71 | 1.43 | 1.43 | at most 15 |
| lock_error_ppm | 18.12 | 18.12 | 9.89 | 9.89 | 37.95 | 37.95 | at most 100 |
| ref_spur_dbc | −56.73 | −56.73 | −58.37 | −58.37 | −57.35 | −57.35 | at most −35 |
| vctrl_offset_mv | −0.13 | −0.13 | −0.01 | −0.01 | 0.18 | 0.18 | −2 to 2 |
| blocks_cpu_s | | 205 | | 158 | | 162 | |
| bench_cpu_s | 994 | 1186 | 962 | 982 | 1043 | 1160 | |
| user time of the command (s) | | 1190 | | 985 | | 1164 | |

Every row of the loop bench is met at the three corners, and model_agreement meets the architecture's 10%. The transistor loop's figures do not change, since its deck is the same. The model's first 15 reference cycles after the step now lie within 2.1 ps of the transistors' at ss and 1.1 ps at ff, where the held currents left 17 ps at tt six cycles after the step. The largest difference moved to the tail, +6.70 ps 156 ns after the step at ss and +3.09 ps 384 ns after it at ff, where the model settles 5.4 ps and 2.8 ps above the transistors (−4.35 against −9.71 ps at ss and +1.33 against −1.43 ps at ff over the last 25 reference cycles). The model's trace at tt was not kept. The runs took place at a load of 5 to 7 on the 8 cores.

The blocks bench's own model, for the bandwidth, phase margin and lock time rows, took the held currents of benches/pump_codes.sp at every code. It now takes them times the share that the charge deck gives at two codes, and the trim constant was raised to match (doc/failures/blocks-filter-charge.md).
