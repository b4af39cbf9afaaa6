# Slow ring bias filter

The 10 kOhm and 1 pF ring bias filter left vbn 1.1% short 100 ns after en at ss, so the first band count would have seen a slow oscillator. The filter resistor is 4 kOhm, and the blocks bench measures the settling at every corner as the row bias_settling (0.023% at ss in the sign-off run).
