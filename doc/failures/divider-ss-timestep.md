# Divider bench stopping at ss

In the first sign-off run of divider_low on this revision (seed 102, ss, 0.30·VDD), ngspice stopped at 321 ns of the lock transient with "Timestep too small", naming the branch of the source that holds the bias block's cal input low. The source drives the gate of the 256-fin forcing footer with no series resistance, unlike the deck's other static controls, which pass 1 kOhm. The run had taken 2105 CPU-seconds, and no band was judged. The row divider_lock_low stands in signoff/pending until the deck drives cal through 1 kOhm like the other controls and the run completes at ss; that change has not been run yet.
