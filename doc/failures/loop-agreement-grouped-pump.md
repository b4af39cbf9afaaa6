# Model agreement on the pump of degenerated groups

The loop bench on the pump of degenerated groups (`signoff sim signoff/hebilock.toml loop --corner X`, schematic and model) met every row, but model_agreement read 17.04%, 15.27% and 15.06% at tt, ss and ff against the row's 20% and the architecture's 10%. With the earlier pump and the same lock-point model it had read 4.50%, 3.96% and 2.88%.

The difference is largest six reference cycles after the 100 ps step at every corner. At tt the model stands at −25.9 ps and the transistors at −42.9 ps, and after three cycles the model has taken back 43 ps of the step and the transistors 31 ps. The two settle within a few picoseconds of each other afterwards.

## What was ruled out

| Check | Run | Result |
|---|---|---|
| charge of a 100 ps lead over ten periods, code 5, out at 0.374 V, tt | a copy of benches/pfd.sp run through the bench's deck functions | −4.21 fC each period against −4.38 fC for 43.8 µA, with no drift from period to period |
| the same with 8 pF on dump | same | −4.14 to −4.18 fC |
| capacitance of the pump's output, idle, 1 MHz to 1 GHz, tt | an AC deck of the bias block and the pump | 1.3 to 13.5 fC per volt, against 350 fF of C2 |
| ring bias during the step | vbn and vbp of the loop run and of the earlier pump's sign-off run | both wander by about 0.5 mV in the same way |
| loop with 8 pF on dump | signoff sim loop at tt and ss | agreement 16.59% and 16.69% |

## Fix

The cause was found in a third attempt. On the filter the pump gives about a quarter less charge than its held currents, and the model now takes its currents from a deck with the pump on the filter (doc/failures/loop-agreement-filter-charge.md). The checks above had held the output or measured the idle pump, so they could not show it.

The second attempt followed from this. The pump's common gate moves by about 34 mV peak to peak at the steering edges (the same charge deck), and with 2 pF on it the movement fell to 0.37 mV. That capacitor was then run in the loop (doc/failures/loop-agreement-ibias-hold.md), after an earlier capacitor on ibias had stopped the bias start-up deck (doc/failures/pump-ibias-decoupling.md).
