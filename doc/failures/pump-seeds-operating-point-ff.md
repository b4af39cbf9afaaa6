# Pump seed deck without an operating point at ff

In the sign-off run of `bash .ci/run` on a clean clone of commit ca8a64d, the blocks bench at ff stopped in benches/pump_seeds.sp at seed 16 with "Transient op failed, timestep too small", so every row of the blocks bench at ff went unmeasured, and the faults that rerun the blocks bench missed with it. The deck had started its first point in gmin stepping with `.options noopiter`.

## Cause

Gmin stepping alone found no operating point for that seed's offsets, and ngspice's last fallback, the transient operating point, stopped too. The same deck without noopiter, whose first attempt is Newton's method, converged.

## Fix

The deck leaves out noopiter. Seeds 1 to 16 at tt, ss and ff then all ran (48 runs through the deck's own text with a scratch script, 447 CPU-seconds in all, about 9 s a seed against 15 to 25 s before), and the currents of seeds 1 and 9 at tt equal those of the sign-off run within 1.1e-6 of each current. A gminsteps of 200 with noopiter also ran seed 16 at ff, in 27 s.
