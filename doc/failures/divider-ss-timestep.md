# Divider bench stopping at ss

In the first sign-off run of divider_low on this revision (seed 102, ss, 0.30·VDD), ngspice stopped at 321.3 ns of the lock transient with "Timestep too small", naming the branch of the source that held the bias block's cal input low. The stop fell on a band change, where band bit 1 switched at 321.30 ns. The run had taken 2105 CPU-seconds, and no band was judged.

The source drove the gate of the 256-fin forcing footer with no series resistance, and en drove its gates the same way. The coupling current of those gates at each edge flowed in a branch of zero impedance, whose current Newton must bring within 1 pA, so at a band edge the step was cut until it could not be cut further. The closed-loop deck met the same stop on its static controls (doc/failures/loop-timestep.md).

The deck now drives en and cal through 1 kOhm, the output resistance of a logic driver, like the band bits and the control voltage. With that change and the new schedule, `signoff sim signoff/hebilock.toml divider_low` ran the ss corner to its end at 473.1 ns (seed 102, schematic, 59,821 time points) with 0 unlocked points. The change was not run on the old schedule, so the run does not show which of the two changes removed the stop at that edge.
