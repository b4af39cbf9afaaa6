# Pump ratios drift at ss with the input diode out of saturation

Doubling the units of the input diode and the replica halved the current density of every PMOS group. With lvt sources, benches/pump.sp then gave code 15 over code 0 1.91% below its tt ratio at ss, against 0.84% before, and a largest step of 21.2% at ss against an aim of 20% (`make deck DECK=benches/pump.sp CORNER=ss`, schematic, mismatch = 0).

## Cause

The input diode's drain sits one gate drop below its source, and at about 10 nA a fin at 110 °C the lvt diode's gate drop is 0.095 V, under three thermal voltages, so the diode leaves saturation while the output segments, with about 0.25 V across them, do not. The error grows with the degeneration, which changes with the fine code, so the fine steps shrink at ss.

## Fix

The diode, the up segments and the replica source are pmos_rvt, whose larger gate drop at the same density keeps the diode in saturation. The same bench then gives at most 0.85% against the tt ratios at ss and a largest step of 19.6%, while ibias stays at or above 0.442·VDD at ff in the present pump.
