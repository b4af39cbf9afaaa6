# Bandwidth at ss with uneven fine steps

With the input diode trimmed by two removable segments alone, the fine steps of the grouped pump came out near 14.3%, 14.6% and 19.8% and the coarse steps near 19%, because three unequal ratios are all that two segments give. The blocks bench at ss (`signoff sim signoff/hebilock.toml blocks --corner ss --out build/signoff_ss`, schematic and model) gave bandwidth_low 5.96 MHz against 6 MHz, with half a trim step of 9.9% as the largest term of the stack.

## Cause

The stack takes half the larger table step next to the chosen code, and the trim chose code 7 or 8 at every ratio at ss, next to a step of 19.6 to 19.8%. The same bench had given 6.07 MHz at ss before the dump follower took away the bench's leak at code 0, which had raised the table's ratios at ss.

## Fix

A third diode segment of 32 units comes back on when both fine bits are set, which makes the three fine steps equal. benches/pump.sp then gives steps of 16.7 to 17.0% at tt, 16.4 to 17.5% at ss and 16.5 to 16.9% at ff.
