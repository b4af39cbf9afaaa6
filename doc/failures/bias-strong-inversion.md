# Bias amplifier groups not in strong inversion

The aim was every matched pair and load of the bias block at gm/Id of about 15 per volt or less at every corner. benches/bias_op.sp (`python3 scripts/run_deck.py benches/bias_op.sp X`, schematic, mismatch = 0) gives the drain rows of the pairs at 27 to 32 per volt at tt and 34 to 39 at ff, and those of the loads at 21 to 30 at tt and 26 to 36 at ff. Only the vbn load's source row is below 15 at every corner (doc/bias.md). A small-signal calculation outside the benches, treating each stack as series devices under one gate, puts the pairs as whole stacks at 20 to 26 per volt at tt.

## Cause

The drain row of a saturated stack carries the whole current at the density of one row, so its gm/Id is that of a single row of its units at that current, whatever the rows below it. The rows below lower only the stack's gm/Id as a whole. By calculation, holding the pump pair's offset near 1 mV takes about 300 units a side (12 mV·√(2/n)), and gm/Id of 15 at ff takes about 4 uA a fin in the drain row (pmos_lvt, l = 40 nm, single-fin sweep at ff). The pump pair's drain row of 128 units would need about 510 uA a side against the 28 uA it has at ff. Fewer units a row with more rows raise the stack's overdrive, which the pair's headroom at ss does not allow (bias-stacked-amplifier-headroom.md). Every loop has the same trade, so strong inversion at every corner costs either the offset or several times the bias block's power.

## Fix, not built

Two ways remain. The amplifiers' bias current could follow the density that strong inversion needs, which grows 4.6 times from ss to ff, in place of a resistor's 1.8 times, or the groups could stay where they are and rest on the equivalence run, which compares the lumped rows with the expanded units directly. The equivalence figures of this block are in doc/failures/equivalence-bias-weak-inversion.md.
