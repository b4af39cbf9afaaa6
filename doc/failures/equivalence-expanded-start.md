# Expanded tracking decks that do not start

In the equivalence run, five expanded copies of the ILFD tracking deck stopped at their first time
point with 'Timestep too small; initial timepoint' (tt seed 5 at both ends, tt seed 13 at both ends,
ff seed 4 at 0.30·VDD), while the lumped copies of the same seeds ran. This is the failure of
doc/failures/divider-seed-ff-initial-point.md, met with 823 instances.

On tt seed 5 a 0.1 ps first step, gear, KLU and itl4 = 100 stopped the same way, and noopiter and a
1e-18 F shunt capacitor on every node both ran. The script therefore runs both copies of such a pair
again with noopiter and records the first run's values beside the retry's. noopiter left the lumped
copy's figure unchanged, and it recovered tt seed 5 and ff seed 4. tt seed 13 still stops at both ends
with noopiter, with noopiter and gear, and with the shunt capacitor, so its tracking pair stays
unjudged and the two tracking figures at tt count as failed. The 15 seeds that ran agree within 0.10
of a sigma. The cause in the expanded deck's initial operating point has not been traced.
