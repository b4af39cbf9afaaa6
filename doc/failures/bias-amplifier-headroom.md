# Bias amplifier headroom at ss

The single-stage bias amplifier had to hold its output about 0.37 V while its PMOS pair's tail sat at 0.43 V, so the sense device was nearly in triode and the gain collapsed at ss (ibias 6.9 uA in place of 8.3 uA), and the ring current and band 0 fell short. A two-stage amplifier whose output stage runs at the current density of the mirror load replaced it, and ibias is now within 0.1% of 0.2·VDD/R at every corner.
