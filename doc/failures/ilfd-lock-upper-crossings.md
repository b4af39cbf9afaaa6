# Upper locking edge at fast and hot

The divider must hold at least ±11% of its input about the operating point at both control range ends, every band and corner. At ff, 110 °C and 0.735 V (crossing ff_hot), band 31 and 0.30·VDD, it holds an input only up to +3.4% above the operating point. The run is benches/ilfd_lock.sp with the ff_hot header, driven by the sweep of scripts/lock_range.py on the nominal circuit, and gave +3.4% with both a 2 ps and a 1 ps step (104 s and 180 s of CPU). The same sweep gives +3.9% at band 15 and 0.30·VDD and +6.2% at band 31 and 0.70·VDD at ff_hot, and +6.7% at band 31 and 0.30·VDD at 0.665 V (ff_hot_low). The locked corners give +14.1% at ff (−40 °C), +12.7% at tt and +9.7% at ss for band 31 and 0.30·VDD (make lock-range, doc/rings.md).

The free-running divider runs 2.49% below f_osc/2 at this point (doc/crossings.md), so the operating point already sits that far up the range, and the whole upper reach from the free-running point is about 6%, against about 10% at ss. Tail injection speeds an edge only by cutting the crowbar current of a stage, so the upper side is the short one, and at 110 °C with fast transistors it shortens further. Temperature drives it. The locked ff corner differs from ff_hot only in its temperature (−40 °C) and gives +14.1%, and ff at −40 °C with resistors 15% and capacitors 10% high (ff_passives_high) gives +12.1% at the same point (1 ps step, 183 s of CPU). The device cause has not been traced.

At ss, −40 °C and 0.665 V (ss_cold) the same sweep holds beyond +21.3% at band 31 and 0.30·VDD, and from beyond −19.9% to beyond +17.9% at band 0 and 0.70·VDD. The lower edges at ff_hot and ff_hot_low, band 0, and the other crossings' upper edges at 0.30·VDD were not run (doc/crossings.md lists every point that was).

This is open. The divider lock benches run at the locked corners only, so no sign-off row sees it. With the tracking sigma of about 1.5% under mismatch, a divider at ff_hot would lose lock at band 31 and 0.30·VDD about once in a hundred parts (3.4% is 2.3 sigmas), an estimate from the nominal edge and the tt sigma, not a run with mismatch.

With the divider's inverter scaled to its starving fins (doc/failures/ilfd-inverter-share.md) the same sweeps give +6.4% at band 31 and +7.2% at band 15 at 0.30·VDD, and +7.6% at band 31 at 0.70·VDD, at ff_hot, and +7.9% at ff_hot_low. The free-running tracking at ff_hot is −1.73% at band 31 and 0.30·VDD on that circuit. The edge is still short of 11% and its device cause is still not traced.

With the divider's banks then made 2% smaller (doc/failures/ilfd-bank-offset.md) the edge at band 31 and 0.30·VDD is +7.6% at ff_hot and +9.1% at ff_hot_low, and the free-running tracking at that ff_hot point is −0.60%. It is still short of 11%.

On the circuits of commit 5a6bb8e, with the pump of degenerated groups and the bias block with stacked amplifiers, the same sweeps with the crossing headers of scripts/crossings.py (schematic, mismatch = 0, 2 ps step) give +7.6% at band 31 and 0.30·VDD, +8.1% at band 15 and 0.30·VDD and +8.8% at band 31 and 0.70·VDD at ff_hot, and +9.5% at band 31 and 0.30·VDD at ff_hot_low, each in about 40 s of CPU. At band 31 and 0.30·VDD the lower edge lies beyond −21.6% at ff_hot and beyond −21.8% at ff_hot_low, and the other crossings hold +11.9% (ss_passives_low), +15.3% (ff_passives_high, 1 ps step) and beyond +21.1% (ss_cold) upper. The upper edge is still short of 11% at both fast and hot crossings.
