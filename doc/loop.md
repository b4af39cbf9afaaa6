# Closed loop on transistors

The closed-loop deck benches/loop.sp holds the whole core at one ratio N = 2M of 16 to 24 with every
analog block on transistors. The sign-off runs it at N = 24 (ratio code 4, 6.0 GHz) with a 100 ps
reference step, and the text below gives the figures of that bench unless it names another ratio. The reference enters through 1 kOhm with 25 ps edges, clk_out drives the
specified 20 fF, and fcnt drives 0.6 fF in place of the counter flip-flop's clock pin. The logic's
outputs do not change once it has released the loop, so they are sources behind 1 kOhm at the levels
it holds in lock: en high, cal and the forcing inputs low, pfd_en high, and the band and trim codes
found below. The logic's own lock detection is exercised around the model by the logic bench.

The loop starts as close to lock as the bench can place it, so that the whole run after the
reference step is the loop's response to that step. The preset puts C1 on the vctrl where the deck's
own oscillator runs at N·f_ref, the ring bias on its settled level and the first feedback edge on the
first reference edge.

## Ratio and reference step

`make loop CORNER=c RATIO=n STEP_PS=s` passes the ratio and the step to scripts/corner.py through the
environment. Without them the bench runs the sign-off's N = 24 and 100 ps.

| Variable | Make variable | Values | Default |
|---|---|---|---|
| LOOP_RATIO | RATIO | 16, 18, 20, 22 or 24 | 24 |
| LOOP_STEP_PS | STEP_PS | above 0 and at most 1000 ps | 100 |

A value outside these fails the bench before any run. The ratio sets the ratio code M − 8 on the
deck's ratio inputs, the target frequency N·f_ref of the band search, the bench vctrl, the preset and
the settled_vctrl row, the modulus M of the logic's trim and the bench's own trim rule, and the count
of clk_out periods in the lock row. The figure windows are whole reference cycles and do not change.
The bench writes the ratio code and the step into step_state.txt, and the model takes both from
there, so that the model's step is always the one that the deck ran. The run folder of `make loop`
is build/loop/CORNER_nRATIO, so that two runs can share the machine.

## Procedure

The corner script (scripts/corner.py, bench loop) runs these steps at each corner.

1. Band. A binary search over the band code at 0.50·VDD, on benches/vco_band.sp, finds the first
   band at or below N·f_ref, and the nearer of it and its neighbour is kept. Each oscillator run
   stops at the ninth rising edge of tap0, where its frequency is taken.
2. Bench vctrl. The chosen band is simulated at 0.30 and 0.70·VDD, and vctrl for N·f_ref is
   interpolated. Two more runs, at that vctrl and 12 mV above it, give the local gain.
3. Trim code. All 16 pump codes are simulated with the bias block in one run
   (benches/pump_codes.sp), which also reads the forcing taps v_lo and v_hi of the ladder. The loop
   runs the code that the logic would set. For that the chosen band is simulated once with vctrl on
   each tap, each frequency gives the gain count that the logic would take, 128·f_osc/f_ref to the
   nearest count, and the code is the one that hebilock_trim picks from these counts at M = 12, with
   trim_constant and gain_curvature at their resets and the pump table that bring-up writes
   (logic_trim_code in model/loop.py, which tests/test_trim.py holds to the logic itself). The
   bench's own rule is printed beside it as bench_icp_code. It keeps the code whose current is
   nearest, on a log scale, to 2π·N·fc/(R1·Kvco) for fc = 7.75 MHz, with R1 read from the loop
   filter in the simulated netlist at the corner's rscale.
4. Lock point of the pump and the detector. Three block decks at the chosen code give the model its
   pump and detector at the bench vctrl of step 2 (see Static phase error).
5. Bias lines and settling run. The deck runs open-loop twice for 32 ns, with pfd_en low and the
   filter preset at the bench vctrl. The ring bias lines reach the rings through filters of about
   1 µs (doc/bias.md), and the switching rings draw a few nA more gate current from them than the
   still rings of the operating point, so each line relaxes towards another level for microseconds.
   The first run starts the lines at their operating point and reads each line's drift rate from a
   line through its 2 ns means from 8 ns on, past the start's kick. A line lies its filter's time
   constant times that rate from the level that it settles at, so it is preset at its starting point
   moved by as much, which also takes off the kick. The time constant is the filter's resistor times
   its capacitor, read from the netlist at the corner's rscale and cscale. The second run starts the
   lines at these presets, and its output frequency over the last 8 ns, against the local gain, moves
   the preset vctrl onto N·f_ref. Its own drift rates refine the presets in the same way
   (doc/failures/loop-preset-offset.md, doc/failures/bias-line-preset-switching-level.md).
6. Edge run. A 5 ns open-loop run from the final preset gives the first rising edge of fdiv and the
   delay of a reference edge through its 1 kOhm. The reference's first edge is placed on that fdiv
   edge.
7. Transient. The reference runs at 250 MHz, every edge from 40 ns on is delayed by the step, and
   the run ends at 540 ns, with trapezoidal integration and a 3.3 ps largest step at every ratio (50
   steps a cycle at 6 GHz, 75 at 4 GHz). Every reference source of the deck also carries corners at
   zero every 2 ps over the first nanosecond, where the divider makes its first edge from the preset
   state (doc/failures/loop-ratio-timestep-ff.md). The model starts from the loop's state at the step, so the loop needs only ten reference
   cycles past its preset before it. The 125 cycles after the step hold 100 for the step to settle
   (400 ns) and the 25 of the 100 ns figure window, whose last 20 give the lock row. At ff the loop
   leaves its last plateau about 340 ns after the step (doc/failures/loop-lock-ff-plateau.md). Every length is
   whole reference cycles, and every rising reference edge before the end is written
   (doc/failures/loop-run-end-reference.md). Every rising reference edge carries corners every 5 ps
   from 30 ps before to 150 ps after it, which force finer steps where the detector and pump switch
   (doc/failures/loop-plateaus.md). The deck runs at ngspice's default charge tolerance
   (doc/failures/loop-bench-cpu.md).
8. Model. The model's parameters for the step (model_params.txt) take the pump currents of step 3,
   with the row of the loop's code replaced by the currents on the filter of step 4, and the filter
   values and the detector's reset pulse at the corner. The model's detector takes the path skew of
   step 4. The band record is the line through the two local gain runs of step 2, written at 0.30,
   0.50 and 0.70·VDD, because the quadratic through the band's own three points misses the slope at
   the lock point (see Model agreement).

The open-loop runs and the transient start from the same initial state: the filter nodes cp,
c1_top and vctrl at the preset vctrl, vbn and vbp at their presets, the detector idle with the
feedback latch disarmed, the divider just past an output edge, the ring tail mean node at VDD/2 and
one ring tap low. The operating point is solved with these nodes held.

`make loop` runs the bench at one corner through signoff. `make loop-long` runs the same bench outside
signoff to 1 µs (step at 40 ns, 960 ns after it) in build/loop_long/CORNER, and
`python3 scripts/loop_long.py CORNER --after 500e-9 --max-step 2p` repeats the bench's own run with
a smaller step. Both take RATIO and STEP_PS as `make loop` does. `make loop-mismatch` runs the sign-off bench with offsets (see Run with offsets).

## Figures

| Figure | Definition |
|---|---|
| ratio_n, reference_step_ps | the ratio and the reference step that the bench ran |
| gain_count_low, gain_count_high | the logic's gain counts from the oscillator runs on the forcing taps |
| trim_relative_current | the quotient c·M/Δ_lock that the trim matches against the pump table |
| logic_icp_code | the code that the logic would set from those counts |
| bench_icp_code | the code of the bench's own rule from its local gain |
| preset_icp_code, preset_icp_ua | the code that the loop runs, the logic's, and the mean of its up and down currents in the pump codes run |
| lock_up_ua, lock_down_ua | up and down currents at that code with the output held at the bench vctrl |
| filter_up_ua, filter_down_ua | slopes of the pump's net charge into the loop filter against the feedback's lag and lead, the model's pump currents at that code |
| zero_charge_skew_ps | fdiv minus ref at the detector inputs at which a reference period leaves no net charge on the pump output |
| pfd_pulse_ps | the detector's reset pulse that the model takes |
| model_pump_offset_ps | fdiv minus ref at which the model's pump alone leaves no net charge |
| model_path_skew_ps | the model detector's reference path delay over its feedback path, zero_charge_skew_ps less model_pump_offset_ps |
| model_settled_offset_ps | mean fdiv minus ref of the model's step run over its last 25 reference edges |
| lock_error_ppm | largest error of the time of N clk_out periods against the reference period, over the last 20 reference cycles |
| ref_spur_dbc | sideband at 250 MHz from the clk_out edge times over the last 100 ns, as narrow-band phase modulation |
| power_mw | mean supply power over the last 100 ns, with the buffer and its load |
| static_phase_error_ps | magnitude of the mean fdiv minus ref edge time over the last 100 ns |
| settled_vctrl_v | mean vctrl over the last 100 ns |
| vctrl_offset_mv | settled_vctrl_v minus the preset vctrl, the vctrl for N·f_ref from the settling run (row settled_vctrl, within ±2 mV) |
| vbn_drift_from_op_mv_per_us, vbp_drift_from_op_mv_per_us | drift rate of each bias line in the first open-loop run, from its operating point |
| vbn_drift_preset_mv_per_us, vbp_drift_preset_mv_per_us | the same in the second run, from the presets |
| preset_vbn_v, preset_vbp_v | the bias lines' presets of the edge run and the transient |
| vbn_change_mv, vbp_change_mv | mean of each bias line over the last 100 ns less its mean over the first 20 ns of the transient |
| first_feedback_phase_ps | first fdiv edge minus the nearest reference edge |
| phase_before_step_ps | mean fdiv minus ref over the later half of the run before the step (20 ns) |
| peak_after_step_ps, overshoot_ps | fdiv minus ref of largest magnitude after the step, and its most positive value |
| settle_1ps_ns | time from the step after which fdiv minus ref stays within 1 ps of its final mean, with a notice where that lies inside the figure window |
| blocks_cpu_s, open_loop_cpu_s, loop_cpu_s, bench_cpu_s | CPU time of the block runs, the open-loop runs, the transient and the whole bench |

## Step state

The bench writes phase_after_step.csv, the fdiv minus ref edge time of every reference cycle from
the middle of the run before the step (20 ns before it), lock_after_step.csv, the lock row's error of
N clk_out periods against every reference period from the step on, and step_state.txt, from which
the model starts its own response to the same step. step_state.txt has one record a line, in SI units.

| Record | Content |
|---|---|
| t_step | where the first delayed reference edge would have come without the step |
| phase | fdiv minus ref at the last reference edge before the step, one reference period before t_step |
| period | fdiv period ending at that edge |
| vctrl, c1, cp | filter voltages at that edge |
| icp_code | pump trim code |
| band | band code |
| ratio_code | ratio code, M − 8 |
| step | reference step |

## Static phase error

The transistor loop settles with fdiv behind ref by a few ps. The detector's latches switch away
from VDD/2, and its two inputs arrive with different edges. ref rises from 20 to 80% of VDD in
15.0 ps through its 1 kOhm, and fdiv in 4.3 ps from the divider's output inverter of 3 fins (tt).
The pump's up and down currents also differ a little at the lock point, and the longer of its two
pulses then makes up the difference. The model takes both effects from block decks at the loop's
code, with the pump output held at the bench vctrl of step 2 by a source that reads its current.
A third deck puts the pump on the loop filter and gives the model's pump currents.

| Deck | Circuit | Result |
|---|---|---|
| benches/pump_lock.sp | bias block and one pump, its switch inputs and code behind 1 kOhm | up current with up on and down off, then down current with down on and up off, one operating point each |
| benches/pfd_skew.sp | detector loaded by the pump and fed by the bias block | net charge on the pump output in each reference period, and fdiv minus ref at VDD/2 at the inputs |
| benches/pump_charge.sp | detector, bias block and pump as in pfd_skew.sp, the pump driving circuits/loop_filter.sp preset at the bench vctrl through a 0 V probe | net charge into the filter in each reference period, and fdiv minus ref at VDD/2 at the inputs |

The skew deck drives ref as the loop bench does, from 25 ps edges through 1 kOhm. It drives fb
through an inverter of the divider's output size, whose input comes through 1 kOhm from an inverted
copy of the reference's waveform, and so gives the input fdiv's edge. The corner script moves the
feedback source by seven skews from -15 to +15 ps. The inverter's delay adds about 5 ps, so the
skews at the inputs run from about -10 to +20 ps. The deck holds each skew for two reference
periods after two at zero skew and takes the second, integrating the output current from 1 ns
before its reference edge over one period, with a 1 ps largest step. zero_charge_skew_ps lies
between the two skews whose charges bracket zero, by linear interpolation. Where all seven charges
have one sign, as under offsets, the sources move so that the skews centre on the zero of the
straight line through the charges, and the deck runs once more
(doc/failures/pfd-skew-range-mismatch.md). The measurement fails where the charge crosses zero more
than once, where it falls as the feedback lags, where the line's zero lies beyond 1 ns, or where the
second run does not bracket the zero either.

The charge deck drives its inputs as the skew deck does, with the feedback source at -100, 0 and
+100 ps, each held for two reference periods after one at zero skew, and takes the charge of the
second, with a 4 ps largest step. The charge rises in a straight line with the feedback's lag on
either side of zero skew, so the slope from the middle skew to the lagging one is the up current
and the slope from the leading one to the middle is the down current. The measurement fails unless
there are three skews that hold a lead and a lag and the charge rises with the lag on both sides.
On the filter the pump gives 71 to 79% of the charge of its held currents (see Results). cp moves
by about 10 mV during a 100 ps pulse, and the drain of the steered source follows it and returns
to the dump level once the switch opens, so the drain's capacitance most likely keeps part of each
pulse from the filter (doc/failures/loop-agreement-filter-charge.md). The loop's gain on
transistors is that of the currents on the filter, and the model's pump takes them in the row of
the loop's code.

The model's detector holds both outputs high for the reset pulse τ, so that its pump alone settles at

  Δ_pump = τ·(I_down − I_up) / min(I_up, I_down)

of fdiv behind ref. Its detector then delays the reference path by zero_charge_skew_ps less Δ_pump
(the plusarg +pfd_skew of model/pfd.sv), so that the model settles at zero_charge_skew_ps. The
loop bench measures the model's settled offset on the model's own step run. No figure of the
closed-loop run enters the model.

The skew deck holds the pump output still and gives fb no gate load beyond the detector's, while
in the loop cp ripples during the pulses and fdiv also drives the divider's first cell. The part of
the loop's static phase error that the decks miss (see Results) has not been traced further. The
leakage of the filter's forcing switches, 0.44 nA at tt with cp at 0.373 V in a DC check, moves the
phase by only 0.04 ps.
doc/failures/pfd-skew-input-edges.md gives the first form of the skew deck, whose equal input edges
missed most of the offset.

## Run with offsets

`make loop-mismatch CORNER=c` runs the sign-off bench outside signoff, with every device's
threshold offset drawn at the seed LOOP_MISMATCH_SEED of the Makefile, 7. The corner header carries
`.option seed=7`, and every deck that the bench runs, the loop deck and each block deck, gets
mismatch = 1. A deck without a mismatch parameter fails to render rather than run without offsets.
The run folder is build/loop_mismatch/CORNER, and results.txt there holds one figure a line.

| Record | Content |
|---|---|
| corner, seed, mismatch | the run's corner, its seed and 1 |
| lock_error_ppm, ref_spur_dbc, static_phase_error_ps, vctrl_offset_mv, agreement_pct | the bench's figures |
| logic_icp_code, bench_icp_code, preset_icp_code | the codes, as in Figures |
| zero_charge_skew_ps, model_settled_offset_ps | the detector's measured offset and the model's settled offset |
| bench_cpu_s | CPU time of the whole bench |

ngspice draws the offsets of each deck in that deck's own order of instances. The block decks
therefore see other offsets than the blocks inside the loop deck. The code, the lock point and the
skew that the model takes belong to those draws, while the lock, spur and static phase error figures
are the loop deck's own.

`make loop-mismatch CORNER=tt` on the circuits of commit 7f89816 (schematic, seed 7) gives the record
below. The run took 975 CPU-seconds.

| Figure | tt, seed 7 | Limit |
|---|---|---|
| logic, bench and preset code | 5, 5 and 5 | |
| zero_charge_skew_ps, model_settled_offset_ps | 2.08, 3.47 | |
| lock_error_ppm | 14.06 | at most 100 |
| ref_spur_dbc | -58.68 | at most -35 |
| static_phase_error_ps | 0.99 | at most 15, stretch |
| vctrl_offset_mv | 0.08 | -2 to 2 |
| agreement_pct | 16.27 | at most 20 |

Two earlier runs of the target missed. On the pump of commit 97346ab, whose single-instance mirrors
let up and down part under offsets (design review R24), the loop settled with fdiv 183 ps ahead of
ref, with 44.3 ppm and -55.8 dBc. On the pump of degenerated groups with its first, one-stage dump
follower the loop deck's own draw settled at 7.12 ps, 20.1 ppm and -57.3 dBc, but the skew deck's
draw read -44.1 ps, of which the follower's offset made all but about 4 ps
(doc/failures/pump-dump-follower-offset.md). The model's agreement means little under offsets,
because its pump and detector come from other draws than the loop deck's.

## Results

### Runs at N = 16 and 20, and at ff with the longer settling

These figures come from `make loop CORNER=c RATIO=n`, that is `signoff sim signoff/hebilock.toml loop
--corner c` with LOOP_RATIO set (schematic, the model for agreement_pct), at mismatch 0, two runs at a
time beside the runs of other work at a load of about 4 to 8 on the 8 cores. The runs at ff at N = 16
and 20 and at ss at N = 16 ran the 440 ns bench of commit 3baae39. The others ran the 540 ns bench of commit 2076bc6,
whose step has 100 cycles to settle. The column at N = 24 at ff is that bench run outside signoff as
`python3 scripts/loop_long.py ff --after 500e-9` on commit 1a81d78, which gives it the same length,
and the column at N = 24 at tt is the sign-off bench through signoff.

| Figure | ff, 16 | ff, 20 | ss, 16 | ss, 20 | tt, 16 | tt, 20 | ff, 24 | tt, 24 | Limit |
|---|---|---|---|---|---|---|---|---|---|
| bench length (ns) | 440 | 440 | 440 | 540 | 540 | 540 | 540 | 540 |  |
| preset band, bench vctrl (V) | 29, 0.35502 | 19, 0.38227 | 11, 0.35790 | 5, 0.28685 | 18, 0.35399 | 11, 0.37212 | 11, 0.34309 | 6, 0.37383 |  |
| local gain (GHz/V) | 2.69 | 3.34 | 2.13 | 2.50 | 2.40 | 3.01 | 4.22 | 3.67 |  |
| logic and bench code, current (µA) | 6 and 4, 63.0 | 6 and 4, 63.0 | 8 and 6, 58.5 | 8 and 6, 58.5 | 7 and 5, 59.8 | 7 and 5, 59.8 | 6 and 4, 63.0 | 7 and 5, 59.8 |  |
| zero_charge_skew_ps | 1.42 | 0.83 | 0.08 | 1.80 | 1.17 | 0.72 | 1.71 | 0.68 |  |
| phase_before_step_ps | -0.26 | -2.07 | 0.00 | 2.92 | -0.11 | -0.35 | -0.94 | -1.25 |  |
| lock_error_ppm | 13.05 | 14.40 | 8.14 | 8.00 | 5.23 | 5.48 | 4.63 | 7.44 | at most 100 |
| ref_spur_dbc | -68.46 | -64.40 | -69.13 | -63.25 | -68.17 | -62.98 | -59.21 | -57.84 | at most -35 |
| power_mw | 2.92 | 2.97 | 1.66 | 1.65 | 2.16 | 2.19 | 2.96 | 2.21 | at most 20 |
| static_phase_error_ps | 2.39 | 2.14 | 1.32 | 3.14 | 2.42 | 1.62 | 3.10 | 1.66 | at most 15, stretch |
| vctrl_offset_mv | 0.009 | 0.004 | -0.038 | 0.071 | -0.115 | -0.115 | 0.205 | -0.208 | -2 to 2 |
| peak_after_step_ps, overshoot_ps | -100.1, 13.63 | -102.0, 12.40 | -100.6, 10.17 | -97.3, 13.08 | -99.9, 10.48 | -100.4, 9.60 | -100.9, 13.59 | -101.3, 8.72 |  |
| settle_1ps_ns | 276 | 260 | 244 | 336 | 280 | 312 | 336 | 288 |  |
| model_settled_offset_ps | 2.17 | 1.58 | 1.96 | 3.07 | 1.73 | 1.29 | 1.96 | 1.24 |  |
| agreement_pct | 2.31 | 1.52 | 11.21 | 11.14 | 2.05 | 1.79 | 3.04 | 0.94 | at most 20 |
| blocks_cpu_s, open_loop_cpu_s, loop_cpu_s | 233, 171, 867 | 174, 132, 738 | 189, 114, 635 | 166, 115, 917 | 172, 116, 897 | 172, 124, 871 | 167, 135, 944 | 159, 127, 935 |  |
| bench_cpu_s | 1272 | 1045 | 937 | 1199 | 1185 | 1168 | 1246 | 1222 |  |

Every row is met at every ratio and corner that ran. At N = 16 and 20 the spur lies -63.0 to -69.1 dBc,
below the -58.4 to -59.7 dBc of the sign-off run of commit 242ec0b at N = 24. At ss agreement_pct reads
11.1 and 11.2%, above the architecture's aim of 10% and within the specification's 20%. There the
transistors take back the step faster than the model, and the largest difference is -11.2 ps at the
eighth and ninth reference edges after the step, 32 to 36 ns, where the model's trace reads -14.6 and
-8.8 ps. The traces lie within 1.2 ps of each other again by the twentieth edge. This has not been
traced further.

At N = 18 and 22 only the open-loop deck of doc/failures/loop-ratio-timestep-ff.md has run, at ff.

The ff column at N = 24 is the run behind doc/failures/loop-lock-ff-plateau.md. The 440 ns bench
would have read its lock row from the 20 reference periods 320 to 396 ns after the step, where the
same run reads 63.5 ppm, near the 65.5 ppm of the sign-off run of commit 242ec0b. With 100 cycles
to settle the row reads 4.63 ppm.

The 540 ns bench took 1168 to 1246 CPU-seconds where it ran, 19.5 to 20.8 minutes, within the
25 minutes a corner of the architecture's table, at a load average that fell from about 6 to 1 during
the last runs. At N = 24 it reads 7.44 ppm at tt, where the sign-off run of commit 242ec0b read 7.3.
The 540 ns bench has not run at N = 24 at ss.

### Runs with the trim on the filter's charge

These figures come from `signoff sim signoff/hebilock.toml loop --corner CORNER --out build/signoff_loop_CORNER`
on the working tree after commit b77f0ae (schematic, the model for agreement_pct), the three corners at once on
3 cores at a load of about 6 to 8 on the 8 cores. The circuits and the deck are those of the runs with the
filtered bias lines below. The trim constant now resets to 49.92 in place of 38.05, because the pump gives the
filter about three quarters of its held currents' charge (doc/failures/blocks-filter-charge.md), so the logic's
code at N = 24 rose by two at every corner. The bench code is the bench's own rule on the held currents, which
it only prints.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| preset band, bench vctrl (V) | 6, 0.37383 | 2, 0.35080 | 11, 0.34309 | |
| logic and bench code, current (µA) | 7 and 5, 59.8 | 8 and 6, 58.5 | 6 and 4, 63.0 | |
| lock_up_ua, lock_down_ua | 59.678, 59.647 | 58.520, 58.212 | 63.156, 63.133 | |
| filter_up_ua, filter_down_ua | 45.048, 45.978 | 44.782, 39.902 | 43.901, 45.652 | |
| zero_charge_skew_ps | -4.08 | -7.03 | -1.08 | |
| model_pump_offset_ps, model_path_skew_ps | 1.30, -5.38 | -10.85, 3.82 | 1.80, -2.87 | |
| vbn_change_mv, vbp_change_mv | -0.010, +0.007 | -0.009, +0.000 | -0.013, +0.032 | |
| phase_before_step_ps | -8.64 | -9.56 | -4.06 | |
| lock_error_ppm | 12.72 | 6.63 | 12.26 | at most 100 |
| ref_spur_dbc | -57.11 | -58.53 | -57.93 | at most -35 |
| power_mw | 2.21 | 1.68 | 2.96 | at most 20 at tt |
| static_phase_error_ps | 6.71 | 10.23 | 2.13 | at most 15, stretch |
| the same, codes 5, 6 and 4 | 4.97 | 9.74 | 0.014 | |
| vctrl_offset_mv | -0.25 | -0.10 | 0.11 | -2 to 2 |
| peak_after_step_ps, overshoot_ps | -110.7, -0.60 | -113.5, -2.36 | -104.5, 7.90 | |
| settle_1ps_ns | 260 | 228 | 276 | |
| model_settled_offset_ps | -2.82 | -5.12 | -0.30 | |
| agreement_pct | 5.59 | 7.50 | 2.71 | at most 20 |
| blocks_cpu_s, open_loop_cpu_s, loop_cpu_s | 185, 123, 870 | 184, 127, 817 | 196, 136, 881 | |
| bench_cpu_s | 1179 | 1128 | 1213 | |
| user time of the command (s) | 1183 | 1133 | 1217 | |

Every row is met, and model_agreement meets the architecture's 10% at every corner. The static phase error
at ss, 10.23 ps, lies 0.23 ps above the architecture's 10 ps budget, within the specification's 15 ps. Against
the lower codes the settling to 1 ps after the step is 12 to 40 ns shorter, and the spur moves by -0.3, -0.2
and +2.1 dB at tt, ss and ff.

### Runs with the filtered bias lines

These figures come from `signoff sim signoff/hebilock.toml loop --corner CORNER` on the working tree
(schematic, the model for agreement_pct), with the bias block's lines filtered through 100 kOhm and
10 pF behind a fast start (doc/bias.md) and the lines preset at their level under the switching
rings (step 5). The tt run shared the machine with the blocks bench at tt and the ss and ff runs ran
together, among the runs of other work, at a load of about 6 to 8 on the 8 cores. The earlier lines
are those of the sign-off run of commit 5a6bb8e below. The first run with the filtered lines, whose
deck started them at their operating point, read 12.12, 15.04 and 9.47 ps of static phase error
(doc/failures/bias-line-filter-loop-drift.md).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| preset band, bench vctrl (V) | 6, 0.37383 | 2, 0.35080 | 11, 0.34309 | |
| logic and bench code, current (µA) | 5 and 5, 43.8 | 6 and 6, 42.7 | 4 and 4, 46.1 | |
| lock_up_ua, lock_down_ua | 43.718, 43.705 | 42.746, 42.563 | 46.242, 46.228 | |
| zero_charge_skew_ps | -2.91 | -7.04 | 0.29 | |
| vbn_drift_from_op_mv_per_us, vbp_drift_from_op_mv_per_us | 0.306, -0.611 | 0.486, -0.249 | 0.292, -1.168 | |
| vbn_drift_preset_mv_per_us, vbp_drift_preset_mv_per_us | 0.0165, -0.0206 | -0.0017, -0.0067 | 0.0151, -0.0065 | |
| preset_vbn_v, preset_vbp_v | 0.414778, 0.255766 | 0.420550, 0.219157 | 0.407546, 0.293080 | |
| open_loop_ghz, preset_vctrl_v | 6.000561, 0.37367 | 5.996097, 0.35199 | 5.97773, 0.34837 | |
| vbn_change_mv, vbp_change_mv | -0.012, +0.007 | -0.007, -0.001 | -0.014, +0.031 | |
| phase_before_step_ps | -7.17 | -7.42 | -2.70 | |
| lock_error_ppm | 12.29 | 11.33 | 13.57 | at most 100 |
| ref_spur_dbc | -56.83 | -58.29 | -60.00 | at most -35 |
| power_mw | 2.17 | 1.68 | 2.92 | at most 20 at tt |
| static_phase_error_ps | 4.97 | 9.74 | 0.014 | at most 15, stretch |
| the same, earlier lines | 5.31 | 9.71 | 1.43 | |
| vctrl_offset_mv | -0.24 | -0.10 | 0.17 | -2 to 2 |
| peak_after_step_ps, overshoot_ps | -109.3, 1.79 | -111.4, -3.29 | -102.7, 11.76 | |
| settle_1ps_ns | 276 | 268 | 288 | |
| model_settled_offset_ps | -1.65 | -5.37 | 1.03 | |
| agreement_pct | 17.39 | 15.82 | 16.47 | at most 20 |
| the same, earlier lines | 17.04 | 15.27 | 15.06 | |
| blocks_cpu_s, open_loop_cpu_s, loop_cpu_s | 191, 148, 950 | 163, 120, 784 | 166, 140, 868 | |
| bench_cpu_s | 1289 | 1068 | 1174 | |

Every row is met. The presets leave each line drifting at 1% to 5% of its rate from the operating
point, and over the transient the lines move by at most 0.031 mV, where the first run with these
filters moved them by 0.10 and 0.21 mV at tt. The static phase error is within 0.03 ps of the earlier
lines' at ss, 0.34 ps below it at tt and 1.4 ps below it at ff, and agreement_pct reads 0.4 to
1.4 points above. The second open-loop run of 32 ns takes about 55 to 70 CPU-seconds of the open-loop time, in proportion to its length. The bench
ran at a higher load than the sign-off run of commit 5a6bb8e, which is most of the rise of its block
runs and its transient.

### Runs with the model's pump on the filter

These figures come from `signoff sim signoff/hebilock.toml loop --corner CORNER` on the working tree
(schematic, the model for agreement_pct), one corner after the other with the earlier bias lines, on the circuits
of the sign-off run below, whose transistor figures they repeat to the digit. Only the model's pump
currents changed, to the currents on the filter of benches/pump_charge.sp.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| lock_up_ua, lock_down_ua | 43.718, 43.704 | 42.755, 42.572 | 46.237, 46.224 | |
| filter_up_ua, filter_down_ua | 33.559, 33.081 | 33.763, 30.928 | 32.667, 33.877 | |
| model_pump_offset_ps, model_path_skew_ps | −0.91, −2.00 | −8.13, 1.13 | 1.67, −1.39 | |
| model_settled_offset_ps | −1.00 | −4.35 | 1.33 | |
| agreement_pct | 5.89 | 6.70 | 3.09 | at most 20 |
| blocks_cpu_s, open_loop_cpu_s, loop_cpu_s | 205, 84, 897 | 158, 59, 764 | 162, 69, 929 | |
| bench_cpu_s | 1186 | 982 | 1160 | |

model_agreement meets the architecture's 10% at every corner. The model follows the transistors
within 2.1 ps over the first 15 reference cycles after the step at ss and 1.1 ps at ff, and its
largest difference lies in the tail, where it settles 5.4 ps above the transistors at ss and 2.8 ps
at ff (doc/failures/loop-agreement-filter-charge.md).

### Sign-off run of commit 5a6bb8e, before the line filters

These figures come from the sign-off run of `bash .ci/run` on a clean clone of commit 5a6bb8e
(schematic, the model for agreement_pct), whose pump is built of degenerated groups with a two-stage
dump follower and whose bias block has stacked amplifiers. The loop runs the logic's code at every
corner. At ff the logic's code is 4 and the bench's own rule would give 3, and code 4 there now holds
37.95 ppm, where the circuits before the divider's inverter was scaled held a plateau at code 4
(doc/failures/loop-logic-code-ff.md).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| preset band, bench vctrl (V) | 6, 0.37394 | 2, 0.34896 | 11, 0.34400 | |
| logic and bench code, current (µA) | 5 and 5, 43.8 | 6 and 6, 42.7 | 4 and 3, 46.1 | |
| lock_up_ua, lock_down_ua | 43.718, 43.704 | 42.755, 42.572 | 46.237, 46.224 | |
| zero_charge_skew_ps | -2.91 | -7.01 | 0.28 | |
| pfd_pulse_ps | 62.8 | 88.7 | 45.0 | |
| phase_before_step_ps | -5.32 | -6.43 | -0.33 | |
| lock_error_ppm | 18.12 | 9.89 | 37.95 | at most 100 |
| ref_spur_dbc | -56.73 | -58.37 | -57.35 | at most -35 |
| power_mw | 2.17 | 1.68 | 2.92 | at most 20 at tt |
| static_phase_error_ps | 5.31 | 9.71 | 1.43 | at most 15, stretch |
| vctrl_offset_mv | -0.13 | -0.01 | 0.18 | -2 to 2 |
| peak_after_step_ps, overshoot_ps | -107.2, 2.75 | -110.3, -2.57 | -100.3, 12.89 | |
| settle_1ps_ns | 288 | 268 | 308 | |
| model_settled_offset_ps | -1.53 | -5.23 | 1.03 | |
| agreement_pct | 17.04 | 15.27 | 15.06 | at most 20 |
| loop_cpu_s | 774 | 743 | 806 | |
| bench_cpu_s | 994 | 962 | 1043 | |

Every row is met. The model of this run took the held currents of benches/pump_lock.sp. It settled
within 2.3 to 3.8 ps of the transistors' phase before the step, but the transistor loop took back
the step more slowly in its first cycles than the model, and agreement_pct read 15 to 17% against
the architecture's 10% (doc/failures/loop-agreement-grouped-pump.md). The runs above, with the
currents on the filter, give 3.1 to 6.7%. With the pump's first,
one-stage dump follower the same bench at ss read 16.96 ps of static phase error against 15 ps
(doc/failures/pump-dump-follower-offset.md).

### Runs with the lock-point model on the earlier pump

These figures come from `signoff sim signoff/hebilock.toml loop --corner CORNER --out
build/signoff/loop_CORNER` on the working tree (schematic, the model for agreement_pct), with the
circuits of commit 97346ab, at mismatch 0. The loop ran the logic's code, which at tt and ff is also
the bench's own. The ss run is the first loop run with the logic's code 6 there. The tt and ff runs
overlapped, and the ss run overlapped a run of make loop-mismatch, one ngspice process each.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| preset band, bench vctrl (V) | 6, 0.37413 | 2, 0.34992 | 11, 0.34404 | |
| gain counts | 2930, 3135 | 2963, 3134 | 2986, 3236 | |
| logic and bench code, current (µA) | 4 and 4, 40.9 | 6 and 5, 46.7 | 3 and 3, 42.9 | |
| lock_up_ua, lock_down_ua | 40.587, 40.665 | 46.561, 46.311 | 43.157, 43.181 | |
| zero_charge_skew_ps | 4.51 | 1.61 | 6.88 | |
| pfd_pulse_ps | 63.2 | 89.4 | 45.3 | |
| model_pump_offset_ps, model_path_skew_ps | 0.12, 4.39 | -0.48, 2.09 | 0.03, 6.85 | |
| phase_before_step_ps | 2.14 | 1.72 | 5.26 | |
| lock_error_ppm | 8.39 | 16.1 | 3.70 | at most 100 |
| ref_spur_dbc | -59.1 | -58.9 | -58.8 | at most -35 |
| power_mw | 2.04 | 1.59 | 2.77 | at most 20 at tt |
| static_phase_error_ps | 5.37 | 2.94 | 7.76 | at most 15, stretch |
| vctrl_offset_mv | -0.14 | 0.02 | 0.13 | -2 to 2 |
| settle_1ps_ns | 268 | 260 | 264 | |
| model_settled_offset_ps | 5.94 | 3.28 | 7.68 | |
| agreement_pct | 4.50 | 3.96 | 2.88 | at most 20 |
| blocks_cpu_s, open_loop_cpu_s, loop_cpu_s | 97, 51, 653 | 104, 62, 624 | 99, 53, 687 | |
| bench_cpu_s | 800 | 790 | 839 | |

At tt and ff the transient's figures agree with those of the sign-off run below, since the code and
the deck did not change there. At ss code 6 carries 17% more current than the bench's code 5, and
the static phase error fell from 4.85 to 2.94 ps. zero_charge_skew_ps lies 0.86 ps at tt, 1.34 ps at
ss and 0.89 ps at ff below the loop's static phase error. The model's trace still falls by about 1 ps over the last 100 ns, so
model_settled_offset_ps reads above zero_charge_skew_ps.

### Sign-off run before the lock-point model

The figures of the bench before come from the sign-off run of `bash .ci/run` on a clean clone of
commit 3dabfa1 (schematic, the model for agreement_pct), 440 ns with the step at 40 ns. The phase came
within 1 ps of its settled value 264 to 280 ns after the step, before the figure window at 300 ns.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| preset band, bench vctrl (V) | 6, 0.37413 | 2, 0.34992 | 11, 0.34404 | |
| local gain (GHz/V) | 3.68 | 3.28 | 4.24 | |
| logic and bench code, current (µA) | 4 and 4, 40.9 | 6 and 5, 39.8 | 3 and 3, 42.9 | |
| first_feedback_phase_ps | -0.10 | -0.03 | 0.11 | |
| phase_before_step_ps | 2.14 | 3.02 | 5.26 | |
| lock_error_ppm | 8.39 | 16.3 | 3.70 | at most 100 |
| ref_spur_dbc | -59.1 | -59.3 | -58.8 | at most -35 |
| power_mw | 2.04 | 1.58 | 2.77 | at most 20 at tt |
| static_phase_error_ps | 5.37 | 4.85 | 7.76 | at most 15, stretch |
| vctrl_offset_mv | -0.14 | 0.005 | 0.13 | -2 to 2 |
| peak_after_step_ps, overshoot_ps | -97.4, 13.7 | -97.1, 12.0 | -93.5, 20.8 | |
| settle_1ps_ns | 268 | 280 | 264 | |
| agreement_pct | 5.48 | 4.12 | 10.35 | at most 20 |
| loop_cpu_s, and per 100 ns | 659, 150 | 626, 142 | 683, 155 | |
| bench_cpu_s | 771 | 736 | 800 | |

### Run of 372 ns

The bench first ran 372 ns, with 58 cycles for the step to settle, and the run below showed its figure
window holding the end of the settling. The settling was then raised to 75 cycles (440 ns) from
these figures and from the settling of the 600 ns runs below (290 ns at tt and 310 ns at ss), and the
440 ns bench has run only in the sign-off run of doc/cpu_time.md. The figures of the 372 ns bench come from signoff sim loop at tt on the working tree, schematic
(`signoff sim signoff/hebilock.toml loop --corner tt`, step at 40 ns, end at 372 ns), with the
circuits of commit 39abfa9, whose groups of parallel devices are single instances under the
multiplier rule, at mismatch 0. The load average of the 8 cores was 6.4 at the start and about 8
through the transient. The figures of the 600 ns bench on the circuits of commit 95b92df in its
sign-off run of .ci/run are given beside them. The notice of a settling
inside the figure window was added to the bench after this run, and on its figures it reads 16.1 ns.

| Figure | 372 ns, working tree | 600 ns, sign-off of 95b92df | Limit |
|---|---|---|---|
| preset band, bench vctrl (V) | 6, 0.37413 | | |
| local gain (GHz/V) | 3.68 | | |
| logic and bench code, current (µA) | 4 and 4, 40.9 | | |
| settled open-loop frequency at the bench vctrl (GHz) | 5.98839 | | |
| preset vctrl (V) | 0.37728 | | |
| first_feedback_phase_ps | -0.10 | | |
| phase_before_step_ps | 2.14 | | |
| lock_error_ppm | 48.6 | 8.02 | at most 100 |
| ref_spur_dbc | -60.6 | -58.3 | at most -35 |
| power_mw | 2.04 | 2.04 | at most 20 |
| static_phase_error_ps | 6.34 | 5.05 | at most 15 |
| vctrl_offset_mv | -0.12 | -0.14 | -2 to 2 |
| peak_after_step_ps, overshoot_ps | -97.4, 13.7 | | |
| settle_1ps_ns | 248 | | |
| agreement_pct | 5.48 | 6.02 | at most 20 |
| blocks_cpu_s | 80 | | |
| open_loop_cpu_s | 94 | | |
| loop_cpu_s, and per 100 ns | 991, 266 | | |
| bench_cpu_s | 1169 | | |

Every row is met. The phase came within 1 ps of its mean over the figure window 248 ns after the
step, 16 ns into the window, so the window holds the end of the settling. The lock row, the largest
of the 20 windows that start from 288 ns, reads the first of them (-48.6 ppm). The errors fall to
-10.7 ppm in the window from 328 ns and lie between -7.1 and -8.0 ppm in the last eight, as in the
settled 600 ns run. The mean phase was 7.38 ps from 272 to 302 ns, 6.13 ps from 302 to 332 ns and
5.66 ps from 332 to 372 ns, so the static phase error reads about 1.3 ps above the 600 ns run
(doc/failures/loop-short-run-settling.md).

A first run of 370 ns, made before the repair of doc/failures/loop-run-end-reference.md, gave the
same preset, step and agreement figures and read ref_spur_dbc -48.3 and vctrl_offset_mv -0.66 from
the pump's down pulse at the end of the run.

### Runs of 600 ns

The figures below come from the schematic, with the multi-phase ILFD injection and the bias
references with repeated input pairs, at mismatch 0. Every column is the sign-off command
`signoff sim signoff/hebilock.toml loop --corner CORNER` (step at 150 ns, end at 600 ns), run one
after the other at a load average of 4 to 8 on 8 cores. The tt column and the ff column with code 4
come from this revision while its loop ran the logic's code, and the ff column with code 3 from the
present bench. The ss column comes from the revision before and has not been run again.

The bench's first three steps, run alone at ss and ff in the environment of scripts/loop_long.py, and
the sign-off runs gave the codes below. At tt both rules give code 4, so the tt deck is the one of
the revision before and gave the same figures to the last digit.

| Corner | Band | Gain counts at v_lo and v_hi | c·M/Δ_lock | Code, logic's rule | Code, bench's rule |
|---|---|---|---|---|---|
| tt | 6 | 2932, 3137 | 2.014 | 4 | 4 |
| ss | 2 | 2959, 3129 | 2.432 | 6 | 5 |
| ff | 11 | 2986, 3235 | 1.746 | 4 | 3 |

| Figure | tt, code 4 | ss, code 5, revision before | ff, code 3 | ff, code 4 |
|---|---|---|---|---|
| preset band | 6 | 2 | 11 | 11 |
| bench vctrl for 6.0 GHz (V) | 0.37289 | 0.35289 | 0.34418 | 0.34418 |
| local gain (GHz/V) | 3.68 | 3.27 | 4.24 | 4.24 |
| trim code and its current (µA) | 4, 40.9 | 5, 39.8 | 3, 42.9 | 4, 50.5 |
| settled open-loop frequency at the bench vctrl (GHz) | 5.98070 | 5.98061 | 5.96092 | 5.96092 |
| preset vctrl (V) | 0.37813 | 0.35883 | 0.35339 | 0.35339 |
| first_feedback_phase_ps | 0.03 | -0.01 | -0.09 | -0.09 |
| phase_before_step_ps | 3.51 | 2.28 | 7.98 | 4.49 |
| lock_error_ppm | 9.8 | 15.3 | 4.0 | 148.7 |
| ref_spur_dbc | -58.3 | -59.2 | -59.6 | -57.5 |
| power_mw | 2.07 | 1.60 | 2.80 | 2.79 |
| static_phase_error_ps | 5.06 | 4.50 | 7.72 | 5.25 |
| settled_vctrl_v | 0.37803 | 0.35878 | 0.35355 | 0.35361 |
| vctrl_offset_mv | -0.10 | -0.05 | 0.16 | 0.22 |
| peak_after_step_ps | -96.1 | -97.6 | -91.9 | -95.3 |
| overshoot_ps | 14.7 | 12.0 | 19.6 | 17.4 |
| settle_1ps_ns | 290 | 310 | 258 | none |
| agreement_pct | 7.46 | 6.17 | 10.17 | 8.76 |
| blocks_cpu_s | 111 | 111 | 91 | 86 |
| open_loop_cpu_s | 93 | 141 | 119 | 144 |
| loop_cpu_s | 1968 | 2427 | 1995 | 1957 |
| bench_cpu_s | 2177 | 2687 | 2212 | 2193 |

The tt run was made before the step model took the line band record of step 7, so its
agreement_pct is that of the quadratic record. The model step run again on the same run's files
with the line record, as the bench now writes it, gives 5.96% (Model agreement below). The trace has
no plateaus at tt. The settled loop sits 0.10 mV below its preset at tt and 0.05 mV below it at ss.
With code 4 at ff the loop held a plateau near +7.5 ps after the step and left it within the last
20 reference cycles, so lock_error_ppm missed its row and the phase never came within 1 ps of its
final value (doc/failures/loop-logic-code-ff.md).

## Model agreement

The model's oscillator is a quadratic in vctrl through the band's frequencies at 0.30, 0.50 and
0.70·VDD. The transistor rings do not follow it near the lock point. At tt band 6 runs at 5.5375,
5.9229, 6.0074, 6.0516 and 6.3944 GHz at 0.210, 0.350, 0.373, 0.385 and 0.490 V, so its slope is
2.75 GHz/V below 0.35 V, 3.68 GHz/V at the lock point and 3.26 GHz/V above 0.385 V. The quadratic
gives 3.18 GHz/V at the lock point. The closed loop confirms the local figure, because it settled
5.14 mV above the bench vctrl for the 19.3 MHz that the open-loop run lacked, which is 3.75 GHz/V.

| Corner | Local gain (GHz/V) | Quadratic's slope at the preset vctrl (GHz/V) | Gap |
|---|---|---|---|
| tt | 3.68 | 3.18 | -13.5% |
| ss | 3.27 | 2.88 | -11.8% |
| ff | 4.24 | 3.44 | -18.9% |

With too little gain the model's loop answers the step too slowly, and the gap is widest at ff,
where the agreement was widest. The step model therefore takes the line through the two local gain
runs. The model step run again on the files of the tt sign-off run above gave these phase errors
(fdiv minus ref, as the agreement compares them):

| Time after the step | Transistors | Model, quadratic | Model, line |
|---|---|---|---|
| 8 ns | -73.8 ps | -77.3 ps | -74.3 ps |
| 64 ns | +12.4 ps | +6.7 ps | +8.1 ps |
| 96 ns | +14.6 ps | +10.3 ps | +8.9 ps |
| 196 ns | +9.3 ps | +5.6 ps | +4.4 ps |
| 296 ns | +5.8 ps | +2.5 ps | +2.0 ps |
| 436 ns | +4.8 ps | +0.8 ps | +0.7 ps |

The largest difference moved from -7.46 ps at 36 ns with the quadratic to -5.96 ps at 128 ns with
the line. At ff with code 3 the bench gave 10.17%, where the sign-off run of the revision before gave
15.5% with the quadratic. What remained was mostly the transistor loop's static phase error, which
lay under the whole trace. The model now takes it from the block decks (see Static phase error). The
model step run again on the files of the runs with the lock-point model, with the detector's path
skew at zero and at its measured value, gives these phase errors.

| Time after the step | Transistors, tt | Model, no skew | Model, 4.39 ps skew | Transistors, ff | Model, no skew | Model, 6.85 ps skew |
|---|---|---|---|---|---|---|
| 8 ns | -74.8 ps | -75.0 ps | -73.3 ps | -66.0 ps | -68.7 ps | -65.7 ps |
| 64 ns | +11.6 ps | +8.0 ps | +12.8 ps | +19.4 ps | +9.5 ps | +17.2 ps |
| 96 ns | +13.7 ps | +9.0 ps | +13.8 ps | +19.7 ps | +9.9 ps | +17.5 ps |
| 196 ns | +9.1 ps | +4.5 ps | +9.1 ps | +11.9 ps | +3.7 ps | +10.9 ps |
| 296 ns | +5.8 ps | +2.1 ps | +6.6 ps | +8.0 ps | +1.3 ps | +8.2 ps |
| 396 ns | +5.0 ps | +1.0 ps | +5.5 ps | +7.7 ps | +0.4 ps | +7.3 ps |
| agreement_pct | | 5.33 | 4.50 | | 10.40 | 2.88 |

With the skew the largest difference at tt is +4.5 ps at 24 ns, where the model comes back from the step
faster than the transistors, and at ff -2.9 ps at 148 ns.

The blocks bench's model takes its gain from the same quadratic for the bandwidth and phase margin
rows. How far those rows move with the local slope has not been assessed.

## Charge tolerance

The deck ran with chgtol at 1e-16 until this revision. The table compares that deck with the
present one at tt. Before is the loop bench's own code outside signoff on the revision before
(`python3 scripts/loop_long.py tt --after 450e-9`), after is the sign-off run of the Results. The
two runs overlapped in time on the same loaded machine, and only the deck options and the reuse of
the preset runs for the model differ between them.

| Figure | chgtol 1e-16 | default chgtol |
|---|---|---|
| settled open-loop frequency at the bench vctrl (GHz) | 5.98100 | 5.98070 |
| preset vctrl (V) | 0.37805 | 0.37813 |
| phase_before_step_ps | -0.02 | 3.51 |
| lock_error_ppm | 29.8 | 9.8 |
| ref_spur_dbc | -63.5 | -58.3 |
| power_mw | 2.065 | 2.065 |
| static_phase_error_ps | 5.06 | 5.06 |
| vctrl_offset_mv | -0.61 | -0.10 |
| peak_after_step_ps | -99.7 | -96.1 |
| overshoot_ps | 12.7 | 14.7 |
| settle_1ps_ns | 290 | 290 |
| agreement_pct | 6.54 | 7.46 |
| blocks_cpu_s | 180 | 100 |
| open_loop_cpu_s | 132 | 127 |
| loop_cpu_s | 2666 | 2288 |
| bench_cpu_s | 3049 | 2522 |

Every row keeps its figure within its limit. With chgtol at 1e-16 the loop at tt started at zero
phase and drifted toward a lag of 5 ps, with C1 losing 0.38 mV before the step, and after the step
it kept a tail 3.7 to 4.1 ps above the model from 200 ns on. At the default the loop holds a lag of
3.5 ps from its first cycles with C1 nearly still, and the tail follows the model. An earlier check
at tt with a 2 ps largest step and chgtol at 1e-16 (`python3 scripts/loop_long.py tt --after 100e-9
--max-step 2p`, run to 250 ns) also held +3.85 ps at 52 ns and +3.56 ps at 148 ns, with C1 drifting
0.05 mV, and its step response was within 1.5 ps of the 3.3 ps run over the 100 ns after the step.
The present deck therefore agrees with the finer step where the old one drifted, and that drift
was an error of the old deck's time steps (doc/failures/loop-step-tail.md).

`make loop-long` (1 µs) has not been run on this version of the circuit. The runs of 540 and 624 ns at
ff in doc/failures/loop-lock-ff-plateau.md are the longest since.

## CPU time

The bench of 372 ns took 1169 CPU-seconds (19.5 minutes) at tt in signoff sim loop at tt on the
working tree, and the command 1174 s of user time in 19 minutes 38 of wall time, at a load average
of 6.4 to 8.1 on the 8 cores. Its transient of 126,251 time points took 991 s, 266 s a 100 ns, so
the 440 ns bench should take about 22 minutes at that load. Its figures in CI are in doc/cpu_time.md.

The 600 ns bench took 36.3 CPU-minutes at tt and 36.9 at ff in single sign-off runs, and
44.8 at ss in the revision before, against a budget of 25, on a machine at a load average of 4 to 8.
Its deck evaluates 271 BSIM-CMG instances at every Newton iteration and needs about 754,600
iterations, which cost 1.57 to 2.72 ms each with the machine's load. That bench therefore met 25
minutes only below about 1.81 ms an iteration. doc/failures/loop-bench-cpu.md gives the
measurements and the four attempts.

## Filter

| Element | Value | Role |
|---|---|---|
| R1 | 7.6 kOhm·rscale | zero with C1 |
| C1 | 20 pF·cscale | integrator |
| C2 | 0.35 pF·cscale | ripple pole |
| R3, C3 | 5 kOhm·rscale, 0.2 pF·cscale | extra pole |

scripts/loop_design.py gives the open-loop unity-gain frequency and phase margin from these values,
with the detector's sampling delay of half a reference period. At the pump's code 7 (65.1 µA at tt)
and 2.5 GHz/V it gives 7.86 MHz and 62.6°, and a 100 ps step settles within 1 ps 391 ns after it.

The behavioural loop, benches/loop_behavioural.sp, closes the same detector, pump, filter and bias
block on transistors around a behavioural oscillator and divider (run with `make behavioural`). As
committed it runs with a 5 ps largest step and no corners on its reference, and it shows the
plateaus of doc/failures/loop-plateaus.md. A copy of it at tt whose reference carried the loop
bench's corners, run with a 3.3 ps largest step, follows the linear model within 1 ps from 66 ns
after the step.

| Time after the step | Behavioural loop, minus its static error | Linear model |
|---|---|---|
| 10 ns | -71.4 ps | -80.6 ps |
| 66 ns | +9.8 ps | +11.5 ps |
| 100 ns | +9.7 ps | +9.4 ps |
| 200 ns | +4.7 ps | +4.3 ps |
| 300 ns | +1.7 ps | +2.0 ps |
| 391 ns | +0.8 ps | +1.0 ps |
| 499 ns | +0.3 ps | +0.4 ps |
