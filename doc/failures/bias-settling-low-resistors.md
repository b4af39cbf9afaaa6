# Bias settling with low resistors

The bias block of commit ce27f824db, with repeated amplifier input pairs, left vbn or vbp 0.125% from its final value 100 ns after en at ss, 110 °C and 0.665 V with resistors 15% and capacitors 10% low (crossing ss_passives_low, benches/bias_settling.sp), against the 0.1% of the row bias_settling. At ff_hot the same deck settled to 0.0000034%. The cause was not traced on that block.

The bias block of commit 7952483595 forces 0.30·VDD from a ladder tap at 0.70 of VDD in its vbn loop, where the earlier block forced 0.20·VDD from a tap at 0.80, and its ring diodes are lvt devices. In the crossing sweep of that revision (`make crossings JOBS=1`, schematic, mismatch = 0) it settles to 0.014% at ss_passives_low (vbp, the larger error) and to at most 0.014% at every crossing, so the miss is closed. Which of these changes removed it was not isolated.
