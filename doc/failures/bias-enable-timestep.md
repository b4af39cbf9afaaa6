# Time step too small at the bias enable edge

The bias bench stopped with 'timestep too small' at ibias when en rose. A 50 fF capacitor on the reference and a different maximum step did not cure it. Forcing devices of lvt in place of slvt did, because the slvt devices switched hard enough to make the step at ibias discontinuous.
