# Pump table at slow transistors with low resistors

At ss, 110 °C and 0.665 V with resistors 15% low and capacitors 10% low (crossing ss_passives_low) the pump currents of commit 5bf5b5ff4e fell behind the tt table, which bring-up writes as each code's current over code 0. Code 15 gave 233.5 µA, 6.24% below its entry, and codes 7, 13 and 14 fell 3.4%, 3.4% and 4.4% below, against the ±3% pump budget. The low resistors raise the reference current to 11.2 µA (8.3 µA at ss_cold), and the shortfall grows with the code's current, which points to the up source or a trim mirror running out of headroom at the highest currents at low supply. That was not confirmed by a run. The span (9.65) and the steps (13.7% to 19.6%) still met the rows pump_span, pump_step_low and pump_step_high. The miss is still open.
