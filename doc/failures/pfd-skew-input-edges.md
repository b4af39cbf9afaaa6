# Detector skew bench with equal input edges

The first skew bench drove both detector inputs as benches/pfd.sp does, each from a source with 25 ps
edges through 1 kOhm. At tt, code 4 and the output held at 0.37289 V it put the zero of the net
charge at 1.40 ps of feedback lag, while the transistor loop at tt settles at 5.37 ps
(doc/loop.md, sign-off run of commit 3dabfa1). The figure is from the schematic block deck, run
through loop.detector_skew from a scratch script outside the repository with seven skews from
-10 to +20 ps and a 1 ps largest step.

The cause is the edge rate at the feedback input. In the tt loop run of that sign-off run, ref rises
from 20 to 80% of VDD in 15.0 ps and fdiv in 4.3 ps, because fdiv comes from the divider's output
inverter of 3 fins and ref from 1 kOhm. The detector's latches switch away from VDD/2, so the phase
error read at VDD/2 depends on the two slopes. On the same loop run, the mean fdiv minus ref over
the last 100 ns reads 8.96 ps at 0.3·VDD, 5.37 ps at 0.5·VDD and 1.74 ps at 0.7·VDD.

The bench now drives the feedback input through an inverter of the divider's output size, whose
input comes through 1 kOhm, which gives fdiv's 4.2 ps rise at the input. The same scratch run then
put the zero at 4.49 ps. A DC check of the loop filter at tt with its forcing switches off and cp
held at 0.373 V gave 0.44 nA of leakage, which moves the phase by 0.04 ps, so the filter is not a
cause.
