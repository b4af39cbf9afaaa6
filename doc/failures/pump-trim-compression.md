# Trim compression in the pump

Switching the trim sources at their source terminals took the switch drop out of their gate voltage, and bit 3 gave a factor of 2.7 in place of 3.5. The switches now steer current at the drains.
