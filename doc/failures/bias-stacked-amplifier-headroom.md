# Stacked bias amplifiers out of headroom

The first stacked amplifiers had input pairs of 8 rows of 48 pmos_slvt units a side and loads of 8 rows of 32 nmos_slvt units, with the vbp loop moved to 0.30·VDD. At tt the loops did not regulate. The pump loop's sense node sat at 0.2755 V against 0.245 V and the vbp loop's at 0.2357 V against 0.21 V, because the pair stacks ran in triode under loads that took 0.47 V. This came from an operating point of the bias block with the idle pump and one ring stage's main parts, run at tt outside the benches (schematic, mismatch = 0).

Stacks sized for gm/Id of 15 per volt at ff then lost regulation at ss. With the pump pair at 7 rows of 64 pmos_lvt units and loads of 4 rows of 24, ibias read 8.725 uA at ss against 8.268 uA, and the ring pull-up current read 3.4% high. With a pmos_slvt pump pair and 3-row loads the errors were 3.5% and 3.2%. These came from the same kind of operating point at ss.

## Cause

The amplifiers' bias current is set by a resistor and grows by about 1.8 times from ss to ff, while the current density at which a pmos_lvt unit of l = 40 nm reaches gm/Id of 15 grows from 0.86 to 3.98 uA a fin (single-fin DC sweeps at each corner, outside the benches). A pair sized for ff therefore runs at a large overdrive at ss. A PMOS pair stays in saturation only while its drains sit below its input plus its threshold, about 0.38 V for the pump pair at ss, and the loads with their resistors took more than that. Raising the vbp loop to 0.30·VDD to give its pair room left its forced device 8 mV of drain voltage at ss, with the vbp diode at 0.215 V.

## Fix

The pairs have 3 rows and the loads 2, the vbp loop is back at 0.20·VDD with an rvt pair, the pump pair is lvt, the vbn pair is lvt, the load resistors are 2 to 4 kOhm, and the vbp and pump forced devices are lvt. The loops then regulate within 0.2% of the previous block's currents at every corner (doc/bias.md). The price is that the pairs and loads stay out of strong inversion (bias-strong-inversion.md).
