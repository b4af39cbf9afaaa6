# Twelve instances a main part

With twelve instances in each main part, three in each control part and single inverter devices, sixteen seeds at tt, band 15, gave a free-running tracking sigma of 1.74% at 0.30·VDD and 1.40% at 0.70·VDD (scripts/tracking_seeds.py), against 1.4%. A run of the same circuit with a single control device had given 1.24% at 0.30·VDD, so sixteen seeds leave the figure uncertain by about a fifth. Shifting one group of one divider stage by 12 mV on the nominal circuit (tt, band 15, 0.30·VDD) moved the tracking as follows.

| Group of stage 0 | Instances | Tracking shift for 12 mV on the whole group |
|---|---|---|
| pull-up main | 12 | +1.02% |
| pull-down main | 12 | +1.31% |
| pull-down control | 3 | +0.09% |
| pull-up inverter | 1 | -0.21% |
| pull-down inverter | 1 | -0.12% |
| tail | 1 | +0.09% |
| node dummy | 1 | -0.10% |
| band switches of one bank | 5 | +0.00% |

Summed over both rings these give about 1.4%, a third of it from the single inverter, tail and dummy devices. The main parts now have 20 and 24 instances, the pull-up inverter four and the pull-down inverter and node dummies two each.
