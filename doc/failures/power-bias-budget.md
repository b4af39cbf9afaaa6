# Bias block over its power budget

The power bench gives the bias block 0.496 mW at 6.0 GHz at tt, against the 0.15 mW that the
architecture's power table at 6 GHz, typical, allows it
(`python3 scripts/power_blocks.py tt`, the command behind `make power-blocks`, schematic,
mismatch = 0). The core as a whole draws 2.17 mW there, within the table's 4.15 mW and far within
the specification's 20 mW, so no row is missed.

## Cause

The budget was set before the rings became current-defined. The vbn and vbp loops now force
266 µA and 220 µA through their sense resistors straight into the diodes that bias the rings'
main parts, and the three amplifiers of the vbp, vbn and pump loops take about 70 µA each. With the
10 µA pump reference that is about 0.71 mA from the supply, which benches/bias_op.sp also gives
(708 µA at tt, doc/bias.md).

## Fix, not built

The diodes' current could be scaled down with their fins, at the cost of the diodes' density and
so of the ring bias sigma, which is close to its 3% budget at ff (2.83%). No attempt has been made
on this revision. The block's share is held in the datasheet and listed in signoff/pending as
power_budget_bias.
