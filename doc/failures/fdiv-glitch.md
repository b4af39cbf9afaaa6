# Glitch on fdiv

The modulus flop's output stage dipped each time its output stayed high through a clock edge, which put 0.63 V pulses on fdiv and passed them to the previous cell through modin. A faster evaluating stage, a one-fin output stack with the data device next to the output and an output inverter with a strong pull-down leave the worst dip at 0.54 V and fdiv below 7 mV between pulses (divider bench, tt, 3 GHz).
