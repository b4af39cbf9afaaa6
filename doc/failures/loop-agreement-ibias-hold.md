# A hold capacitor on the pump's common gate moved the loop away from its model

The pump's common gate, ibias, moves by about 34 mV at the steering edges in a detector and pump charge deck (doc/failures/loop-agreement-grouped-pump.md), and 2 pF on it cut that to 0.37 mV there. As the second attempt at the model agreement budget, 2 pF from ibias to vdd, scaled by cscale, were put beside the pump's input diode.

## Runs

`make deck DECK=benches/bias_settling.sp CORNER=tt` (schematic) still settled, to 0.0015% on vbp, so the capacitor no longer stops the bias start-up run that an earlier capacitor on ibias stopped (doc/failures/pump-ibias-decoupling.md).

`signoff sim signoff/hebilock.toml loop --corner tt` (schematic and model, 928 CPU-seconds) then gave the figures below, against the sign-off run of .ci/run on a clean clone of commit 66e5886 without the capacitor.

| Row at tt | Without | With 2 pF on ibias |
|---|---|---|
| model_agreement (%) | 17.04 | 26.16 |
| static_phase_error (ps) | 5.31 | 13.2 |
| lock (ppm) | 18.1 | 15.9 |
| ref_spur (dBc) | −56.7 | −57.4 |

## Cause

Not traced. Holding the common gate moved the settled phase by about 8 ps, so the gate's movement at the edges is part of the charge balance that the loop settles at, and the model, whose pump takes its up and down currents at DC, does not carry it.

## Fix

None kept. The capacitor is not in circuits/pump.sp, and the row model_agreement_budget stays in signoff/pending with this as its second attempt after the 8 pF dump capacitor.

A third attempt found the cause in the charge that the pump gives the filter and met the budget (doc/failures/loop-agreement-filter-charge.md).
