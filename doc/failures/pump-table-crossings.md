# Pump table at the crossings

Bring-up writes each code's current over code 0 from the tt characterisation into the trim table, so a code whose ratio moves over the crossings sets the wrong loop bandwidth. At ss, 110 °C and 0.665 V with resistors 15% low and capacitors 10% low (crossing ss_passives_low) the pump with single-instance trim mirrors falls behind the tt table as its current grows. In the crossing sweep of commit 7952483595 (`make crossings JOBS=1`, schematic, mismatch = 0) code 15 gives 233.1 µA, 6.20% below its entry, and codes 7, 13 and 14 fall 3.4%, 3.3% and 4.4% below, against the ±3% pump budget. The landed pump of commit 5bf5b5ff4e, which is the same circuit, gave 6.24%.

The crossing's low resistors raise the pump reference current to 11.2 µA, 35% above the 8.27 µA of the locked ss corner, at the same 0.665 V supply and with the same slow transistors. The shortfall growing with the code's current points to the trim mirrors' output devices leaving saturation, but the headroom was not measured. At every other crossing the worst code stays within 1.9% of the table, and the span and the steps meet the rows pump_span, pump_step_low and pump_step_high at every crossing.

A pump trimmed by one ratio of degenerated units (commit ce27f824db, not in this revision) fell behind the table by about 0.5% a code at ff_hot_low, ff_hot and ss_passives_low, to −8.24%, −7.3% and −6.88% at code 15, so its step ratio itself moved over the crossings. The pump is being redesigned for its mismatch budget, and the miss is open until the redesign is run at the crossings.
