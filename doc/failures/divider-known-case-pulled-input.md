# Known case outside its range by less than intended

The known-case procedure took the oscillator offset for a divider 1% outside its edge by interpolating between every offset it had tried, each with the input read in its own run. An unlocked divider pulls the oscillator, so beyond the edge the input read about +10.7% at every offset and no longer rose with it. At 80 steps a cycle, with the bisection's upper bound at 250 mV, the outside run therefore landed at +10.74% against an edge of +10.65%, 0.09% outside and not 1%. It still drifted by 3.96 cycles.

The procedure now takes both offsets from the line through the two highest held points, and the upper bound of the bisection is 350 mV, where the input reads +13.2% at 20 steps a cycle. The input of the outside run is still read from the pulled oscillator, so the case file gives it as measured (+11.18% against an edge of +10.51% at 20 steps a cycle).
