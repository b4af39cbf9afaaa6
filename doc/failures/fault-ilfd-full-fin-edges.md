# Full-fin ILFD fault not caught once the blocks bench measures the locking edges

In the sign-off run of `bash .ci/run` on a clean clone of commit 5a6bb8e, the fault ilfd_full_fin (tests/faults/ilfd_full_fin.patch, the ILFD's starving devices at the oscillator's full fins) was not caught. The blocks bench on the patched copy stopped at every corner before the model ran, with "ilfd needs LOCK_LOW < 0 < LOCK_HIGH", so lock_time went unmeasured instead of failing, and signoff counts that as a miss. The other two faults were caught. The sign-off ended in SIGNOFF FAIL for this reason alone, with spec OPEN at 23 of 28 rows and every row met before still met.

## Cause

At tt the patched ILFD free-runs 68.2% above f_osc/2 at band 15 and v_mid (tracking_b15_v50_pct), yet the edge runs, one ramp each way from the operating point, read a range of −18.1% to +19.8% about the input, because their lock test looks only for a steady phase and not for division by two. The bench then moves those edges onto the divider's free-running point, where they span about −51% to −29% and do not hold zero, and the parameter file's check stops the bench. Before the edges were measured, the model took the design's ±11% about the measured offset, found the divider unlockable and ran every cold start to its 10 µs limit.

## Fix

Not built in this revision. The edge runs should first hold that the divider's output runs at half its input during the hold, and a divider that does not divide by two there should reach the model as one that cannot lock, so that the cold start ends at its limit and lock_time fails as before.
