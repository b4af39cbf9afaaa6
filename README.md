# Hebilock

Hebilock is a core-clock PLL IP for ASAP7 at 0.7 V. It multiplies a 250 MHz reference to 4.0 to
6.0 GHz in 500 MHz steps, and in its fractional-N mode in steps of 7.63 kHz. It is a charge-pump loop whose first divide-by-two is an
injection-locked ring divider (ILFD) built from the oscillator's own delay cell and band bank, with
half the fins in its starving devices and inverters. The ILFD takes the oscillator's control voltage and band code, so
its free-running frequency follows f_osc/2 at every code and its narrow locking range never limits
tuning. In the fractional mode a third-order modulator in the logic sets the divide value of each
reference cycle in sixths of an ILFD period, and the ILFD's three nodes and their complements are the
six phases between which the feedback divider moves its clock. The fractional mode runs in the logic
and the model, and its divider is not yet on transistors.

```
ref ──► pfd ──up/dn──► pump ──► loop_filter ──vctrl──┬──► vco ──┬──► outbuf ──► clk_out (20 fF)
         ▲              ▲ icp[3:0]  ▲ force_*        │    ▲     ├──► count_div2 ──► fcnt ──► logic
         │              │ ibias     │ ladder taps    │ band[4:0]│ injection (tail devices, three taps)
         │            bias ─vbn,vbp─┼────────────────┴──► ilfd ◄┘
         │                                                │ f_osc/2, 2.0 to 3.0 GHz
         └────────────── fdiv ◄── divider ÷8..12 ◄────────┘
                                   ▲ ratio[2:0]
```

The analog blocks are hand-written SPICE subcircuits in circuits/, one a file. The ILFD is injected
at all three stages, each tail from the oscillator tap whose phase at f_osc is twice the stage's own
phase at f_osc/2 (tap0, tap2 and tap1 to stages 0, 1 and 2), which centres its locking range.
Every group of identical parallel devices is one instance of the summed fins whose threshold offset
is drawn with sigma sigvt/√n, and one parameter of its subcircuit gives n and sets both, so a
mismatch deck costs what a nominal one does. `make equivalence` holds this multiplier rule against
the same circuits with every device of a group its own instance (doc/equivalence.md). The
calibration logic hebilock_ctrl (rtl/) runs the start-up sequence, the binary band search with its
neighbouring count, the gain counts at two forced control voltages, the pump trim from a register
table, and lock and loss-of-lock detection. In the fractional mode it also runs the MASH 1-1-1
modulator, the lock windows against the sum of the divide values, the recalibration on a change of the
fraction and the background calibration of the six phase trims, in a domain clocked by fdiv
(doc/logic.md). A real-number SystemVerilog model of every analog block
(model/) closes the loop around the logic in Icarus and in Verilator, and model/loop.py gives the
loop's bandwidth and phase margin after trim. The register map is doc/registers.md, generated with
the SystemVerilog package and the C header from rtl/registers.toml. The C bring-up code in sw/ runs
against the logic and its model in Verilator, with calls that set the output frequency in kHz and change
the fraction while locked (doc/bringup.md). The datasheet is doc/datasheet.md, and the
noise budget model/noise.py (doc/noise.md). flow/run.py takes the logic through the
kit's OpenROAD flow (doc/flow.md). The design notes are in doc/.

## Results

The corners are tt (0.7 V, 25 °C), ss (0.665 V, 110 °C, R +15%, C +10%) and ff (0.735 V, −40 °C,
R −15%, C −10%). Figures marked schematic come from hand-written transistor netlists with {cwire}
on every local net and no extracted layout, simulated in ngspice 45 on the ASAP7 BSIM-CMG models.
Figures marked model come from the real-number model with parameters that the blocks bench
measured on the schematic at the same corner. Figures marked layout come from the routed logic of
the kit's OpenROAD flow. Every figure in the table comes from the sign-off run of `bash .ci/run` on a
clean clone of commit d6332f7, which ended in SIGNOFF OPEN with every unmet row in signoff/pending. The loop bench runs the pump code that the
logic's trim rule picks from its gain counts, 7, 8 and 6 at tt, ss and ff.

| Row | Limit | tt | ss | ff | Run, source |
|---|---|---|---|---|---|
| range_low, lowest f_osc over all bands (GHz) | at most 4.0 | 2.76 | 2.11 | 3.59 | blocks, schematic |
| range_high, highest f_osc over all bands (GHz) | at least 6.0 | 8.34 | 7.11 | 9.55 | blocks, schematic |
| band_overlap, least overlap of adjacent bands (%) | at least 10 | 69.6 | 55.3 | 80.2 | blocks, schematic |
| divider_lock_low, unlocked bands at 0.30·VDD, one fixed seed | 0 | 0 | 0 | 0 | divider_low, schematic with mismatch |
| divider_lock_high, unlocked bands at 0.70·VDD, one fixed seed | 0 | 0 | 0 | 0 | divider_high, schematic with mismatch |
| pump_span, code 15 over code 0 | 8.5 to 12 | 10.29 | 10.10 | 10.33 | blocks, schematic |
| pump_step_low, least step (%) | at least 12 | 16.7 | 16.3 | 16.5 | blocks, schematic |
| pump_step_high, largest step (%) | at most 22 | 17.0 | 17.6 | 16.9 | blocks, schematic |
| bandwidth_low, least unity-gain frequency after trim (MHz) | at least 6 | 6.61 | 6.45 | 6.33 | blocks, model |
| bandwidth_high, greatest unity-gain frequency after trim (MHz) | at most 10 | 8.87 | 8.78 | 9.39 | blocks, model |
| phase_margin, least after trim (°) | at least 55 | 61.0 | 58.6 | 62.0 | blocks, model |
| jitter, 10 kHz to 100 MHz, worst ratio, estimate (ps rms) | at most 5 | 1.44 | 1.86 | 1.29 | blocks, model on schematic sensitivities and device noise |
| lock_time, cold start to 100 ppm, worst ratio (µs) | at most 5 | 3.05 | 3.16 | 2.97 | blocks, model with the logic |
| lock_typical and lock, 24 clk_out periods against the reference period (ppm) | at most 100 | 7.4 | 5.7 | 4.6 | loop, schematic |
| ref_spur, sideband at 250 MHz (dBc) | at most −35 | −57.8 | −57.5 | −59.2 | loop, schematic |
| power at 6.0 GHz with the buffer and its 20 fF (mW) | at most 20 (tt) | 2.21 | 1.68 | 2.96 | loop, schematic |
| static_phase_error, stretch (ps) | at most 15 | 1.66 | 0.91 | 3.10 | loop, schematic |
| model_agreement, phase error after the 100 ps step (%) | at most 20 | 0.94 | 9.99 | 3.05 | loop, schematic and model |
| frac_lock_time, fractional cold start to 100 ppm, worst setting (µs) | at most 5 | 3.18 | 3.30 | 3.12 | blocks, model with the logic |
| frac_error, fractional mean frequency against its programmed value (ppm) | at most 1 | 0.235 | 0.293 | 0.240 | blocks, model with the logic |
| ilfd_tracking, worst free-running 2·f_ILFD/f_osc − 1 (%, own row) | −3 to 3 | −0.43 | −1.18 | 0.64 | ilfd_tracking, schematic |
| pump_table, worst code current over code 0 against the register table pump_table (%, own row) | −3 to 3 | −0.02 | −1.84 | 0.38 | pump_table, schematic |
| bias_settling, vbn and vbp 100 ns after en (%, own row) | at most 0.1 | 0.0058 | 0.0529 | 0.0034 | blocks, schematic |
| settled_vctrl, settled vctrl against the oscillator runs' vctrl for 6.0 GHz (mV, own row) | −2 to 2 | −0.21 | −0.09 | 0.20 | loop, schematic |
| logic_bench, failed checks of 29 cases | 0 | 0 | | | logic, model with the logic |
| logic_cal_fail, case that can't calibrate flagged | 1 | 1 | | | logic, model with the logic |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic, Icarus |
| bringup, failed cases of the C bring-up code | 0 | 0 | | | logic, C code on the model with the logic in Verilator |
| flow_setup_slack, worst of slow and fast with 5% derate (ns) | at least 0 | 0.0076 | | | flow, layout |
| flow_hold_slack, worst of slow and fast with 5% derate (ns) | at least 0 | 0.0184 | | | flow, layout |
| flow_violations, after detailed routing | 0 | 0 | | | flow, layout |

The jitter row and the phase noise are estimates from simulated sensitivities and device noise
(doc/noise.md). The fractional rows come from the model with the logic at four fractional settings,
near-integer ones among them (doc/model.md). The rows frac_jitter and frac_spur wait for the phases'
spacing measured on transistors, and the bench prints their figures on a design spacing under other
names (doc/datasheet.md, Fractional-N mode). The spread-spectrum rows and the fractional loop on
transistors (lock_fractional and frac_agreement) are not built yet. The divider benches run the
oscillator, the ILFD and the bias block with every device's threshold offset under a fixed seed a
corner and end (101 to 103 low, 201 to 203 high). In the same run the benches took 12.0, 9.5 and 14.8
CPU-minutes a corner for blocks, 26.9, 24.7 and 30.2 for the loop, 2.0 to 3.5 for each divider bench,
0.3 to 0.5 for pump_table, 1.5 to 1.8 for ilfd_tracking, 2.4 for the logic with its bring-up run and
38.6 for the flow. The whole .ci/run took 85.3 minutes of wall time and 246.0 CPU-minutes of user time on 8 cores with an empty HOME, the rows in 2641 s and the six faults in 2298 s, and ended in SIGNOFF OPEN with exit 0. That is over the architecture's 220 CPU-minutes, and at about 123 CPU-minutes a core it would not finish inside CI's 120 minutes on a 2-core machine (signoff/pending ci_cpu). The blocks bench, the loop bench at tt and ff and the flow are over their
own budgets and stand in signoff/pending (doc/cpu_time.md).

signoff/pending lists every row that is missed or not measured, with its figure and reason, and the
design budgets of the architecture that are not met yet: the free-running phase noise, the flow's
and the loop bench's CPU time, the fractional quantisation at the top of the bandwidth stack at ff, the
phase calibration's settling at ss and ff, the model's agreement at other ratios at ss, the doubled wire load not yet rerun as a whole, the ILFD's upper locking edge at 110 °C with
fast transistors, the oscillator gain, the range budget at ff, the bias block's power, the crossings
left to run, the equivalence run and the blocks bench's CPU time. It also holds the parts of the
specification not built yet: the phase-switching divider on transistors with its step row, the pump's
linearity on the real filter, the phase spacing over seeds, the spread-spectrum mode and its fault. The mismatch sweeps, the ILFD's
locking range and the crossings of the specification's ranges are recorded in doc/rings.md,
doc/bias.md, doc/pump.md, doc/divider_lock.md, doc/equivalence.md and doc/crossings.md.

The sign-off plants six faults in copies of the project, each a patch in tests/faults/ aimed at
the row of the shortest bench that shows it: band_search_farther (the band search keeps the farther
neighbour, logic_bench), modulator_carry (the modulator's third carry left out, logic_bench),
pump_trim_bit (a pump trim bit of the wrong weight, pump_table), ilfd_injection_rotation (the ILFD's
second and third tails on each other's taps, divider_lock_low), ilfd_full_fin (the ILFD's starving
devices at full fins, ilfd_tracking) and flow_count_period_units (the fcnt clock's period written in
ns in the flow's constraints, which are in ps, flow_setup_slack). In the sign-off run of commit d6332f7 all six were caught, pump_trim_bit and ilfd_full_fin on their short benches (doc/short_benches.md).

The tuning curves at tt, ss and ff, the lock transient at tt and the phase noise by source in
doc/plots/ are written by `make plots RUNS=path/build/signoff` (scripts/plots.py) from the run folders
of a sign-off run (doc/datasheet.md names the run of each), and doc/plots/flow_layout.png by
flow/image.py from the flow bench's routed block (doc/flow.md).

## Use

Two commands do all the set-up. The main job installs the Python packages it imports, measures the
blocks, the pump table and the ILFD tracking at the typical corner, runs the model's cold start with the logic at every ratio and prints
the figures and each row's verdict. It exits 0 while every unmet row stands in signoff/pending, and
fails on a row that is unmet outside it:

    make run

The tests install the same packages, run the unit tests and then the whole sign-off at every corner:

    make test

CI runs `bash .ci/run`, which installs the system packages, prints signoff/pending and calls
`make test`. The CPU time of every bench is in doc/cpu_time.md.

The project needs `signoff`, the sign-off command that the machine provides, together with ngspice
45, Icarus Verilog, Verilator and the ASAP7 kit under PDK_ROOT (Yosys for `make logic-synth`).
`signoff run signoff/hebilock.toml` runs every bench at the corners tt, ss and ff and holds each
figure to the specification's limits in signoff/hebilock.limits.toml. Only a run that ends in
SIGNOFF PASS is signed off. While items remain in signoff/pending, which .ci/run prints whole, the
run ends in SIGNOFF OPEN.

Longer runs are make targets outside CI, whose results are recorded in doc/:

| Target | Run | Record |
|---|---|---|
| make loop CORNER=tt RATIO=24 STEP_PS=100 | the loop bench through signoff at one corner, ratio and reference step | doc/loop.md |
| make loop-long CORNER=tt | the loop bench's code run to 1 µs outside signoff | doc/loop.md |
| make loop-mismatch CORNER=tt | the loop bench with every device's offset under the fixed seed 7, outside signoff | doc/loop.md |
| make divider-tracking | the divider sweep's free-running tracking and bias currents, nominal and sixteen seeds, both ends, at the three corners | doc/divider_lock.md |
| make divider-seeds | the same, then both divider benches' lock runs for the nominal circuit and sixteen seeds | doc/divider_lock.md |
| make tracking-seeds CORNER=tt | free-running ILFD tracking over sixteen seeds | doc/rings.md |
| make lock-range CORNER=tt | ILFD locking range at bands 0, 15 and 31 | doc/rings.md |
| make bias-seeds CORNER=tt | ring currents, the pump reference and the pump's up and down currents at every code over sixteen seeds | doc/pump.md, doc/bias.md |
| make crossings | each block's shortest deck at the crossings of the ranges | doc/crossings.md |
| make power-blocks | the power of every block at 6.0 GHz and clk_out into 20 fF, tt, ss and ff | doc/datasheet.md |
| make plots RUNS=path/build/signoff | tuning curves at tt, ss and ff and the lock transient at tt from a sign-off run's folders | doc/plots/, doc/datasheet.md |
| make equivalence | the ILFD tracking and the ring and pump currents with every group lumped under the multiplier rule against every group expanded, sixteen seeds at tt and ff | doc/equivalence.md |
| make wireload JOBS=2 | every bench that simulates a corner at tt, ss and ff with cwire at 0.15 and at 0.30 fF, each row's margin at both loads | doc/wireload.md |
| make logic | the logic bench alone, the bring-up run included | doc/logic.md |
| make bringup | the C bring-up code's Verilator run alone | doc/bringup.md |
| make logic | the logic bench alone | doc/logic.md |
| make flow | the logic through the kit's OpenROAD flow, routed and timed at the slow and fast corners, and a picture of the routed block | doc/flow.md |
| make model PARAMS=tests/cases/model_params_ss.txt | the model's cold start and loop figures from one parameter file | doc/model.md |

## Repository

| Folder | Content |
|---|---|
| circuits/ | one subcircuit a file, with core.sp, vco.sp, ilfd.sp and divider.sp as the levels above the leaves |
| benches/ | plain ngspice decks, filled in and run by the corner script |
| scripts/ | the corner script and its bench modules, the measurement code, the logic bench and the plot generator |
| rtl/ | the calibration logic hebilock_ctrl and the register source |
| sw/ | the C bring-up code, its generated register header and its Verilator harness |
| flow/ | the OpenROAD flow script of the logic, its configuration and constraints |
| model/ | the real-number model of the analog blocks, its testbenches and the Python loop model |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, the logic bench (tests/logic/), test inputs (cases) and planted faults |
| doc/ | design notes, the design review, failure notes, CPU time and plots |
