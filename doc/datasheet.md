# Hebilock datasheet

Hebilock is a core-clock PLL for ASAP7 at 0.7 V. It multiplies a 250 MHz reference to 4.0 to 6.0 GHz
in 500 MHz steps (N = 16 to 24) and drives a 20 fF clock load. It is an integer-N charge-pump loop
whose first divide-by-two is an injection-locked ring divider (ILFD) built from the oscillator's own
delay cell and band bank, with half the fins in its current-defining devices. The ILFD takes the
oscillator's control voltage and band code, so its free-running frequency follows f_osc/2 at every
code and its locking range never limits tuning. Calibration logic clocked by the reference picks
one of 32 bands by a binary search on a frequency count, measures the oscillator gain at two forced
control voltages and sets the pump current from that gain and the ratio, so that the loop bandwidth
holds at every ratio. The IP is delivered as hand-written SPICE (circuits/), synthesisable
SystemVerilog (rtl/) and a real-number SystemVerilog model of the analog blocks (model/). It is a
pre-layout design, and no figure in this document comes from an extracted layout.

## Block diagram

```
ref ──► pfd ──up/dn──► pump ──► loop_filter ──vctrl──┬──► vco ──┬──► outbuf ──► clk_out (20 fF)
         ▲              ▲ icp[3:0]  ▲ force_*        │    ▲     ├──► count_div2 ──► fcnt ──► logic
         │              │ ibias     │ ladder taps    │ band[4:0]│ injection (tail devices, three taps)
         │            bias ─vbn,vbp─┼────────────────┴──► ilfd ◄┘
         │                                                │ f_osc/2, 2.0 to 3.0 GHz
         └────────────── fdiv ◄── divider ÷8..12 ◄────────┘
                                   ▲ ratio[2:0]
logic hebilock_ctrl (clk = ref): sequencer, band search, gain trim, lock detect, APB registers
```

The oscillator is a three-stage current-starved inverter ring with a 5-bit switched-capacitor bank
on each node, band 0 the fastest. Each starving position holds a main part biased from vbn and vbp
and a light control part on vctrl, so the starving devices set the delay and the bands set the range.
Each ILFD stage is injected through a tail device from the oscillator tap whose phase at f_osc is
twice the stage's own phase at f_osc/2. count_div2 is a TSPC
divide-by-two on an oscillator tap, so the logic counts the oscillator itself and sees an ILFD that
stops dividing. The feedback divider is three TSPC 2/3 cells. The pump has a 4-bit trim in steps of
about 17%. The filter is R1 with C1, C2 and an extra pole R3, C3, and during calibration a switch
shorts R1 and the bias block's ladder taps force vctrl. The design notes are doc/rings.md,
doc/dividers.md, doc/pump.md, doc/bias.md and doc/loop.md.

## Pins

### Analog core

The top circuit is the subcircuit core of circuits/core.sp. Every control input is a static CMOS
level from the logic.

| Port | Direction | Use |
|---|---|---|
| ref | in | 250 MHz reference, rising edges used |
| clk_out | out | output clock, 4.0 to 6.0 GHz, sized for 20 fF |
| fdiv | out | feedback divider output, f_osc/N, also into the detector |
| fcnt | out | f_osc/2 from count_div2, to the logic's counter |
| en | in | starts the bias block and the ring bias |
| cal | in | switches on the forcing ladder |
| pfd_en | in | low holds up and dn low |
| band[4:0] | in | band code, 0 the fastest |
| ratio[2:0] | in | 0 to 4 for M = 8 to 12, N = 2·M, from the logic's value − 8 in integer mode |
| icp[3:0] | in | pump trim code |
| force_lo, force_mid, force_hi | in | force vctrl to 0.42, 0.50 or 0.58·VDD |
| vdd, vss | supply | |

### Logic

hebilock_ctrl (rtl/) is clocked by the reference. Its analog controls connect one to one to the
core's ports of the same names, and fcnt comes from the core.

| Port | Direction | Use |
|---|---|---|
| clk | in | reference clock, 250 MHz |
| rst_n | in | asynchronous reset, release synchronised after two reference edges |
| fcnt | in | f_osc/2 from the core |
| fdiv | in | the feedback divider's output, which clocks the fractional domain |
| sign | in | the detector's sign, 1 where the reference edge came before the feedback edge |
| psel, penable, pwrite, paddr[5:0], pwdata[15:0] | in | APB register access |
| prdata[15:0], pready, pslverr | out | APB response |
| en, cal, pfd_en, band[4:0], icp[3:0], force_lo, force_mid, force_hi | out | analog controls |
| value[3:0], phase_step[2:0] | out | whole ILFD periods (7 to 12) and sixths of a period (0 to 5) of the next divider cycle |
| trims[41:0] | out | six 7-bit delay trims of the ILFD phases, phase a in bits 7a+6 to 7a, 0.5 ps a code |
| locked, lock_lost | out | status, also in the status register |

The fcnt counter is a clock domain of its own at up to 4.5 GHz, and the modulator, the running sum of
the divide values and the phase-trim calibration are a domain of their own clocked by fdiv.
doc/logic.md gives their timing exceptions, and flow/constraint.sdc applies them (doc/flow.md).

The core's divider on transistors still takes ratio[2:0], which is value − 8 in integer mode. The
phase-switching divider that takes value, phase_step and trims, the six phase taps of the ILFD and the
detector's sign flip-flop are not yet on transistors, so the fractional mode runs in the logic and the
model only (section Fractional-N mode).

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 0.665 to 0.735 V (0.7 V ±5%) |
| Temperature | −40 to 110 °C |
| Reference | 250 MHz |
| Output | 4.0 to 6.0 GHz in 500 MHz steps, N = 16, 18, 20, 22, 24 |
| Output load | 20 fF |
| Resistors and capacitors | ±15% and ±10% |
| Wire load | 0.15 fF on every local net |
| Threshold mismatch | 12 mV sigma per device |

Every figure of this document was simulated in ngspice 45 on the ASAP7 BSIM-CMG models at the
three locked corners below, unless it names a crossing.

| Corner | Transistors | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 0.700 V | 25 °C | nominal | nominal |
| ss | ss | 0.665 V | 110 °C | +15% | +10% |
| ff | ff | 0.735 V | −40 °C | −15% | −10% |

## Registers

The logic has 16-bit registers on APB at even byte addresses. The full map, with every field, reset
value and the pump table's reset values, is doc/registers.md, generated from rtl/registers.toml.

| Address | Register | Use |
|---|---|---|
| 0x00 | control | writing 1 to start runs the whole calibration |
| 0x02 | ratio | 0 to 4 for M = 8 to 12, the mode (integer or fractional) and the phase trims' hold, taken at the next start |
| 0x04 | status | locked, lock_lost, calibration_failed and its two cause bits, busy, value_out_of_range, fraction_kept, fraction_recalibrated, sequencer state |
| 0x06 | codes | band and pump code driven to the core |
| 0x08 to 0x0e | band_count, gain_low_count, gain_high_count, lock_count | the last counts, for debug |
| 0x10 | trim_constant | the constant c of the pump trim |
| 0x12 | override | manual band and pump codes |
| 0x14 | gain_curvature | the rise κ of the oscillator gain above v_mid |
| 0x18 | fraction | the fraction F of the ratio M + F/65536 |
| 0x1a to 0x1e | phase_trim | the six phase trims, two a register |
| 0x20 to 0x3e | pump_table | current of each pump code over that of code 0 |

## Calibration

Software writes the pump table and the ratio register and then writes 1 to start. Calibration never
starts at reset release. The sequence runs in reference cycles as below. Every step takes its
settling and counting cycles and three more to close and read its count window.

| Step | Controls | Cycles |
|---|---|---|
| bias start | en, cal | 25 |
| force v_mid | force_mid, band 16 | 24 |
| band search, five trials | force_mid, trial band | 5 × (8 + 16 + 3) |
| neighbouring band | force_mid, the other band of the pair | 8 + 16 + 3 |
| gain count at v_trim_lo (0.42·VDD) | force_lo | 24 + 128 + 3 |
| gain count at v_trim_hi (0.58·VDD) | force_hi | 24 + 128 + 3 |
| trim during force v_mid | force_mid | 45 |
| release and acquire | pfd_en, lock windows | 32 + 4 each |

Start to release takes 566 reference cycles, 2.264 µs. After release, windows of 32 cycles count
fcnt against 32·M. Two windows in a row within one count set locked. Once locked, a window off by
more than two counts clears locked and sets lock_lost, as does the lack of lock 20 windows after
release. Calibration fails, with calibration_failed and a cause bit set and no lock claimed, only
when the gain count lies outside 24 to 480 or the chosen band extrapolated to 0.30·VDD and
0.70·VDD does not reach the target. After lock_lost or a failure the logic waits for a new start.
The band and the pump code are chosen at start and held while the loop runs, so lock is assured only
while temperature and supply stay near their values at start. A drift that takes vctrl beyond 0.30
to 0.70·VDD can lose lock and set lock_lost. Software must then run hebilock_start again, which
recalibrates and interrupts the output.
doc/logic.md describes the search, the trim arithmetic and the counter domain.

The model's cold start to 100 ppm, band search and trim included, is the row lock_time below.

## Fractional-N mode

In fractional mode the output is f_out = 2·(M + F/65536)·f_ref, with M = 8 to 11 and F = 0 to 65535,
or M = 12 and F = 0, so the loop reaches any output from 4.0 to 6.0 GHz in steps of 7.63 kHz. A
third-order MASH 1-1-1 modulator in the logic gives the divide value of each reference cycle in sixths
of an ILFD period. The ILFD's three stage outputs and their complements are six phases a sixth of its
period apart, and the divider moves its clock to the next later phase one sixth at a time, so a step of
one divide value is a third of an oscillator period. Each phase carries a delay trim of 0.5 ps a code,
and the logic sets the six trims in the background from the correlation of the detector's sign with
the selected phase, so that the phases' spacing error does not stay a tone near integer ratios.

| Quantity | Value |
|---|---|
| Output | 4.0 to 6.0 GHz, M = 8 to 11 with F = 0 to 65535, or M = 12 with F = 0 |
| Step | f_ref/32768 = 7.63 kHz |
| Modulator | MASH 1-1-1 on sixths of an ILFD period, 16-bit accumulators, first accumulator started at 1 |
| Divide value a cycle | 7 to 12 whole ILFD periods and 0 to 5 sixths |
| Phase trims | six, 7 bits, 0.5 ps a code, reset 64 |
| Lock detection | 32-cycle windows against the sum of the divide values over the window |

Software writes the fraction register and the ratio register with mode 1 before start, or calls
hebilock_set_frequency with the frequency in kHz (doc/bringup.md). The band search, the gain counts'
reach test and the pump trim take the fractional ratio. A write of the fraction while locked takes
effect at once. When the new lock point lies between the forcing taps, 0.42 to 0.58·VDD, the logic
keeps its calibration, recomputes the pump code from its stored gain counts and sets fraction_kept.
Otherwise it runs the whole calibration again and sets fraction_recalibrated. doc/logic.md describes
the modulator, the fdiv domain and its crossings, the lock windows and the phase-trim calibration.

The figures below come from the model with the logic at each corner, with parameters that the blocks
bench measured on the schematic at the same corner, in the sign-off run of `bash .ci/run` on a clean clone of commit d6332f7. The fractional jitter, the spur and the
calibration figures rest on a design spacing of the six phases, six errors drawn with 7.5 ps sigma at
seed 1 (sixteen seeds at reset trims), because the phases are not yet on transistors. The jitter
figures are estimates from simulated sensitivities and device noise with the modulator's bit-exact
sequence (doc/noise.md). The settings are 4.000999, 5.999001, 5.150002 and 4.083336 GHz for the cold
starts and long runs (doc/model.md) and eight settings for the noise budget (doc/noise.md).

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| frac_lock_time, cold start to 100 ppm, worst setting (µs) | at most 5 | 3.18 | 3.30 | 3.12 | model with the logic |
| frac_error, mean frequency of the long run against 2·(M + F/65536)·f_ref (ppm) | at most 1 | 0.235 | 0.293 | 0.240 | model with the logic |
| lock_lost events after release, all settings | | 0 | 0 | 0 | model with the logic |
| jitter on the design spacing with calibrated trims, worst setting (ps rms) | at most 5 (row frac_jitter) | 2.87 | 2.90 | 3.05 | estimate, design spacing |
| largest spur on the design spacing with calibrated trims (dBc) | at most −35 (row frac_spur) | −36.8 | −35.9 | −33.7 | model, design spacing |
| jitter on the design spacing at reset trims, worst of sixteen seeds (ps rms) | | 8.34 | 8.37 | 8.36 | estimate, design spacing |
| modulator quantisation alone, worst setting (ps rms) | | 2.41 | 2.12 | 2.64 | estimate |
| modulator quantisation at the top of the bandwidth stack (ps rms) | 3.3 (budget) | 2.88 | 2.42 | 3.61 | estimate |
| phase spacing sigma before and after calibration (ps) | 1.0 after (budget) | 5.50, 0.81 | 5.50, 0.87 | 5.50, 1.15 | model with the logic, design spacing |
| calibration settling after lock (µs) | 200 (budget) | 130.8 | beyond 178.2 | beyond 172.7 | model with the logic, design spacing |

frac_jitter and frac_spur stand in signoff/pending until the divider benches measure the phases'
spacing on transistors, so the bench prints their figures on the design spacing under other names
(frac_jitter_design_ps and frac_spur_design_dbc) and both rows stay unmeasured. On the design spacing
the spur misses −35 dBc at ff, the quantisation at the top of the stack misses its 3.3 ps budget at ff,
and the calibration does not settle within its 200 µs run at ss and ff.

## Performance

Every figure in the table below comes from the sign-off run of .ci/run on a clean clone of commit
d6332f7, whose circuits, benches, logic and model are those of this revision. Layout figures come
from the routed logic of the kit's OpenROAD flow (doc/flow.md). Schematic figures are
ngspice runs of the hand-written netlists with {cwire} on every local net. Model figures come from the
real-number model with the parameters that the blocks bench measured on the schematic at the same
corner, and model with the logic means that hebilock_ctrl runs the calibration around it. The loop
bench closes the whole core on transistors at N = 24 from preset codes and voltages with a 100 ps
step on the reference (doc/loop.md). The margin is the distance of the worst corner's figure from the
limit, in the row's unit.

| Row | Limit | tt | ss | ff | Margin | Source |
|---|---|---|---|---|---|---|
| range_low, lowest f_osc over all bands (GHz) | at most 4.0 | 2.76 | 2.11 | 3.59 | 0.41 | blocks, schematic |
| range_high, highest f_osc over all bands (GHz) | at least 6.0 | 8.34 | 7.11 | 9.55 | 1.11 | blocks, schematic |
| band_overlap, least overlap of adjacent bands (%) | at least 10 | 69.6 | 55.3 | 80.2 | 45.3 | blocks, schematic |
| divider_lock_low, unlocked bands at 0.30·VDD, one fixed seed | 0 | 0 | 0 | 0 | none | divider_low, schematic with mismatch |
| divider_lock_high, unlocked bands at 0.70·VDD, one fixed seed | 0 | 0 | 0 | 0 | none | divider_high, schematic with mismatch |
| pump_span, code 15 over code 0 | 8.5 to 12 | 10.29 | 10.10 | 10.33 | 1.60 | blocks, schematic |
| pump_step_low, least step (%) | at least 12 | 16.7 | 16.3 | 16.5 | 4.3 | blocks, schematic |
| pump_step_high, largest step (%) | at most 22 | 17.0 | 17.6 | 16.9 | 4.4 | blocks, schematic |
| bandwidth_low, least unity-gain frequency after trim (MHz) | at least 6 | 6.61 | 6.45 | 6.33 | 0.33 | blocks, model |
| bandwidth_high, greatest unity-gain frequency after trim (MHz) | at most 10 | 8.87 | 8.78 | 9.39 | 0.61 | blocks, model |
| phase_margin, least after trim (°) | at least 55 | 61.0 | 58.6 | 62.0 | 3.6 | blocks, model |
| jitter, 10 kHz to 100 MHz, worst ratio, estimate (ps rms) | at most 5 | 1.44 | 1.86 | 1.29 | 3.14 | blocks, model on schematic sensitivities and device noise |
| lock_time, cold start to 100 ppm, worst ratio (µs) | at most 5 | 3.05 | 3.16 | 2.97 | 2.03 | blocks, model with the logic |
| lock_typical and lock, 24 clk_out periods against the reference period (ppm) | at most 100 | 7.4 | 5.7 | 4.6 | 92.6 | loop, schematic |
| ref_spur, sideband at 250 MHz (dBc) | at most −35 | −57.8 | −57.5 | −59.2 | 22.5 | loop, schematic |
| power at 6.0 GHz with the buffer and its 20 fF (mW) | at most 20 (tt) | 2.21 | 1.68 | 2.96 | 17.79 | loop, schematic |
| static_phase_error, stretch (ps) | at most 15 | 1.66 | 0.91 | 3.10 | 11.90 | loop, schematic |
| model_agreement, phase error after the 100 ps step (%) | at most 20 | 0.94 | 9.99 | 3.05 | 10.01 | loop, schematic and model |
| frac_lock_time, fractional cold start to 100 ppm, worst setting (µs) | at most 5 | 3.18 | 3.30 | 3.12 | 1.70 | blocks, model with the logic |
| frac_error, fractional mean frequency against its programmed value (ppm) | at most 1 | 0.235 | 0.293 | 0.240 | 0.707 | blocks, model with the logic |
| ilfd_tracking, worst free-running 2·f_ILFD/f_osc − 1 (%, own row) | −3 to 3 | −0.43 | −1.18 | 0.64 | 1.82 | ilfd_tracking, schematic |
| pump_table, worst code current over code 0 against the register table pump_table (%, own row) | −3 to 3 | −0.02 | −1.84 | 0.38 | 1.16 | pump_table, schematic |
| bias_settling, vbn and vbp 100 ns after en (%, own row) | at most 0.1 | 0.0058 | 0.0529 | 0.0034 | 0.0471 | blocks, schematic |
| settled_vctrl, settled vctrl against the oscillator runs' vctrl for 6.0 GHz (mV, own row) | −2 to 2 | −0.21 | −0.09 | 0.20 | 1.79 | loop, schematic |
| logic_bench, failed checks of 29 cases | 0 | 0 | | | | logic, model with the logic |
| logic_cal_fail, case that can't calibrate flagged | 1 | 1 | | | | logic, model with the logic |
| logic_reset, unknown outputs after reset | 0 | 0 | | | | logic, Icarus |
| bringup, failed cases of the C bring-up code | 0 | 0 | | | | logic, C code on the model with the logic in Verilator |
| flow_setup_slack, worst of slow and fast with 5% derate (ns) | at least 0 | 0.0076 | | | | flow, layout |
| flow_hold_slack, worst of slow and fast with 5% derate (ns) | at least 0 | 0.0184 | | | | flow, layout |
| flow_violations, after detailed routing | 0 | 0 | | | | flow, layout |

The power row is held at tt alone, and the ss and ff figures are printed for reference. The loop runs
the pump code that the logic's trim rule takes from its gain counts, 7, 8 and 6 at tt, ss and ff, in
bands 6, 2 and 11. The divider benches run the oscillator, the ILFD and the bias block with every
device's offset under one fixed seed a corner and end, each band dwelling for the beat of a divider 1%
outside its range (doc/divider_lock.md). The flow's slacks are the worst of the slow and fast corners
with the 5% derate.

## Doubled wire load

No analog block is drawn, so every local net carries an estimated wire load, 0.15 fF at every
locked corner. `make wireload JOBS=3` ran every corner bench at tt, ss and ff at 0.15 fF and at
0.30 fF on commit 38f4df0 (schematic with estimated wire loads), and doc/wireload.md, written by
scripts/wireload.py, gives every row's figure and margin at both loads. Every measured row kept its verdict at both loads. On those circuits the stretch row static_phase_error lost most, 9.71 to
13.17 ps at ss, which left the architecture's 10 ps budget, and the detector's reset pulse at ss grew
from 88.7 to 108.4 ps, outside its 40 to 100 ps sizing rule (doc/failures/static-phase-wire-load-ss.md,
doc/failures/pfd-reset-pulse-wire-load.md). The detector now drives each pump output switch one
stage before its dump switch and has a reset path of larger devices (doc/failures/pfd-steering-order.md).
The loop bench at ss then gives 0.85 ps of static phase error at 0.15 fF and 0.35 ps at 0.30 fF, and
the reset pulse lies between 42.9 and 95.3 ps at tt, ss and ff at both loads (loop bench and pulse
deck, schematic). doc/wireload.md carries the loop and blocks benches at ss from those runs, and its
other cells still come from commit 38f4df0.

## Phase noise and jitter

Random jitter and phase noise are estimates from simulated sensitivities and device noise, because
ngspice has no periodic noise analysis and its devices are silent in transient. The blocks bench
measures the ring's impulse sensitivity function from 60 small charge kicks in one transient, the
devices' thermal and flicker noise by .noise at 36 frozen points of the cycle, the bias lines' noise
and the pump's and filter's noise by .noise, and model/noise.py combines them through the loop that
the logic trimmed, with a noiseless reference (doc/noise.md). The figures below come from the blocks
bench of the sign-off run of commit 242ec0b, model built on schematic runs.

| Figure | tt | ss | ff | Limit or budget |
|---|---|---|---|---|
| jitter, 10 kHz to 100 MHz, worst of N = 16 to 24 (ps rms) | 1.44 | 1.86 | 1.29 | at most 5 |
| ring and bias share (ps) | 1.28 | 1.71 | 1.18 | 2.5 |
| pump and filter share (ps) | 0.66 | 0.73 | 0.54 | 1.5 |
| locked output at 6.0 GHz, 1 MHz offset (dBc/Hz) | −98.5 | −97.7 | −98.0 | |
| locked output at 6.0 GHz, 10 MHz offset (dBc/Hz) | −102.8 | −100.0 | −104.7 | |
| free-running oscillator at 6.0 GHz, 1 MHz offset (dBc/Hz) | −78.0 | −78.2 | −76.8 | −85 |
| ring flicker corner (kHz) | 248 | 167 | 285 | |
| ring thermal share of the jitter variance (%) | 54.8 | 69.7 | 42.7 | |
| ring flicker share (%) | 2.4 | 2.2 | 2.2 | |
| bias lines' share (%) | 21.9 | 12.6 | 37.8 | |
| pump share (%) | 5.7 | 5.2 | 1.8 | |
| filter share (%) | 15.2 | 10.4 | 15.5 | |

The jitter row is met at every corner. The ring bias lines are filtered at about 160 kHz behind a fast
start (doc/bias.md), where their noise set the jitter at 5.03 to 7.76 ps before
(doc/failures/jitter-bias-line-noise.md). The free-running oscillator still misses the architecture's
−85 dBc/Hz at 1 MHz, because the ring's own devices set it (doc/failures/vco-phase-noise-ring-floor.md).
The budget leaves out the ILFD, the divider, the detector, the buffer and the supply. The plot below is from the same run (doc/noise.md).

![Locked phase noise at 6.0 GHz by source at tt, estimate](plots/phase_noise_tt.png)

## Power at 6.0 GHz

benches/power_blocks.sp runs the core of circuits/core.sp with each block's vdd on its own supply
source, in a closed loop at N = 24. Band, pump code and vctrl are found as the loop bench finds them:
the band whose curve holds 6.0 GHz nearest its middle, the code that the logic's trim rule takes from
its two gain counts, and vctrl from the oscillator runs, corrected by an open-loop run of the whole
core. The reference comes through 1 kΩ with 25 ps edges, its first edge placed on the first feedback
edge, and clk_out drives 20 fF. The run starts from the loop bench's preset state, lasts 12 reference
cycles and is measured over the last 8. A block's supply current includes the charge that it delivers
into the gates of the blocks it drives, so the oscillator carries the ILFD's injection gates and the
inputs of count_div2 and outbuf. The budget is the architecture's table of power at 6 GHz, typical,
which gives the detector and the pump one share together.

The figures come from `python3 scripts/power_blocks.py tt ss ff`, the command behind `make power-blocks`,
on commit 4145541 (schematic, mismatch = 0).

| Block | Budget (mW) | tt (mW) | ss (mW) | ff (mW) |
|---|---|---|---|---|
| vco | 2.0 | 1.030 | 0.776 | 1.426 |
| ilfd | 0.7 | 0.446 | 0.340 | 0.616 |
| count_div2 | 0.2 | 0.003 | 0.003 | 0.004 |
| divider | 0.4 | 0.007 | 0.006 | 0.008 |
| pfd | | 0.003 | 0.003 | 0.004 |
| pump | | 0.144 | 0.097 | 0.163 |
| pfd and pump | 0.2 | 0.148 | 0.100 | 0.166 |
| bias | 0.15 | **0.497** | 0.390 | 0.649 |
| outbuf with its 20 fF | 0.5 | 0.078 | 0.069 | 0.089 |
| sum | 4.15 | 2.208 | 1.684 | 2.959 |
| band, pump code | | 6, 7 | 2, 8 | 11, 6 |
| vctrl (V) | | 0.3771 | 0.3532 | 0.3530 |
| CPU of the ngspice runs (s) | | 280 | 275 | 293 |

The bias block takes 0.497 mW against its share of 0.15 mW, because its vbn and vbp loops force
266 µA and 220 µA straight into the rings' bias diodes (doc/failures/power-bias-budget.md). Every
other block is within its share, and the sum is within the table's 4.15 mW.

## Output clock

The same runs give clk_out into 20 fF over the 8 measured reference cycles (192 output cycles). The
duty cycle is taken at VDD/2 over whole periods. The swing is the highest less the lowest level of
clk_out, and it exceeds VDD by 13 to 23 mV.

| clk_out into 20 fF | tt | ss | ff |
|---|---|---|---|
| frequency (GHz) | 6.0026 | 6.0029 | 6.0031 |
| duty cycle at VDD/2 (%) | 49.3 | 49.3 | 48.5 |
| swing (mV) | 718 | 678 | 758 |
| swing (% of VDD) | 102.6 | 102.0 | 103.1 |

At the crossings of the ranges, outbuf alone driven at 6 GHz through 1 kΩ gives a duty cycle of
48.3% to 48.8% and a swing of 102.2% to 103.3% of VDD into 20 fF (doc/crossings.md).

## Mismatch

Every device carries its own threshold offset of 12 mV sigma, and every group of identical parallel
devices is one instance whose offset is drawn with sigma 12 mV/√n under the multiplier rule. The
figures below are sixteen-seed sweeps on the schematic, made outside the sign-off, except where a
sign-off bench is named.

| Figure | tt | ss | ff | Budget | Run |
|---|---|---|---|---|---|
| ILFD free-running tracking sigma, bands 0, 15, 31, both control range ends (%) | 0.76 to 0.97 | 0.66 to 0.87 | 0.89 to 1.09 | at most 1.4 | make divider-tracking, doc/divider_lock.md |
| margin of the nominal tracking to the ±11% locking range (sigmas) | 10.8 | 12.2 | 9.3 | | the same |
| ring bias sigma, pull-down and pull-up (%) | 2.37, 1.52 | 2.01, 1.26 | 2.83, 1.95 | at most 3 | make bias-seeds, doc/bias.md |
| pump reference sigma (%) | 0.28 | 0.33 | 0.26 | about 0.7 | the same |
| pump code current sigma, codes 3 to 11, worst of up and down (%) | 0.87 | 0.96 | 0.87 | at most 1.4 | the same, doc/pump.md |
| pump code current sigma, other codes (%) | 0.80 | 1.10 | 0.79 | at most 3 | the same |
| pump code current sigma at the codes the trim chooses, as the model stacks it (%) | 0.84 | 0.86 | 0.85 | at most 1.4 | blocks bench, sign-off run |

The tracking sweep ran on this revision's oscillator, ILFD and bias block, and its margin is counted
against the architecture's ±11% locking range. Its lock part, which holds the divider at every band
for each seed, last ran on the bias block before its amplifiers were stacked, where all 96 seeded
runs and the 6 nominal ones held every band. The sign-off's divider benches, one fixed seed a corner
and end, are the rows divider_lock_low and divider_lock_high above. The blocks bench measures the
divider's edges at band 15 and v_mid in the sign-off run, +16.6%, +13.6% and +18.4% upper at tt, ss
and ff, and beyond −38.5%, −31.8% and −43.9% lower, where the ramp ended with the divider still
locked. The loop bench run with every device's offset at seed 7 (`make loop-mismatch CORNER=tt`,
circuits of this revision) locked within 14.06 ppm with 0.99 ps of static phase error and a spur of
−58.68 dBc (doc/loop.md).

## Crossings

Each block's shortest deck was run once at the crossings of the specification's ranges that the
locked corners leave out: ss_cold (ss, −40 °C, 0.665 V), ff_hot_low (ff, 110 °C, 0.665 V), ff_hot
(ff, 110 °C, 0.735 V), ss_passives_low (ss, 110 °C, 0.665 V, R −15%, C −10%) and ff_passives_high
(ff, −40 °C, 0.735 V, R +15%, C +10%). On the circuits of this revision every figure of those decks
is within its budget (scripts/crossings.py, schematic, mismatch = 0, doc/crossings.md). The worst
points are band 31 at 0.50·VDD at 3.38 GHz against the 3.9 GHz range budget (ff_hot and ff_hot_low),
the pump's worst code 2.17% below its tt table entry against ±3% (ss_passives_low) and the ILFD's
free-running tracking at +1.63% against ±3% (ss_cold). count_div2, clocked by the oscillator's own
tap at five bands from 16 to 31 and both ends of the control range, runs fcnt at f_osc/2 within 0.005% at
every crossing. The bias block's three loops hold the drops across their sense resistors within
0.36% of their ladder taps at every crossing (sweep on commit 4145541).

The sweep does not run the ILFD's locking range. Run separately at bands 0, 15 and 31 and both control
range ends, every edge holds 11% at ss_cold, ss_passives_low and ff_passives_high (least +11.9%), but
the upper edge at bands 15 and 31 holds only +7.6% to +10.6% at ff_hot and ff_hot_low against the
architecture's ±11% (doc/crossings.md). No sign-off row sees the miss, which is listed below.

## CPU time

CPU minutes of each sign-off bench at each corner in the sign-off run of .ci/run on a clean clone of
commit d6332f7, from the benches' own printed CPU, against the architecture's budget. The sign-off
runs the benches of the three corners at once on 8 cores, so these are figures at a load of about 8.

| Bench | Budget | tt | ss | ff |
|---|---|---|---|---|
| blocks, with the model, the noise budget and the fractional runs | 8 | 12.0 | 9.5 | 14.8 |
| loop | 25 | 26.9 | 24.7 | 30.2 |
| divider_low | 8 | 2.6 | 2.0 | 3.5 |
| divider_high | 8 | 2.6 | 2.5 | 3.4 |
| pump_table | | 0.4 | 0.3 | 0.5 |
| ilfd_tracking | | 1.5 | 1.5 | 1.8 |
| logic with the bring-up run (no corners) | 3 and 3 | 1.6 and 0.8 | | |
| flow (no corners) | 10 | 38.6 | | |

The whole .ci/run took 85.3 minutes of wall time and 246.0 CPU-minutes of user time on 8 cores with an empty HOME, the rows in 2641 s and the six faults in 2298 s, and ended in SIGNOFF OPEN with exit 0. That is over the architecture's 220 CPU-minutes, and at about 123 CPU-minutes a core it would not finish inside CI's 120 minutes on a 2-core machine (signoff/pending ci_cpu). The make targets outside CI, with their CPU, are listed in doc/cpu_time.md.

## Plots

The plots in doc/plots/ are written by scripts/plots.py (`make plots RUNS=path/build/signoff`) from
the run folders of the sign-off run of .ci/run on a clean clone of commit 242ec0b.

| Plot | Content | Source |
|---|---|---|
| tuning_tt.png, tuning_ss.png, tuning_ff.png | f_osc of the 32 bands at 0.30, 0.50 and 0.70·VDD, the output range shaded | the blocks bench's tuning.csv at each corner, schematic |
| lock_tt.png, upper two panels | f_osc and vctrl of the cold start at N = 24, band search, gain counts and trim included | the model with the logic, on the parameter file that the blocks bench wrote at tt |
| lock_tt.png, lower panel | fdiv minus ref at each reference edge around the 100 ps step | the loop bench's phase_after_step.csv at tt, schematic |
| phase_noise_tt.png | locked phase noise at 6.0 GHz by source, estimate | the noise budget's phase_noise.csv of the blocks bench at tt, model on schematic runs |

The cold start is run again by the plot script on that parameter file with the model testbench's
trace of every reference edge, and locks within 100 ppm 2.98 µs after reset release at N = 24. The
blocks bench's worst ratio at tt took 3.07 µs.

![Oscillator tuning curves at tt](plots/tuning_tt.png)

![Cold start of the model and step response of the transistor loop at tt](plots/lock_tt.png)

## Not met

Every row of the integer mode is met in the sign-off run of commit d6332f7, and the planted faults
are each caught by their rows. The rows of the fractional and spread-spectrum modes that are not built
or not measured on the circuit stand in signoff/pending (section Fractional-N mode). The architecture's own budgets below are missed, and each stands in
signoff/pending with its figure and reason.

| Budget | Figure | Run, source |
|---|---|---|
| ILFD locking range at least ±11% at both control range ends, every band and corner | met at tt, ss and ff, upper edge +7.6% to +10.6% at bands 15 and 31 at ff_hot and ff_hot_low, and +10.8% at ff and 50 °C | lock_range.py sweeps, schematic (doc/divider_lock.md, doc/crossings.md) |
| blocks bench within 8 CPU-minutes a corner with the noise budget | 12.0, 9.5 and 14.8 at tt, ss and ff | sign-off run of commit d6332f7, doc/cpu_time.md |
| loop bench within 25 CPU-minutes a corner | 26.9 at tt and 30.2 at ff | sign-off run of commit d6332f7, doc/cpu_time.md |
| logic flow within 10 CPU-minutes | 38.6 CPU-minutes with one thread | sign-off run of commit d6332f7, flow bench, layout (doc/flow.md) |
| modulator quantisation at most 3.3 ps at the top of the bandwidth stack | 3.61 ps at ff | sign-off run of commit d6332f7, blocks bench, estimate from simulated sensitivities and device noise |
| phase spacing at most 1.0 ps after calibration, settled within 200 µs | 1.15 ps at ff, not settled within the run at ss and ff, on the design spacing | sign-off run of commit d6332f7, blocks bench, model with the logic |
| model against transistors within 10% | 11.14 and 11.21% at ss at N = 20 and 16 | make loop, schematic and model (doc/loop.md) |
| VCO gain near v_mid 1.5 to 3.5 GHz/V | 4.0 GHz/V at band 0 and 1.4 GHz/V at band 31 averaged over the control range at tt | blocks bench, schematic (doc/rings.md) |
| band 31 at 0.50·VDD at most 3.9 GHz | 3.903 GHz at ff in the ILFD tracking run, and 3.880 GHz in the band sweep | blocks bench, schematic (doc/rings.md) |
| bias block 0.15 mW at 6 GHz, tt | 0.497 mW | make power-blocks on commit 4145541, schematic |
| free-running oscillator −85 dBc/Hz at 1 MHz from 6.0 GHz | −78.0, −78.2 and −76.8 dBc/Hz at tt, ss and ff | blocks bench noise budget, estimate (doc/noise.md) |
| doubled wire load rerun whole on this revision | 0.35 ps of static phase error at ss at 0.30 fF, reset pulse 42.9 to 95.3 ps at both loads, the rest not rerun on this detector | loop bench at ss and pulse deck, schematic (doc/failures/pfd-steering-order.md) |

The equivalence run, which holds the multiplier rule against every group expanded, has not been
made whole on this revision's bias block and pump (doc/equivalence.md).
