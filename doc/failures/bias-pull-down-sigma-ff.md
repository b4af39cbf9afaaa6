# Ring pull-down bias sigma above 2.5% at ff

`python3 scripts/bias_seeds.py ff` (benches/bias_mismatch.sp, seeds 1 to 16, schematic) gives the ring pull-down main part current a sigma of 2.83% at ff, inside the architecture's 3% but above the 2.5% that leaves margin. tt and ss give 2.37% and 2.01%.

## Cause

By calculation, the vbn diode of 32 units at gm/Id of 10.8 per volt at ff moves the rings' current by 12 mV/√32 times 10.8, 2.3%, on its own. A linear estimate from a 1 mV step of each group's offset in turn, run outside the benches, put the whole sigma at 2.29% at ff with 2.24% of it from the diode. The amplifier adds little.

## Fix tried, not kept

A vbn diode of 48 units with the same current density, with rsense_high at 526.7 Ohm and a 192-fin forced device, gave 2.26% at ff in the same sweep and left the nominal ring current at 1461.8 uA. It raised the bias block's current at ff from 882 to 1050 uA, so it is not in this revision.
