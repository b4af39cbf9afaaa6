# Tail between inverter and starving devices

A tail placed between the inverter and the starving devices tracked at -12% at band 0, because its drain capacitance shares charge with the output node at the start of every falling edge. The tail sits below the starving devices.
