# Frozen currents cut by an ngspice note

The noise budget at ss, `signoff sim signoff/hebilock.toml blocks --corner ss` (schematic), failed with "cannot read line 'frozen 28 vbp 0.00010062 0.000602799 -0.Note: Starting dynamic gmin stepping'", so the bench printed no jitter_ps and the row jitter read as not measured. The other rows of that run kept their figures.

## Cause

The vco_noise deck wrote each point's tap currents to its log with echo, and ngspice writes its notes on gmin stepping to stderr, which the bench takes into the same log. The note of the next operating point landed inside the line before it had ended. The same deck had run at tt, ss and ff before without a cut line.

## Fix

The echo lines go to a file of their own, frozen_currents.txt in the run folder, which the deck appends to and the bench reads, and a missing file fails the noise budget. The pump_seeds deck and others that echo tagged lines into their logs carry the same hazard and have not been changed.
