# Bias amplifier input pair

An lvt input pair at a 0.14 V input could not let the amplifier's output rise above the pair's source. The pair is rvt.
