# Tracking sigma at the low end of the control range

With 20 and 24 instances in the main parts, four and two in the inverter and three in the control part, sixteen seeds at tt, band 15, give a free-running tracking sigma of 1.53% at 0.30·VDD and 1.27% at 0.70·VDD (scripts/tracking_seeds.py), so the low end misses 1.4%. The single-group shifts of doc/failures/ilfd-twelve-instances.md predict about 1.0% for this circuit. The tracking of the sixteen seeds correlates with their oscillator frequency (coefficient 0.44 at 0.30·VDD, 1.9% per GHz), whose 9% spread comes from the bias block's mismatch. Taking that out leaves 1.43%. The remainder is not traced yet. This is still open.
