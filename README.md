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
`python3 bench/corner.py blocks` and the loop bench `python3 bench/corner.py loop`; each runs at tt
(0.7 V, 25 °C), ss (0.665 V, 110 °C, R +15%, C +10%) and ff (0.735 V, -40 °C, R -15%, C -10%).
Rows that depend on the model, the logic or the flow are not measured yet and stand in signoff/pending.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
BLOCK_ROWS
LOOP_ROWS

The ILFD's free-running tracking, 2·f_ILFD/f_osc − 1 at bands 0, 15 and 31 and 0.30, 0.50 and
0.70·VDD, is worst at TRACKING. Random jitter and phase noise have not been estimated yet.

## Use

Two commands do all the set-up. The main job measures the blocks at the typical corner and runs the
closed loop on transistors, then prints the table above:

    make run

The tests install what they need, run the unit tests of the measurement code and then the whole
sign-off:

    bash .ci/run

The project needs `signoff`, the sign-off command that the machine provides, together with ngspice
45 and the ASAP7 kit under PDK_ROOT. `signoff run signoff/hebilock.toml` runs every bench at the
corners tt, ss and ff and holds each figure to the specification's limits in
signoff/hebilock.limits.toml. Only a run that ends in SIGNOFF PASS is signed off. While items remain
in signoff/pending, which .ci/run prints whole, the run ends in SIGNOFF OPEN.

## Repository

| Folder | Content |
|---|---|
| circuits/ | one subcircuit a file; core.sp, vco.sp and ilfd.sp are the levels above the leaves |
| benches/ | plain ngspice decks, filled in and run by the corner script |
| bench/ | the corner script, its measurement code and the plot generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, test inputs (cases) and planted faults |
| doc/ | design notes, the design review, failure notes, CPU time and plots |
