# Bias settling with low resistors

The bias block of commit ce27f824db, with repeated amplifier input pairs, leaves vbn or vbp 0.125% from its final value 100 ns after en at ss, 110 °C and 0.665 V with resistors 15% and capacitors 10% low (crossing ss_passives_low, benches/bias_settling.sp), against the 0.1% of the row bias_settling. At ff_hot the same deck settles to 0.0000034%, and the landed bias block of commit 5bf5b5ff4e settled to 0.000057% at ss_passives_low. The cause has not been traced, and the miss is still open.
