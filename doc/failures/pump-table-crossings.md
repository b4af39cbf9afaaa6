# Pump table at the crossings

At ss, 110 °C and 0.665 V with resistors 15% low and capacitors 10% low (crossing ss_passives_low) the pump of commit 5bf5b5ff4e fell behind the tt table, which bring-up writes as each code's current over code 0. Code 15 gave 233.5 µA, 6.24% below its entry, and codes 7, 13 and 14 fell 3.4%, 3.4% and 4.4% below, against the ±3% pump budget. The shortfall grew with the code's current.

The pump of commit ce27f824db, trimmed by one ratio of degenerated units, falls behind the tt table by about 0.5% a code at ff_hot_low, ff_hot and ss_passives_low, to −8.24%, −7.3% and −6.88% at code 15, so its step ratio itself moves over the crossings. In both versions the span and the steps still met the rows pump_span, pump_step_low and pump_step_high. The cause has not been traced, and the miss is still open.
