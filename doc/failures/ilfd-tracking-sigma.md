# Tracking sigma at the low end of the control range

With 20 and 24 instances in the main parts, four and two in the inverter and three in the control part, sixteen seeds at tt, band 15, give a free-running tracking sigma of 1.53% at 0.30·VDD and 1.27% at 0.70·VDD (scripts/tracking_seeds.py), so the low end misses 1.4%. The single-group shifts of doc/failures/ilfd-twelve-instances.md predict about 1.0% for this circuit. The tracking of the sixteen seeds correlates with their oscillator frequency (coefficient 0.44 at 0.30·VDD, 1.9% per GHz), whose 9% spread comes from the bias block's mismatch. Taking that out leaves 1.43%. Seeds 1 to 9 at 0.30·VDD, rerun with the bias block's offsets set to zero and the rings' offsets unchanged, give 1.12% where the full run gives 1.46% for the same seeds. The bias block's mismatch therefore adds to the tracking, not only to the frequency, and the ring current sigma of at most 3% that the architecture sets for the bias block will bring part of it back. This is still open.
