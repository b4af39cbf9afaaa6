# ILFD tracking at the crossings

The ILFD's free-running tracking 2·f_ILFD/f_osc − 1 must stay within ±3% (row ilfd_tracking). In the crossing sweep of commit 7952483595 (`make crossings JOBS=1`, benches/ilfd_tracking.sp, schematic, mismatch = 0) it misses at ss, −40 °C and 0.665 V (ss_cold) at four of six points and at ss, 110 °C and 0.665 V with low passives (ss_passives_low) at band 0.

| Point | ss_cold | ff_hot_low | ff_hot | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| band 0, 0.30·VDD | +4.29% | −0.11% | −1.55% | +3.15% | −0.30% |
| band 0, 0.70·VDD | +5.40% | +1.56% | +0.17% | +4.38% | +1.27% |
| band 15, 0.30·VDD | +2.57% | −0.98% | −2.33% | +1.90% | −0.92% |
| band 15, 0.70·VDD | +3.26% | +0.38% | −0.88% | +2.87% | +0.18% |
| band 31, 0.30·VDD | +2.65% | −1.19% | −2.49% | +1.94% | −0.82% |
| band 31, 0.70·VDD | +3.33% | +0.17% | −1.07% | +2.91% | +0.24% |

The divider runs fast with slow transistors, low supply and cold, and slow with fast transistors and heat. At band 31 and 0.30·VDD alone the tracking moves from +2.65% (ss_cold) to −2.49% (ff_hot), and over all points it spans 7.9%, more than the 6% window. A designed offset set by the fin ratio therefore cannot hold every crossing.

The divider still locks where it misses. benches/ilfd_lock.sp, run with the ss_cold header by the sweep of scripts/lock_range.py (nominal circuit, 2 ps step), holds the divider from beyond −19.9% to beyond +17.9% of the input about its operating point at band 0 and 0.70·VDD, and to beyond +21.3% at band 31 and 0.30·VDD, so the miss eats into the margin that the tracking budget keeps for mismatch rather than stopping the divider.

## Cause

Single changes to the ss_cold deck at band 0 and 0.70·VDD, and to the ff_hot deck at band 31 and 0.30·VDD, were run on copies of the rendered decks (schematic, mismatch = 0, nothing of them committed):

| Change | ss_cold, band 0, 0.70·VDD | ff_hot, band 31, 0.30·VDD |
|---|---|---|
| none | +5.40% (f_osc 8.38 GHz) | −2.49% |
| supply 0.735 V in place of 0.665 V | +3.34% | not run |
| inverter fins doubled in both rings (720 and 576) | +1.86% (f_osc 5.26 GHz) | not run |
| divider rail fill doubled (4.0 fF and 3.2 fF) | +8.00% | −2.20% |
| divider rail fill removed | +3.07% | −2.77% |

Part of each edge is not set by the starving current: the charge that the virtual rail shares with the output at the start of the edge, and the inverter's own drive while its input is still moving. The divider keeps the full inverter and, through the fill capacitors, the oscillator's rail capacitance, so that part does not halve with the starving fins and the divider runs faster than f_osc/2. It grows as the headroom shrinks. At ss_cold, band 0 and 0.70·VDD the divider's pull-up rail falls to 0.350 V and its pull-down rail rises to 0.278 V during an edge, against 0.381 V and 0.248 V in the oscillator, on a 0.665 V supply. Raising the supply to 0.735 V, or giving the inverter twice the fins, takes out 2.1% and 3.5% of the error, and the rail fill alone accounts for 2.3% at ss_cold but only 0.3% at ff_hot, with the same sign. The negative side at ff_hot has not been traced to a device.

## Status

Open. No small change inside the divider closes it. Removing the fill brings ss_cold at band 0 and 0.70·VDD to +3.07%, still outside the window, and takes ff_hot at band 31 to −2.77%. The band 15 and band 31 points at ss_cold (+3.26% and +3.33% at 0.70·VDD) would still miss if the fill moves them as little as it moves band 31 at ff_hot, which was not run at ss_cold. Doubling the inverter pulls band 0 at ss_cold to 5.26 GHz at 0.70·VDD, below the 6.3 GHz range budget, and changes the oscillator that every other bench uses. A repair needs more headroom for the starving devices at 0.665 V (main parts at a lower overdrive, or a smaller rail swing) in both rings, rerun at the three corners and the five crossings with the lock range and the divider lock benches.

The landed circuits of commit 5bf5b5ff4e missed at ff_hot instead (−3.06% and −3.32% at bands 15 and 31, 0.30·VDD), and commit ce27f824db with the earlier bias block missed at ss_cold (up to +5.2%) and at every point of ss_passives_low (up to +6.34%).

The cause was later found in the inverter, which the divider kept at full size while its starving fins were halved. With the inverter scaled as well and its other half kept on the nodes as load, every crossing point is within ±3%, from −2.23% to +1.61% (doc/failures/ilfd-inverter-share.md).
