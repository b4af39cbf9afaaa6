# Upper locking edge at ss

On the nominal circuit at ss the divider holds an input only up to +9.7% above the operating point at band 31 and 0.30·VDD, and +10.5% at band 15 and 0.30·VDD, against 11% (scripts/lock_range.py). Tail injection speeds an edge only by cutting the crowbar current of the stage, so the range reaches far further below the operating point (beyond -19%) than above it. Raising the divider's free-running point by about 2%, for example with smaller node dummies, would centre it within the tracking window, but it was not run. This is still open.

With the divider's inverter scaled to its starving fins (doc/failures/ilfd-inverter-share.md) the edge at 0.30·VDD is +10.1% at band 31 and +11.2% at band 15, and at 0.70·VDD it falls from +13.1% to +11.8% at band 31. The free-running point of that circuit sits 1.7% to 2.2% below f_osc/2 at bands 15 and 31 at ss, so it still lies on the short side. Band 31 at 0.30·VDD remains open.

With the divider's banks then made 2% smaller (doc/failures/ilfd-bank-offset.md) the free-running point at ss, band 31 and 0.30·VDD is −0.35% and the edge there is +11.6%, and +12.5% at band 15. This point meets 11% on that circuit.
