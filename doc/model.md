# Real-number model and loop model

The model stands in for the analog core wherever a run is too long for transistors: the cold start with the calibration logic, the loop figures at every ratio, and the comparison with the transistor loop after a phase step. It has two parts. The real-number SystemVerilog model in model/ has one module for each analog block of circuits/core.sp, wired as that netlist wires them, and runs the logic's own RTL. The Python loop model, model/loop.py, is the linear loop at the state that the cold start leaves, with python-control for the open-loop gain, the margins and the step response.

Both parts read their parameters from model_params.txt, which the blocks bench writes at its corner from transistor runs. The model therefore holds no frequency, current or filter value of its own.

## Blocks

Every module uses `timescale 1ps/1fs` and real ports, and runs in Icarus 13 (`iverilog -g2012`) and in Verilator 5 (`--binary --timing`). Frequencies are in Hz, times in ps and voltages in V.

| Module | Ports | Behaviour |
|---|---|---|
| bias | en, cal; ring_scale, v_lo, v_mid, v_hi, taps_on | After en rises the ring current follows 1 − exp(−(t − t_en − DELAY)/TAU) from the bias record, and drops to zero with en. The ladder taps are on while en and cal are both high. |
| vco | band, vctrl, ring_scale, loop_closed; clk, frequency | f = ring_scale · f_band(vctrl), a square wave whose half period is taken from f at each edge. |
| ilfd | in, input_frequency, band, vctrl, ring_scale; out, locked | Free-runs at ring_scale · f_band(vctrl)/2 · (1 + OFFSET). It toggles on every rising input edge while the input lies between (1 + LOCK_LOW) and (1 + LOCK_HIGH) times twice its own frequency, and runs at its own frequency otherwise. |
| count_div2 | in; out | Toggles on each rising input edge, and stops while the input is above F_MAX. It has no lower limit, because the circuit divides the tap at every band at both ends of the control range at every corner and crossing (doc/dividers.md). |
| divider | in, value[3:0], phase_step[2:0], trims[41:0]; out | Counts falling edges of ILFD phase 0 and ends each cycle on the selected phase, so that a cycle lasts value + phase_step/6 ILFD periods (Fractional mode, below). value and phase_step are taken at each output edge, so a new value never cuts a cycle short. It stops while the input is above F_MAX. |
| pfd | reference, feedback, en; up, dn, sign | Tri-state. sign takes up at each rising feedback edge, 1 where the reference edge came first. up rises with the reference, dn with the feedback, and both clear RESET_PULSE after the later of the two. The plusarg +pfd_skew gives a delay in ps of the reference path over the feedback path, negative for a slower feedback path, and is zero without it. |
| pump | up, dn, icp[3:0]; current | current = up · I_UP(icp) − dn · I_DOWN(icp), into cp. |
| loop_filter | current, force_lo, force_mid, force_hi, v_lo, v_mid, v_hi, taps_on; cp, c1, vctrl | The three node equations below, by fourth-order Runge-Kutta steps of at most 50 ps, and at every change of the pump current or the forcing. |
| core_model | reference, en, cal, pfd_en, band[4:0], value[3:0], phase_step[2:0], trims[41:0], icp[3:0], force_lo, force_mid, force_hi; clk_out, fdiv, sign, fcnt, vctrl, f_osc, ilfd_locked | The blocks above as in circuits/core.sp. The outbuf is a wire from the oscillator to clk_out. |

The port named ref in circuits/core.sp is reference here, because ref is a SystemVerilog keyword. The circuit's ILFD takes three injection taps, one a stage, and the model's ilfd takes the oscillator output once, since the model has no phases inside a ring.

The band curve f_band(v) is the quadratic through the band's three points at 0.30, 0.50 and 0.70·VDD. Outside that range it continues on the end slope, with a floor at half the low point so that a ring with vctrl near ground still runs on its main starving parts. model/loop.py uses the same curve and takes Kvco as its slope.

The filter nodes obey

    C1 dv(c1)/dt = (v(cp) − v(c1))/R1 + i_force,c1
    C2 dv(cp)/dt = I_pump − (v(cp) − v(c1))/R1 − (v(cp) − v(vctrl))/R3 + i_force,cp
    C3 dv(vctrl)/dt = (v(cp) − v(vctrl))/R3

I_pump is taken as zero while cp is at 0 V or VDD and the pump drives it further, because the pump's output devices leave saturation at the rails. A loop that cannot reach its target therefore rests with vctrl at a rail instead of running past the supply.

While a forcing input is high, the tap drives a node behind 1 kΩ of ladder, which reaches c1 through 0.2 kΩ and cp through 1.6 kΩ of switch (the 64-fin and 8-fin switches of circuits/loop_filter.sp). The fastest time constant of the filter is about 0.4 ns, so a 50 ps step keeps the Runge-Kutta error far below a microvolt.

## Assertions

| Module | Assumption | Action |
|---|---|---|
| parameter_file | every line is a known record with its field count, numbers are numbers, indices are in range, no record is given twice, the ILFD offset is above −1, and a record a module needs is present | fatal |
| vco | vctrl between 0.30 and 0.70·VDD while the loop is closed (pfd_en high and no forcing) and the bias settled | warning once an excursion, fatal with +stop_outside_range |
| vco | band code known while the ring runs | fatal |
| ilfd | the input inside the locking window while the ring runs at full bias | warning once an excursion, also for a divider that never locked, and the divider free-runs |
| pump | trim code known while up or dn is high, and its pump record present | fatal |
| divider | value 7 to 12 and phase_step 0 to 5 at each output edge, trims known and the phase_spacing record present once a phase other than 0 ends a cycle, and no phase ahead of phase 0 | fatal |
| count_div2, divider | input below F_MAX | warning, and the output stops |
| loop_filter | at most one forcing input high, and the taps on while forcing | fatal, warning |

An assertion only warns where a real block would keep running in a wrong state, so that the logic bench can show that the logic sees it. The cold start counts the warnings of each ratio by module, so the blocks bench prints them without ending its run.

## Parameter file

The file has one record a line, as scripts/model_params.py writes it and reads it for the Python side. Each module reads the records it uses at its first use, so a file that holds only the N = 24 band and code serves the step bench. The loop bench writes such a file with model_run.write_step_parameters from its own runs of the preset band at the three control levels, the pump codes, the filter and the detector pulse. Its pump record of the loop's code holds the up and down currents that benches/pump_charge.sp gives with the pump on the loop filter, where the pump delivers 71 to 79% of the charge of its held currents (doc/loop.md, doc/failures/loop-agreement-filter-charge.md). It has no ILFD measurement, so its ilfd record takes the architecture's least locking range of ±11% about zero offset (model_run.STEP_ILFD_LOCK), which only keeps the preset divider locked. That file has no pump_sigma record, because the step bench does not run the loop model.

The ilfd offset may take any value above −1, where the free-running frequency would reach zero. A divider that free-runs far from f_osc/2 therefore reaches the model as a measured result, and the model shows what it does to the cold start.

| Record | Read by |
|---|---|
| vdd, f_ref | vco, loop_filter, lock_monitor, testbenches |
| band K (the bands in use) | vco, ilfd |
| pump K (the codes in use) | pump |
| pump_table K (all 16) | tb_cold_start, model/loop.py |
| pump_sigma | model/loop.py, and parameter_file checks that it is positive |
| filter | loop_filter, model/loop.py |
| ladder | bias when the taps turn on, model/loop.py |
| ilfd | ilfd |
| bias | bias, unless +bias_settled |
| pfd | pfd |
| count_div2, divider | count_div2, divider, at their first input edge |
| phase_spacing | divider, once a phase other than 0 ends a cycle |

A run names the file with +model_params=PATH (default model_params.txt in the working folder).

### Where the records come from

The blocks bench measures every record at its corner except the pump table, the dividers' highest inputs and the phase spacing. A record that the model needs and the file lacks stops the run, and no record falls back to a design figure.

| Record | Fields | Source at the corner |
|---|---|---|
| band K | f_osc at 0.30, 0.50 and 0.70·VDD | benches/vco_bands.sp, every band in groups of one transient |
| pump K | up and down current that the pump gives the loop filter | benches/pump_codes.sp with out held at 0.5·VDD, nominal devices, times the share from benches/pump_charge.sp |
| pump_sigma | code current sigma as a fraction of the mean | benches/pump_seeds.sp, seeds 1 to 16 |
| pump_table K | relative current of code K | scripts/model_params.py, the committed tt characterisation |
| filter | R1, C1, C2, R3, C3 | circuits/loop_filter.sp values with the corner's rscale and cscale |
| ladder | v_lo, v_mid, v_hi | benches/pump_codes.sp, a bias block with cal high |
| ilfd | offset, LOCK_LOW, LOCK_HIGH | offset from benches/ilfd_tracking.sp, edges from benches/ilfd_edges.sp |
| bias | TAU, DELAY | fit to vbn in benches/bias_settling.sp |
| pfd | reset pulse | benches/pfd_pulse.sp |
| count_div2, divider | F_MAX | scripts/model_params.py, lower bounds from doc/dividers.md |
| phase_spacing | spacing error of ILFD phases 0 to 5 in seconds | a design draw of six errors with 7.5 ps sigma at seed 1 (noise.design_spacing), until the divider benches measure them |

#### Pump sigma

benches/pump_seeds.sp holds one bias block feeding one pump, with mismatch = 1 on every device of both and out held at 0.5·VDD. Each seed is one ngspice run with `.option seed=N` ahead of the corner header. It sweeps the trim code at DC with the up source on and then with the down sink on. The code bits move linearly from each code to the next, in twentieths of a code at tt and ss, so that every point starts from the one before. At ff most steps to the next code end in gmin stepping however fine they are, so the sweep there steps by whole codes, in 25% fewer Newton iterations to the same currents (doc/failures/blocks-bench-cpu.md). The first point starts with Newton's method, which falls back to gmin stepping by itself (doc/failures/pump-seeds-operating-point-ff.md). A fresh operating point at each code gave the same currents within 0.1% at tt, ss and ff (seeds 1, 2 and 7) in four times the CPU. The bench takes the sample sigma of each code's up and down current over seeds 1 to 16 as a percentage of their mean, and writes the table to pump_sigma.csv in its run folder.

pump_sigma_pct is the worst of those sigmas over up and down at the codes that the trim chooses, codes 3 to 11 and any code that the model's own cold start picks at this corner over the five ratios. pump_sigma_other_pct is the worst at the remaining codes. The bench writes the parameter file with the sigma over codes 3 to 11, runs the cold starts, widens the codes to those that the trim picked, and writes the file again before model/loop.py reads it. The cold start itself does not read pump_sigma.

#### Pump on the filter

The pump gives the loop filter about a quarter less charge than its held currents (doc/failures/loop-agreement-filter-charge.md), by a share that differs between corners. The bench runs benches/pump_charge.sp through loop.filter_charges at codes 5 and 11, with the filter preset at v_mid of the pump_codes deck's ladder and the feedback at −100, 0 and +100 ps. The share of a code is its up and down currents on the filter, the slopes of the charge against the feedback's lag, over the sum of its held currents. Every code's held up and down currents are scaled by the share on the straight line in the code through the two, and written as its pump record. The bench prints the two shares as filter_share_code5 and filter_share_code11. The line's slope, about 1% over six codes, reaches the bandwidth stack through its current table term (doc/failures/blocks-filter-charge.md).

#### ILFD locking edges

benches/ilfd_edges.sp is benches/ilfd_lock.sp with the bias block's ibias loaded by the idle pump at code 7, whose output drives cp of the loop filter with its forcing switches open. A second oscillator at the divider's band and control voltage drives the three injection taps, held for 5 ns and then ramped by a shift of its bias. The divider runs at band 15 and v_mid with nominal devices, at a largest step of 2 ps at tt and ss and 1 ps at ff (doc/failures/lock-bench-timestep-ff.md, doc/failures/ilfd-edges-timestep.md).

| Ramp | Bias shift | Length | Use |
|---|---|---|---|
| down | −80 mV | 8 ns | lower edge, mostly a bound |
| up | +40 mV | 16 ns | upper edge |

scripts/lock_range.py finds each edge as the input frequency at the last divider edge before the divider's position against the input moves by half an input cycle from its position in the hold, as a fraction of the input in the hold. A divider that holds to the end of its ramp gives the ramp's end as a bound, and the bench prints ilfd_lock_low_beyond or ilfd_lock_high_beyond as 1. At tt the upper edge reads 16.59% with the 16 ns ramp and 16.10% with a 32 ns ramp, so the short ramp reads about half a point wide.

The bench prints the edges about the operating point, where the input is f_osc, as ilfd_lock_low_pct and ilfd_lock_high_pct. The ilfd record holds them about the divider's natural input f_osc·(1 + t), with t the tracking measured at band 15 and v_mid, since the model's ilfd compares its input with twice its own frequency. An edge e about the operating point is written as (1 + e)/(1 + t) − 1.

## Testbenches

| Testbench | Use |
|---|---|
| model/tb_cold_start.sv | hebilock_ctrl and core_model. Bring-up writes the pump table from the pump_table records and the ratio through APB, and in fractional mode the fraction and the mode, sets start, and polls the status register until lock, a flag or 10 µs. It then reads back the codes and the gain_curvature register, which the loop model takes. |
| model/tb_step.sv | core_model started in lock, for the comparison with the transistor loop |
| model/tb_core.sv | core_model with codes set directly and v_mid forced for 24 cycles before release |
| model/tb_divider.sv | the divider alone on a clean phase 0, with divide values from a file |

lock_monitor times ratio_n output periods against one reference period at every output edge, the same measure as the loop bench's lock_error_ppm. The cold-start lock time is the last output edge at which that error is 100 ppm or more, counted from reset release. It counts only if the error then stays below 100 ppm for 1 µs and the logic holds locked. The lock voltage is vctrl averaged over the last 25 reference cycles of the run.

The step testbench starts from the loop bench's step_state.txt. Its reference edge 0 is the last edge before the step, and every later edge is delayed by 100 ps. The oscillator's first rising edge, which the preset ILFD and divider pass straight to fdiv, comes at the measured phase after edge 0. vctrl is set to the voltage at which the band runs at N divided by the measured feedback period, and c1 and cp keep their measured offsets from vctrl. The bias starts settled.

## Fractional mode

### Phases, selector and sign

The ILFD's three stage outputs and their complements are six phases a sixth of its period apart. The model's ilfd still gives phase 0 alone, and the divider places phase a at each falling edge of phase 0 plus a sixth of the last measured ILFD period times a, plus its spacing error and trim against those of phase 0:

    t_a = t_0 + a·T_ILFD/6 + (s_a − s_0) + 0.5 ps·(trim_a − trim_0)

s_a is field a of the phase_spacing record and trim_a is bits 7a+6 to 7a of trims. A delay common to all six phases only moves the loop's static phase, so phase 0 with its own error and trim is the origin, and the integer mode, which stays on phase 0, runs exactly as before. Six event streams would cost six times the ILFD's events in every run, so the model computes the one edge that ends each cycle.

The selected phase is the running sum of phase_step modulo six. A cycle counts value falling edges of phase 0, one more where the selected phase wraps past phase 5, and ends on the selected phase. The circuit's selector moves one sixth at a time, at most once an ILFD period, and every cycle is at least seven periods long, so only the phase that ends the cycle decides its edge. The model does not model the moves themselves or a glitch of the selector. The logic changes value and phase_step just after a rising fdiv edge and the divider takes them at its next output edge, so that values set at fdiv edge k govern the cycle from edge k+1 to edge k+2.

The detector's sign is up as it stands at the rising feedback edge, assigned after the edge as a flip-flop's output is. It is 1 where the reference edge came first, which is a late feedback edge.

### Fractional cold start and long run

tb_cold_start runs the fractional mode with `+fraction=F` beside `+ratio=CODE`, for M = 8 + CODE. Bring-up then writes the fraction register and the ratio register with mode 1, and leaves hold_trims at 0 so that the phase calibration runs, before start. Without `+fraction` it runs the integer mode as before.

| Plusarg | Meaning |
|---|---|
| +fraction=F | 0 to 65535, and 0 with code 4 |
| +settle_us=T | wait after the lock is held, before the long run |
| +long_us=T | length of the long run |

frequency_monitor times 1024 output periods, about 200 ns, against 1024/(N·f_ref) with N = 2·(M + F/65536) at every output edge, because the modulator moves single reference periods by far more than 100 ppm. The fractional lock time is the last output edge at which that error is 100 ppm or more, counted from reset release, and it counts only if the error then stays below 100 ppm for 1 µs and the logic holds locked. The long run fits a straight line to the times of every output edge, and its slope is the mean output period. The testbench prints every change of a phase trim with its time from release, the six trims that the phase_trim registers read at the end, the lock_lost events after release and the value_out_of_range status bit.

`model_run.fractional_figures` runs these settings (model_run.FRACTIONAL_SETTINGS), each with 2 µs of settling before its long run.

| Code | F | f_out (GHz) | Kind | Long run (µs) |
|---|---|---|---|---|
| 0 | 131 | 4.000999 | near-integer, and the calibration's run | 200 |
| 3 | 65405 | 5.999001 | near-integer | 6 |
| 2 | 19661 | 5.150002 | ordinary | 6 |
| 0 | 10923 | 4.083336 | just above a sixth | 6 |

| Figure | Meaning |
|---|---|
| frac_lock_time_us | worst fractional lock time, with the lower bound of the integer mode for a setting that does not lock and hold |
| frac_error_ppm | largest magnitude of the long run's mean frequency against 2·(M + F/65536)·f_ref |
| frac_lock_lost_events | lost locks after release, summed over the settings |
| frac_value_out_of_range | settings that set the status bit |
| frac_calibration_settling_us | time from the logic's lock after which every trim stays within one code of its final value, in the longest run |
| frac_calibration_settled | 1 where that time ends before the last quarter of the run, 0 where it is only a lower bound |
| frac_spacing_before_ps, frac_spacing_after_ps | spread of the six phases' delays about their mean at reset trims and at the final trims |
| frac_model_cpu_s | CPU time of the fractional runs |

model/tb_divider.sv drives the divider alone from a clean phase 0 with the divide values of a file, as the logic gives them, and prints its output edges. `model_run.divider_edges` runs it, and tests/test_model_divider.py holds its edges against the shared interface's timing within 1 fs. Built with Verilator 5.046 (`--binary --timing`), it gave the first four output edges of a run of 50 values at M = 8, F = 10923 as Icarus does, to the 0.1 fs that it prints.

## Loop model

The open-loop gain is

    L(s) = Icp/(2π) · Z(s) · 2π Kvco/s · 1/N · exp(−s T_ref/2)
    Z(s) = (1 + sR1C1) / (s [C1 (1 + sR3C3) + C2 (1 + sR1C1)(1 + sR3C3) + C3 (1 + sR1C1)])

where Z is vctrl over the pump current and the exponential is the detector's sampling delay of half a reference period. The unity-gain frequency comes from the rational part with control.margin, and the delay is taken off the phase at that frequency. The phase step response uses a sixth-order Padé delay and time in ns, because poles near 1e9 rad/s overflow the matrix exponential in seconds.

At each ratio the model takes the band, lock voltage and trim code that the cold start chose, Kvco as the band curve's slope at the lock voltage and Icp as the mean of the up and down currents of that code. This gives the trimmed unity-gain frequency and phase margin.

The bandwidth stack is centred on the loop with the pump current that the trim aims at. That current puts Icp·R1·Kvco/(2πN) at the trim target F, the figure at which the typical filter's unity gain is 7.75 MHz (8.08 MHz with tests/cases/model_params_tt.txt), because C2 and C3 pull the unity gain below Icp·R1·Kvco/(2πN). The logic's trim constant is computed from the same F (doc/logic.md). The terms below are summed as magnitudes. The worst low and high bandwidths are the unity-gain frequencies with that current scaled by one minus and one plus the sum. The worst phase margin is the least of the three loops. If the trimmed bandwidth falls outside the stack, the stack is widened to it and the run says so.

| Term | Taken as |
|---|---|
| half a trim step | half the larger register-table step next to the chosen code |
| current table | measured code current over code 0 current, against the table entry |
| Icp·R1 | code 0 current times R1 over VDD, against the same product in the typical set tests/cases/model_params_tt.txt |
| gain measurement | the logic's gain at the lock point, the chord between the forcing taps times 1 + κ·x with the gain_curvature κ that the cold start read back, against the slope at the lock voltage, plus 2.125 counts of that gain count (one count each for the two counts and an eighth for the rounding of the correction) |
| capacitor spread | the move of the unity gain when all three capacitors move by 10% with Icp·R1 held |
| pump mismatch | three times the pump_sigma record |

A stack of 100% or more leaves the low end no pump current. That loop has no unity gain, so the model takes its bandwidth and its phase margin as zero, and bandwidth_min_mhz and phase_margin_deg fail.

## Running

`python3 scripts/model_run.py PARAMS [--folder F]` compiles tb_cold_start with iverilog, runs it at ratio codes 0 to 4, and prints the detail of each ratio and then the figures. The blocks bench makes the same call on the parameter file it has just written, so its figures go to signoff.

| Figure | Row | Meaning |
|---|---|---|
| lock_time_us | lock_time | worst cold-start lock time over the ratios |
| bandwidth_min_mhz | bandwidth_low | least worst-low bandwidth over the ratios |
| bandwidth_max_mhz | bandwidth_high | greatest worst-high bandwidth over the ratios |
| phase_margin_deg | phase_margin | least worst phase margin over the ratios |
| lock_time_ratioK_us | none | lock time at ratio code K |
| unlocked_ratios | none | ratios that did not lock and hold |
| model_warnings | none | assertion warnings of the cold starts, all ratios together |
| model_cpu_s | none | CPU time of the model's runs |

The blocks bench also prints the figures behind the pump_sigma and ilfd records, none of them a sign-off row. pump_sigma_pct and pump_sigma_other_pct come after the cold starts, because the trim's codes decide them.

| Figure | Meaning |
|---|---|
| pump_sigma_pct | worst code current sigma at the codes the trim chooses, percent of the mean |
| pump_sigma_other_pct | worst code current sigma at the other codes |
| ilfd_lock_low_pct, ilfd_lock_high_pct | locking edges about the operating point, percent of the input |
| ilfd_lock_low_beyond, ilfd_lock_high_beyond | 1 where the divider held to the end of that ramp |
| pump_seed_cpu_s, lock_edge_cpu_s | CPU time of the sixteen pump runs and of the two locking runs |
| filter_share_code5, filter_share_code11 | share of the held currents that the pump gives the loop filter at codes 5 and 11 |
| filter_charge_cpu_s | CPU time of the two charge runs |

The ILFD's free-running frequency follows the oscillator's band curve times 1 + offset, so an input at f_osc sees the same steady detuning, 1/(1 + offset) − 1, at every band, control voltage and ring current. Where that detuning lies outside the locking range, the divider passes single edges at band steps but never holds f_osc/2, and no band or trim can lock the ratio. tb_cold_start then ends at time zero with an ilfd warning, prints divider_unlockable = 1 with the detuning, and takes the 10 µs limit as the lock time. `+full_run` (cold_start(..., full_run=True)) runs the whole cold start instead. Every other run prints divider_unlockable = 0.

A ratio that does not lock and hold, or that ends with the calibration flag, has no lock time. It is given the testbench's 10 µs limit instead, or its last output edge outside 100 ppm where that comes later, which is a lower bound, because the logic claims no lock after its calibration flag or a lost lock until software starts it again. The loop figures are then left out, since they must hold at every ratio, and the bandwidth and phase margin rows fail for want of a figure.

Verilator builds the same testbenches with `verilator --binary --timing -Wno-fatal -Wno-ZERODLY --top-module TOP` and the file list of `model_run.sources(TOP)`. The ZERODLY warnings must be silenced, because every delay of the model is computed at run time, and none is zero.

`model_run.agreement_pct(folder, skew=...)` reads step_state.txt, phase_after_step.csv and model_params.txt of a loop bench run folder, runs tb_step for as many reference edges as the transistor trace has after the step, with the detector's path skew in seconds, and returns the largest difference of the two phase traces as a percentage of the 100 ps step (row model_agreement). `model_run.step_traces` returns the two traces themselves. The loop bench writes its parameter file and makes this call after it writes step_state.txt, and prints agreement_pct. The blocks bench's parameter file takes the filter's charge at every code in the same way, from two codes (Pump on the filter, above). With the pump on the filter the loop bench gave agreement_pct 5.89%, 6.70% and 3.09% at tt, ss and ff, where the held currents had given 17.04%, 15.27% and 15.06% (signoff sim loop on the working tree, schematic and model, doc/loop.md). scripts/loop_design.py prints the loop at its design values through the same model.

## Results

### Fractional mode

The blocks bench at each corner, `signoff sim signoff/hebilock.toml blocks --corner CORNER`, on a copy of commit 8310d82, with the fractional logic of commit 093ffb1 (model with the logic, on the parameter file that the bench wrote from schematic runs). tt and ff ran at once, then ss, while other work loaded the 8 cores. The sign-off run of .ci/run on a clean clone of commit d6332f7 printed the same fractional figures to their printed digits, with frac_model_cpu_s of 113, 99 and 93 s at its load. The phase spacing is a design draw, six errors with 7.5 ps sigma at seed 1, and so are the calibration figures that rest on it.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| frac_lock_time_us, worst setting (5.15 GHz at every corner) | at most 5 | 3.178 | 3.298 | 3.121 |
| frac_error_ppm, worst setting (5.15 GHz at every corner) | at most 1 | 0.235 | 0.293 | 0.240 |
| frac_lock_lost_events | | 0 | 0 | 0 |
| frac_value_out_of_range | | 0 | 0 | 0 |
| frac_calibration_settling_us, after the logic's lock | | 130.8 | beyond 178.2 | beyond 172.7 |
| frac_spacing_before_ps, design spacing | | 5.50 | 5.50 | 5.50 |
| frac_spacing_after_ps, design spacing | | 0.81 | 0.87 | 1.15 |
| final trims at 4.001 GHz | | 66, 59, 64, 86, 56, 63 | 72, 64, 68, 92, 62, 69 | 67, 59, 63, 85, 57, 64 |
| frac_model_cpu_s | | 79.3 | 74.9 | 77.0 |

The 200 µs run at 4.001 GHz settles its trims 130.8 µs after the logic's lock at tt. At ss and ff a trim still moved by more than one code in the last quarter of the run, so those figures are lower bounds, and the architecture's 200 µs for the calibration is not shown there. The runs at 4.083 GHz leave the trims at 64, since the logic holds them where 6F lies within 256 of a multiple of 65536. No setting raised lock_lost.

The integer rows of the bench at tt read as before the fractional mode (bench at tt on commit 776ff59, schematic and model) in bandwidth_min_mhz 6.606, bandwidth_max_mhz 8.875, phase_margin_deg 61.01 and jitter_ps 1.439. lock_time_us reads 3.054 against 3.069, and model_warnings 9 against 2, where the cold starts at ratio codes 0 to 3 drive vctrl to 0.29·VDD for a few cycles near 2.5 µs. The model alone gives the same integer cold starts as before to the last digit (tb_cold_start on tests/cases/model_params_tt.txt, ratio codes 0 and 4, with the logic of commit 776ff59), so the change comes with the fractional logic of commit 093ffb1. Its cause has not been traced.

| CPU of the bench (s) | tt | ss | ff |
|---|---|---|---|
| blocks_cpu_s | 359.0 | 278.5 | 560.1 |
| model_cpu_s, integer cold starts | 12.5 | 12.8 | 12.7 |
| noise_cpu_s | 58.5 | 55.3 | 61.0 |
| frac_model_cpu_s | 79.3 | 74.9 | 77.0 |
| frac_noise_cpu_s | 6.4 | 7.8 | 5.7 |
| user time of the command | 519 | 432 | 720 |

frac_lock_time and frac_error run on the same design spacing, so the tt runs were made again with the phase_spacing record set to zero, through `model_run.fractional_figures` on the parameter file that the blocks bench wrote at tt in the sign-off run of commit d6332f7 (model with the logic, 113 CPU-seconds). frac_lock_time read 3.204 µs against 3.178, and frac_error 0.388 ppm against 0.235, both worst at 5.15 GHz, with no lost lock. The spacing moves the lock time by under 1% and the mean frequency by under 0.2 ppm, so neither row's verdict rests on the design spacing, and both are held as met. The calibration there walked the trims to 0.34 ps of spread from zero.

The fractional steps add 81 to 86 CPU-seconds a corner, against the aim of about a minute. Most of it is the 200 µs calibration run, which took 72.6 CPU-seconds alone in a separate vvp run at tt on tests/cases/model_params_tt.txt with the same spacing, about 2.8 µs of model time a CPU-second.

### Pump on the filter

The blocks bench at each corner, `signoff sim signoff/hebilock.toml blocks --corner CORNER --out build/signoff_blocks_CORNER`, on the working tree after commit b77f0ae with the pump records on the filter and the trim constant of 49.92 (schematic, the model on the parameter file that the bench wrote). The three corners ran at once at a load of about 6 to 8 on the 8 cores.

| Figure | tt | ss | ff |
|---|---|---|---|
| filter_share_code5 | 0.7568 | 0.7462 | 0.7165 |
| filter_share_code11 | 0.7502 | 0.7481 | 0.6988 |
| pump_sigma_pct | 0.844 | 0.785 | 0.881 |
| pump_sigma_other_pct | 0.809 | 0.800 | 0.832 |
| ilfd_lock_low_pct | beyond −37.18 | beyond −32.30 | beyond −44.75 |
| ilfd_lock_high_pct | +16.78 | +14.33 | +18.66 |
| trim code at every ratio | 8 | 9 | 7 |
| trimmed fc over the ratios (MHz) | 7.66 to 8.07 | 7.21 to 8.17 | 7.14 to 7.44 |
| stack over the ratios | 14.2 to 14.9% | 15.0 to 16.3% | 20.4 to 21.3% |
| bandwidth_min_mhz | 6.657 | 6.464 | 6.280 |
| bandwidth_max_mhz | 8.826 | 8.762 | 9.439 |
| phase_margin_deg | 61.09 | 58.66 | 61.96 |
| lock_time_us | 3.069 | 3.149 | 2.937 |
| jitter_ps (estimate from simulated sensitivities and device noise) | 1.439 | 1.863 | 1.299 |
| filter_charge_cpu_s | 24.6 | 28.1 | 24.2 |
| blocks_cpu_s | 425.5 | 343.7 | 573.3 |
| noise_cpu_s | 64.3 | 63.6 | 67.8 |
| user time of the command (s) | 508.4 | 424.6 | 658.6 |

ff now sets the low end. Its share of 0.71 against 0.76 at tt puts its Icp·R1/VDD 4.6% below the typical set's, and the share's fall over the codes gives a current table term of 2.6%.

### Measured pump sigma and locking edges

The blocks bench in the sign-off run of `bash .ci/run` on a clean clone of commit 5a6bb8e (schematic, the model on the parameter file that the bench wrote), with the pump of degenerated groups and the stacked bias block.

| Figure | tt | ss | ff |
|---|---|---|---|
| pump_sigma_pct | 0.836 | 0.864 | 0.849 |
| pump_sigma_other_pct | 0.834 | 0.798 | 0.843 |
| ilfd_lock_low_pct | beyond −38.45 | beyond −31.84 | beyond −43.88 |
| ilfd_lock_high_pct | +16.58 | +13.60 | +18.38 |
| bandwidth_min_mhz, held currents | 6.747 | 6.278 | 6.775 |
| bandwidth_max_mhz, held currents | 8.738 | 8.937 | 8.953 |
| phase_margin_deg, held currents | 61.24 | 58.27 | 62.52 |
| lock_time_us, held currents | 2.984 | 3.169 | 2.938 |

| CPU of the bench (s) | tt | ss | ff |
|---|---|---|---|
| oscillator table | 86.9 | 82.7 | 86.2 |
| ILFD tracking | 68.3 | 68.5 | 71.3 |
| bias settling | 16.5 | 15.9 | 16.8 |
| pump codes and detector | 16.0 | 11.2 | 20.8 |
| pump seeds, 16 runs | 125.6 | 41.5 | 306.1 |
| locking edges, 2 runs | 61.1 | 59.9 | 108.3 |
| blocks_cpu_s | 374.4 | 279.7 | 609.3 |
| model_cpu_s | 14.7 | 14.7 | 16.0 |
| whole bench | 389.1 | 294.4 | 625.3 |

The sign-off ran every bench of the three corners at once on the 8 cores, so these times were taken at a load of about 8.

### Measured pump sigma and locking edges on the earlier pump

The blocks bench at each corner, `signoff sim signoff/hebilock.toml blocks --corner CORNER`, on the schematic of the pump before its redesign into degenerated groups, one corner after the other at a load average of 4.6 to 5.6 on the 8 cores. The model ran on the parameter file that the bench wrote.

| Figure | tt | ss | ff |
|---|---|---|---|
| pump_sigma_pct | 58.94 | 48.80 | 69.09 |
| pump_sigma_other_pct | 55.53 | 45.81 | 65.48 |
| ilfd_lock_low_pct | beyond −38.46 | beyond −31.90 | beyond −43.88 |
| ilfd_lock_high_pct | 16.59 | 13.62 | 18.39 |
| ilfd record, LOCK_LOW and LOCK_HIGH | −0.38209, 0.17065 | −0.31141, 0.14877 | −0.43883, 0.18384 |
| stack over the ratios | 187.7 to 188.3% | 161.3 to 162.7% | 218.6 to 219.5% |
| bandwidth_min_mhz | 0 | 0 | 0 |
| bandwidth_max_mhz | 19.78 | 17.50 | 22.59 |
| phase_margin_deg | 0 | 0 | 0 |
| lock_time_us | 3.013 | 3.145 | 2.929 |

Three sigmas of the present pump exceed its whole current, so the bandwidth and phase margin rows fail at every corner (doc/failures/pump-sigma-blocks-bench.md). The locking edges hold the architecture's ±11% at band 15 and v_mid at every corner. tests/cases/model_params_measured_tt.txt is the tt file of these runs.

| CPU of the bench (s) | tt | ss | ff |
|---|---|---|---|
| oscillator table | 74.7 | 67.0 | 81.9 |
| ILFD tracking | 60.7 | 54.9 | 68.3 |
| bias, pump codes and detector | 9.3 | 6.7 | 12.3 |
| pump seeds, 16 runs | 17.1 | 12.2 | 26.6 |
| locking edges, 2 runs | 42.7 | 37.0 | 78.4 |
| blocks_cpu_s | 204.5 | 177.9 | 267.6 |
| model_cpu_s | 14.0 | 13.6 | 13.2 |
| whole bench | 218.5 | 191.5 | 280.8 |

### Figures with the 2% budget

The figures below come from an earlier revision whose stack took three times a 2% budget for the pump sigma and whose ilfd record held ±11%. They show the loop that the stack closes once the pump meets its budget.

Figures of the model (real-number SystemVerilog with the RTL of hebilock_ctrl, and model/loop.py) from the blocks bench, `signoff sim signoff/hebilock.toml blocks --corner CORNER`, which wrote its parameter file from schematic runs at the corner and ran scripts/model_run.py on it. The logic trims from the gain at the lock point with the trim constant on the unity gain (doc/logic.md).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| lock_time_us | at most 5 | 3.02 | 3.10 | 2.92 |
| bandwidth_min_mhz | at least 6 | 6.47 | 6.04 | 6.51 |
| bandwidth_max_mhz | at most 10 | 9.01 | 9.16 | 9.22 |
| phase_margin_deg | at least 55 | 60.8 | 57.8 | 62.2 |
| trimmed fc over the ratios (MHz) | | 7.21 to 8.19 | 7.35 to 8.30 | 7.99 to 8.34 |
| trimmed phase margin over the ratios (°) | | 62.1 to 63.6 | 59.7 to 61.7 | 63.2 to 63.5 |
| stack over the ratios | | 16.8 to 17.5% | 20.9 to 22.2% | 17.4 to 18.2% |
| gain measurement over the ratios | | 1.5 to 2.1% | 2.4 to 3.7% | 1.6 to 2.4% |
| CPU of the model, five ratios in Icarus (s) | | 37 | 38 | 32 |

The ss corner sets the low end. There half a trim step (8.2 to 8.7%) and the pump mismatch at 3 sigma (6%) are the largest terms, the Icp·R1 term is 2.0%, and the gain measurement is mostly the quantisation of the gain counts in the slow bands (1.4 to 2.1%). Before the trim took the gain at the lock point and aimed at the unity gain itself, the same bench at ss gave 5.20 MHz (doc/failures/bandwidth-stack-ss.md).

| Cold start at N = 24 | tt | ss | ff |
|---|---|---|---|
| band, trim code | 6, 5 | 2, 6 | 11, 5 |
| lock voltage (V) | 0.3762 | 0.3564 | 0.3461 |
| Kvco there (GHz/V) | 3.18 | 2.87 | 3.40 |
| lock time (µs) | 2.98 | 3.00 | 2.89 |

The bias records of tests/cases/model_params_{tt,ss,ff}.txt give time constants of 5.2 to 9.8 ns and dead times of 13 to 20 ns after en. The ring current is then within 1 ppm of its final value 156 ns after en at ss, before the first band count opens at 228 ns.

The lock time counts from reset release and holds the APB writes of bring-up (about 0.2 µs), the calibration sequence (about 2.1 µs, the ring bias settling of the bias record included) and the acquisition. In the three blocks bench runs above the output reaches 100 ppm between 2.58 and 3.10 µs.

With tests/faults/pump_trim_bit.patch the pump gives 1.262 times the clean current at codes 4 and 5 at tt and 1.225 times at ff (benches/pump_code.sp on the patched and clean schematic). The fault shows only where the trim picks a code with bit 2 set. On held currents the trim picked codes 5 and 6, and a patched copy of the blocks bench at tt gave bandwidth_max_mhz = 10.84 against 9.01 on the clean project. With the trim constant on the filter's charge the trim picks code 8 at tt and 9 at ss, where bit 2 is clear, and code 7 at ff, so bandwidth_high shows the fault at ff only, and the sign-off aims it at pump_table (doc/short_benches.md). On a patched copy of the working tree the blocks bench at ff (`signoff sim signoff/hebilock.toml blocks --corner ff`, schematic and model) gave bandwidth_max_mhz = 10.79 and bandwidth_min_mhz = 4.89, against 9.44 and 6.28 on the clean tree. The ff set with codes 4 to 7 and 12 to 15 scaled by 1.225, tests/cases/model_params_fault_pump_trim_bit_ff.txt, gives bandwidth_max_mhz = 10.90 and bandwidth_min_mhz = 4.77 (`python3 scripts/model_run.py` on it, with the set's typed-in pump sigma of 2%), where the clean ff set gives 9.69 and 6.02.

With tests/faults/ilfd_full_fin.patch the ILFD's starving devices have the oscillator's full fins. On a patched copy of this revision, the blocks bench at tt (`signoff sim signoff/hebilock.toml blocks --corner tt`, schematic and model) measured a free-running tracking of 49.6 to 78.2% over the nine points and locking edges of −18.1% and beyond +19.8% about the input at band 15 and v_mid. The model took them as the record `ilfd 0.65353 -0.51295 -0.28773`, a range to one side of the free-running point, which holds the steady detuning of −39.5%. Every cold start locked, and the bench printed lock_time_us = 3.04, which meets lock_time, and tracking_worst_pct = 78.19, which misses ilfd_tracking. At ss the same copy measured edges of −0.93% and +0.27%, so no ratio locked and lock_time read 10 µs, which is how the sign-off caught the fault before it was aimed at ilfd_tracking (doc/short_benches.md, doc/failures/fault-ilfd-full-fin-edges.md). The transistor divider bench agrees that the slip does not break lock (doc/divider_lock.md). At ss, in the sign-off run of commit 66e5886, the same bench measured the edges as −0.93% and +0.27%, no cold start locked, and lock_time read its 10 µs limit, which caught the fault.

| Blocks bench at tt, this revision | Full-fin ILFD |
|---|---|
| tracking_worst_pct | 78.19 |
| ilfd_lock_low_pct | −18.06 |
| ilfd_lock_high_pct | beyond +19.82 |
| lock_time_us | 3.04 |
| blocks_cpu_s | 339 |

On an earlier revision, whose full-fin ILFD free-ran at f_osc, the model took the design's ±11% about that offset, found a steady detuning of −50.01% outside it, and ended every cold start at its 10 µs limit. Its whole cold start (`+full_run`) showed the detector pulling the oscillator down until the pump stopped at ground, where the oscillator ran at 3.41 to 5.01 GHz over the ratios, and the logic raised lock_lost at every ratio without claiming lock. tests/test_model_run.py keeps that run at ratio code 4 on tests/cases/model_params_fault_ilfd_full_fin_tt.txt, as a test of the model on a divider at f_osc.

The model was compared with one transistor loop run at tt, the whole schematic deck at N = 24 (band 6, trim code 4) made by `python3 scripts/loop_long.py tt` in the loop bench's environment. Its step_state.txt, phase_after_step.csv and the parameter file built by model_run.step_parameters from that run's band, pump and filter figures (with the 63.2 ps detector pulse of the tt blocks set) gave agreement_pct = 6.7, against the specification's 20%, over the 112 reference edges after the step. The run started 0.08 ps from lock with a feedback period of 3.99998 ns.

| Phase error after the step (ps) | 0 ns | 20 ns | 40 ns | 80 ns | 120 ns | 160 ns | 240 ns | 320 ns | 400 ns |
|---|---|---|---|---|---|---|---|---|---|
| transistors | −99.7 | −38.2 | −2.9 | 12.5 | 11.7 | 9.8 | 7.2 | 5.4 | 5.1 |
| model | −100.1 | −44.2 | −9.5 | 8.7 | 9.0 | 7.0 | 3.7 | 2.0 | 1.0 |

The largest difference, 6.7 ps, comes 36 ns after the step, where the transistor loop pulls in faster. The transistor loop also peaks higher (12.7 ps against 9.5 ps) and settles near +4.8 ps, its static phase error, where the model settles near +0.8 ps, because the model's pump has no offset at zero phase error.

The same tb_core run of 3 µs (band 5, code 5, N = 24, on the hand-made set tests/cases/model_params_hand_tt.txt) gives 17,795 clk_out and 8,898 fcnt edges in Icarus and in Verilator, with equal lock figures. It takes 4.0 s of CPU in Icarus and 0.09 s in Verilator, after a Verilator build of about 30 s. tb_cold_start takes about 9 s in Icarus and 0.12 s in Verilator at each ratio, after a build of 55 s.
