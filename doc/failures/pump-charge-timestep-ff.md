# Filter charge deck stopped at ff

In the sign-off run of `bash .ci/run` on a clean clone of commit 16bc3de the blocks and loop benches at
ff stopped in benches/pump_charge.sp with "Timestep too small; time = 1.3063e-08 ... trouble with node
ref", at the reference edge of the fourth period. The deck had run at every corner at a largest step of
4 ps on the detector before its steering switches were driven in order
(doc/failures/pfd-steering-order.md), and the two changes landed together without a run of the deck at
ff.

## Cause

The reference node carries 1 kΩ, the wire load and the detector's input gates, a time constant well
under a picosecond, and at ff the larger reset path of the new detector kicks it at the same edge.
With steps of up to 4 ps the trapezoidal integrator cut the step down to 5e-24 s there and gave up.
Gear integration and trtol = 1 at 4 ps stopped at the same point.

## Fix

The deck's largest step is 3 ps. The ff deck of that run then finished in 16 CPU-s, and copies at tt, ss
and ff at codes 5, 7 and 11 all finished (ngspice on the run folder's decks, schematic). The charge
figures at tt and ss come from the next sign-off run, which runs every corner at 3 ps.
