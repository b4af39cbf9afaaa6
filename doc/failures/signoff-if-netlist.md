# Repeated instances doubled in sign-off runs

After the ring's starving parts and the bias block's amplifier pairs became repeated instances, written under `.if (mismatch == 0)` as one device with the summed fins, the blocks bench under `signoff sim` ran about five times slower than the same decks run with scripts/run_deck.py. The netlist that signoff writes from a cell's `schematic` (netlists/ring_stage.schematic.spice) lists the `.if`, `.else` and `.endif` lines first and every device after them, so the summed device and all its repeated instances were simulated together, with twice the starving fins. ring_stage and bias are now given to signoff by `netlist`, which it includes as it is. This is a fault of the sign-off command's netlister, not of the circuits.

The groups are now single instances under the multiplier rule and no circuit holds a `.if` on mismatch, so ring_stage and bias are given to signoff by `schematic` again.
