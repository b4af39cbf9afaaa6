# Hebilock

Hebilock is a core-clock PLL IP for ASAP7 at 0.7 V. It multiplies a 250 MHz reference to 4.0 to
6.0 GHz in 500 MHz steps. It is an integer-N charge-pump loop whose first divide-by-two is an
injection-locked ring divider (ILFD) built from the oscillator's own delay cell and band bank, with
starving devices of half the fins. The ILFD takes the oscillator's control voltage and band code, so
its free-running frequency follows f_osc/2 at every code and its narrow locking range never limits
tuning.

```
ref ──► pfd ──up/dn──► pump ──► loop_filter ──vctrl──┬──► vco ──┬──► outbuf ──► clk_out (20 fF)
         ▲              ▲ icp[3:0]  ▲ force_*        │    ▲     ├──► count_div2 ──► fcnt
         │              │ ibias     │ ladder taps    │ band[4:0]│ injection (tail device, one stage)
         │            bias ─vbn,vbp─┼────────────────┴──► ilfd ◄┘
         │                                                │ f_osc/2, 2.0 to 3.0 GHz
         └────────────── fdiv ◄── divider ÷8..12 ◄────────┘
                                   ▲ ratio[2:0]
```

The analog blocks are hand-written SPICE subcircuits in circuits/, one a file. The calibration
logic, the real-number model, the noise budget and the C bring-up code are not built yet
(doc/logic.md fixes the behaviour they will share). The design notes are in doc/.

## Results

Every figure below comes from the schematic (hand-written transistor netlists with {cwire} on every
local net, no extracted layout), simulated in ngspice 45 on the ASAP7 BSIM-CMG models by the sign-off
run `signoff run signoff/hebilock.toml` that `bash .ci/run` makes. The blocks bench is
`python3 scripts/corner.py blocks` and the loop bench `python3 scripts/corner.py loop`. Each runs at tt
(0.7 V, 25 °C), ss (0.665 V, 110 °C, R +15%, C +10%) and ff (0.735 V, -40 °C, R -15%, C -10%).
Rows that depend on the model, the logic or the flow are not measured yet and stand in signoff/pending.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low, lowest f_osc over all bands | at most 4.0 GHz | 2.67 | 2.09 | 3.28 | blocks |
| range_high, highest f_osc over all bands | at least 6.0 GHz | 8.15 | 7.16 | 8.84 | blocks |
| band_overlap, least overlap of adjacent bands | at least 10% | 72.6 | 59.8 | 82.4 | blocks |
| pump_span, code 15 over code 0 | 8.5 to 12 | 10.29 | 10.03 | 10.41 | blocks |
| pump_step_low, least step | at least 12% | 15.6 | 14.9 | 14.9 | blocks |
| pump_step_high, largest step | at most 22% | 17.7 | 17.9 | 17.8 | blocks |
| ilfd_tracking, worst 2·f_ILFD/f_osc − 1 (own row) | within ±3% | −1.09 | −1.43 | −1.34 | blocks |
| bias_settling, vbn and vbp 100 ns after en (own row) | at most 0.1% | 0.0006 | 0.023 | 0.000003 | blocks |
| lock_typical and lock, 24 clk_out periods against the reference period | at most 100 ppm | 7.5 | 12.6 | 18.2 | loop |
| ref_spur, sideband at 250 MHz | at most −35 dBc | −82.2 | −74.8 | −78.0 | loop |
| power at 6 GHz with the buffer and its 20 fF | at most 20 mW (tt) | 1.79 | 1.41 | 2.35 | loop |
| static_phase_error (stretch) | at most 15 ps | 3.0 | 5.0 | 5.1 | loop |

The ILFD's free-running tracking, 2·f_ILFD/f_osc − 1 at bands 0, 15 and 31 and 0.30, 0.50 and
0.70·VDD, is printed at every point by the blocks bench and is worst at −1.43% (ss, band 15, 0.50·VDD). Random jitter and phase noise have not been estimated yet.

The plots come from the same sign-off run, written by `make plots` (scripts/plots.py):
doc/plots/tuning_tt.png shows the 32 tuning curves at tt and doc/plots/lock_tt.png the control voltage
and the feedback phase through settling and the 100 ps reference step at tt.

## Use

Two commands do all the set-up. The main job installs the Python packages it imports, measures the
blocks at the typical corner, runs the closed loop on transistors and prints the figures:

    make run

The tests install the same packages, run the unit tests of the measurement code and then the whole
sign-off at every corner:

    make test

CI runs `bash .ci/run`, which installs the system packages, prints signoff/pending and calls
`make test`. A whole run takes about an hour on 8 cores (doc/cpu_time.md).

The project needs `signoff`, the sign-off command that the machine provides, together with ngspice
45 and the ASAP7 kit under PDK_ROOT. `signoff run signoff/hebilock.toml` runs every bench at the
corners tt, ss and ff and holds each figure to the specification's limits in
signoff/hebilock.limits.toml. Only a run that ends in SIGNOFF PASS is signed off. While items remain
in signoff/pending, which .ci/run prints whole, the run ends in SIGNOFF OPEN.

## Repository

| Folder | Content |
|---|---|
| circuits/ | one subcircuit a file, with core.sp, vco.sp, ilfd.sp and divider.sp as the levels above the leaves |
| benches/ | plain ngspice decks, filled in and run by the corner script |
| scripts/ | the corner script, its measurement code and the plot generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, test inputs (cases) and planted faults |
| doc/ | design notes, the design review, failure notes, CPU time and plots |
