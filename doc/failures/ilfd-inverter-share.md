# ILFD inverter share of each edge

The free-running tracking 2·f_ILFD/f_osc − 1 spread over 7.9% across the crossings, from +5.40% at ss_cold (band 0, 0.70·VDD) to −2.49% at ff_hot (band 31, 0.30·VDD), against the ±3% of the row ilfd_tracking (doc/failures/ilfd-tracking-crossings.md). This note records the cause that was found and the repair.

## Cause

The divider's stages halved the starving fins but kept the oscillator's full inverter (360 PMOS and 288 NMOS fins). While a stage's input is still moving, the inverter's own gate drive, and not the starving current, limits the edge. The oscillator draws twice the current through the same inverter, so a larger part of each of its edges is set by the inverter, and the divider runs faster than f_osc/2. That part grows as the inverter's overdrive falls, which is at slow transistors, −40 °C and 0.665 V.

The static currents do not explain it. A DC sweep of one oscillator stage and one divider stage side by side at ss_cold and 0.70·VDD, with the input at VDD and the output swept, gave a divider pull-down current of 0.505 of the oscillator's at mid swing and 0.535 at 0.07 V, worth about 1% of tracking. The rest comes from the edges, where the input crosses the inverter's threshold.

A second candidate was checked first and ruled out. The oscillator's stages already carry the same series tail device as the divider's (768 fins, gate at vdd/2 from a 20 kOhm divider, doc/failures/ilfd-tail-only.md), so the two rings do not differ by a series device.

Single changes were run on copies of the rendered crossing decks of benches/ilfd_tracking.sp (schematic, mismatch = 0, nothing of the copies committed):

| Change | ss_cold, band 0, 0.70·VDD | ss_cold, band 31, 0.70·VDD | ff_hot, band 31, 0.30·VDD | ff_hot, band 0, 0.30·VDD |
|---|---|---|---|---|
| none | +5.40% | +3.33% | −2.49% | −1.55% |
| divider inverter halved, nothing added | +52.8% | not run | not run | not run |
| divider inverter halved, other half as node load | +1.65% | −0.99% | −1.69% | −1.04% |
| as above, divider rail fill removed | −0.34% | −1.49% | −2.01% | −1.88% |
| as above, divider rail fill doubled | +3.84% | not run | not run | not run |

Halving the inverter alone takes half its gate and drain capacitance off every node, so the divider then runs at 0.76 of f_osc. With the missing half kept on the nodes as load, the spread at these four points falls from 7.9% to 3.3%. The rail fill still moves band 0 by about 2% per unit, with the same sign as before. Removing it lowers every point and leaves band 0 the highest, so the fill is kept as it was.

## Design

ring_stage scales its inverter fins with starve, as it already scaled the main, control and tail fins, so the divider stage is half the oscillator stage in every device that carries the stage current. The oscillator keeps starve = 1 and is unchanged. ilfd.sp carries the other half of each stage's inverter as load devices, gates on the stage input and drains on its output, with each source on a node of its own, so that they load the nodes as the oscillator's inverter does but carry no stage current.

| Device | Fins (vco / ilfd) | Instances, mismatch = 0 / 1 |
|---|---|---|
| inverter PMOS, a stage | 360 / 180 | 1 / 4 |
| inverter NMOS, a stage | 288 / 144 | 1 / 2 |
| load PMOS, a divider node | 180 | 1 / 1 |
| load NMOS, a divider node | 144 | 1 / 1 |

The divider gains six instances, to 42 with mismatch = 0 and 189 with mismatch = 1.

## Results

Every figure is from the schematic, mismatch = 0. The crossing figures come from `python3 scripts/crossings.py --blocks ilfd --jobs 1`, before the change (commit 9736b353ca, the same figures as doc/crossings.md) and after it.

| Point | ss_cold | ff_hot_low | ff_hot | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| band 0, 0.30·VDD | +4.29% → +1.56% | −0.11% → −1.01% | −1.55% → −1.13% | +3.15% → −0.94% | −0.30% → +0.52% |
| band 0, 0.70·VDD | +5.40% → +1.61% | +1.56% → −1.05% | +0.17% → −1.15% | +4.38% → −0.95% | +1.27% → +0.77% |
| band 15, 0.30·VDD | +2.57% → −0.83% | −0.98% → −1.71% | −2.33% → −1.69% | +1.90% → −2.06% | −0.92% → −0.65% |
| band 15, 0.70·VDD | +3.26% → −1.02% | +0.38% → −1.90% | −0.88% → −1.88% | +2.87% → −2.23% | +0.18% → −0.79% |
| band 31, 0.30·VDD | +2.65% → −0.85% | −1.19% → −1.79% | −2.49% → −1.73% | +1.94% → −1.85% | −0.82% → −0.72% |
| band 31, 0.70·VDD | +3.33% → −1.00% | +0.17% → −1.91% | −1.07% → −1.86% | +2.91% → −1.98% | +0.24% → −0.86% |

Every crossing point is now inside ±3%. The spread over all crossings falls from 7.9% to 3.84% (−2.23% to +1.61%), and what is left is mostly a step of 1% to 2.6% between band 0 and the slower bands, whose cause has not been traced.

The sign-off blocks bench (`signoff sim signoff/hebilock.toml blocks --corner X`) gives the row ilfd_tracking at its worst point of bands 0, 15 and 31 and three control levels:

| Corner | Before | After |
|---|---|---|
| tt | 2.45% | −1.39% |
| ss | 2.97% | −2.21% |
| ff | 1.88% | −0.94% |

The same runs met every other row of the bench at the three corners. The oscillator rows moved by at most 1.6%, because the oscillator table runs carry the injected divider on the taps: range_low 2.764, 2.112 and 3.588 GHz, range_high 8.340, 7.116 and 9.544 GHz, band_overlap 69.7%, 55.3% and 80.4%, and bandwidth_low 6.47, 6.03 and 6.51 MHz at tt, ss and ff. The divider's power at band 0 and 0.50·VDD falls from 0.55, 0.43 and 0.77 mW to 0.51, 0.39 and 0.72 mW.

The locking range was rerun with the sweep of scripts/lock_range.py, one sweep at a time, on the nominal circuit (2 ps step). The crossing points use the crossing's header from scripts/crossings.py. Figures are fractions of the input about the operating point.

| Corner | Band | Control voltage | Edge | Before | After | CPU (s) |
|---|---|---|---|---|---|---|
| ss | 0 | 0.30·VDD | upper | +16.5% | beyond +17.9% | 59 |
| ss | 0 | 0.70·VDD | upper | beyond +15.5% | beyond +15.0% | 75 |
| ss | 0 | 0.70·VDD | lower | beyond −16.7% | beyond −16.2% | 96 |
| ss | 15 | 0.30·VDD | upper | +10.5% | +11.2% | 75 |
| ss | 15 | 0.70·VDD | upper | +14.7% | +13.3% | 65 |
| ss | 31 | 0.30·VDD | upper | +9.7% | +10.1% | 86 |
| ss | 31 | 0.30·VDD | lower | beyond −19.3% | beyond −18.8% | 88 |
| ss | 31 | 0.70·VDD | upper | +13.1% | +11.8% | 55 |
| ff_hot | 15 | 0.30·VDD | upper | +3.9% | +7.2% | 84 |
| ff_hot | 31 | 0.30·VDD | upper | +3.4% | +6.4% | 101 |
| ff_hot | 31 | 0.70·VDD | upper | +6.2% | +7.6% | 83 |
| ff_hot_low | 31 | 0.30·VDD | upper | +6.7% | +7.9% | 70 |

The locked tt and ff corners were not rerun on this circuit alone.

## Status

The tracking is mended at every crossing and corner that was run. The free-running point now sits 1% to 2% below f_osc/2 at bands 15 and 31 at every corner, so the operating point lies that far up the locking range, on its short side. The upper edge gains at 0.30·VDD, where it was shortest, and loses 1.3% to 1.4% at 0.70·VDD at ss. It still misses 11% at ss, band 31 and 0.30·VDD (+10.1%), and at 110 °C with fast transistors (+6.4% to +7.9%), which remain open under doc/failures/ilfd-lock-upper-ss.md and ilfd-lock-upper-crossings.md.

The divider deck's own tracking run (doc/failures/ilfd-tracking-divider-deck-ss.md), the divider lock benches, the loop bench, the tracking seed sweep and the crossings of the other blocks have not been rerun on this circuit. The divider's banks were then made 2% smaller to raise the slow bands (doc/failures/ilfd-bank-offset.md).

With both changes, the divider benches were run at ss with the lock deck's earlier step (20 steps in band 0's period), `signoff sim signoff/hebilock.toml divider_low --corner ss` and `divider_high --corner ss` (schematic, seeds 102 and 202). Both held every band, with 0 unlocked points and a worst drift of 0.0032 and 0.0036 cycles, in 40.6 and 39.3 CPU-minutes. The benches at tt and ff, the loop bench and the present divider step control were not run on this circuit before the sign-off run.
