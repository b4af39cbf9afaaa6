# Slow tail gate bias

A 100 kOhm divider into the large tail gate capacitance held the tails off for about 15 ns after start-up. The divider is 20 kOhm, and transient runs give the mean node its level by .ic.
