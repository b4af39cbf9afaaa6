# Upper locking edge at fast and hot

The divider must hold at least ±11% of its input about the operating point at both control range ends, every band and corner. At ff, 110 °C and 0.735 V (crossing ff_hot), band 31 and 0.30·VDD, it holds an input only up to +3.4% above the operating point. The run is benches/ilfd_lock.sp with the ff_hot header, driven by the sweep of scripts/lock_range.py on the nominal circuit, and gave +3.4% with both a 2 ps and a 1 ps step (104 s and 180 s of CPU). The same sweep gives +3.9% at band 15 and 0.30·VDD and +6.2% at band 31 and 0.70·VDD at ff_hot, and +6.7% at band 31 and 0.30·VDD at 0.665 V (ff_hot_low). The locked corners give +14.1% at ff (−40 °C), +12.7% at tt and +9.7% at ss for band 31 and 0.30·VDD (make lock-range, doc/rings.md).

The free-running divider runs 2.49% below f_osc/2 at this point (doc/crossings.md), so the operating point already sits that far up the range, and the whole upper reach from the free-running point is about 6%, against about 10% at ss. Tail injection speeds an edge only by cutting the crowbar current of a stage, so the upper side is the short one, and at 110 °C with fast transistors it shortens further. Temperature drives it. The locked ff corner differs from ff_hot only in its temperature (−40 °C) and gives +14.1%, and ff at −40 °C with resistors 15% and capacitors 10% high (ff_passives_high) gives +12.1% at the same point (1 ps step, 183 s of CPU). The device cause is taken up under Cause below.

At ss, −40 °C and 0.665 V (ss_cold) the same sweep holds beyond +21.3% at band 31 and 0.30·VDD, and from beyond −19.9% to beyond +17.9% at band 0 and 0.70·VDD. The lower edges at ff_hot and ff_hot_low, band 0, and the other crossings' upper edges at 0.30·VDD were not run (doc/crossings.md lists every point that was).

This is open. The divider lock benches run at the locked corners only, so no sign-off row sees it. With the tracking sigma of about 1.5% under mismatch, a divider at ff_hot would lose lock at band 31 and 0.30·VDD about once in a hundred parts (3.4% is 2.3 sigmas), an estimate from the nominal edge and the tt sigma, not a run with mismatch.

With the divider's inverter scaled to its starving fins (doc/failures/ilfd-inverter-share.md) the same sweeps give +6.4% at band 31 and +7.2% at band 15 at 0.30·VDD, and +7.6% at band 31 at 0.70·VDD, at ff_hot, and +7.9% at ff_hot_low. The free-running tracking at ff_hot is −1.73% at band 31 and 0.30·VDD on that circuit. The edge is still short of 11% and its device cause is still not traced.

With the divider's banks then made 2% smaller (doc/failures/ilfd-bank-offset.md) the edge at band 31 and 0.30·VDD is +7.6% at ff_hot and +9.1% at ff_hot_low, and the free-running tracking at that ff_hot point is −0.60%. It is still short of 11%.

On the circuits of commit 5a6bb8e, with the pump of degenerated groups and the bias block with stacked amplifiers, the same sweeps with the crossing headers of scripts/crossings.py (schematic, mismatch = 0, 2 ps step) give +7.6% at band 31 and 0.30·VDD, +8.1% at band 15 and 0.30·VDD and +8.8% at band 31 and 0.70·VDD at ff_hot, and +9.5% at band 31 and 0.30·VDD at ff_hot_low, each in about 40 s of CPU. At band 31 and 0.30·VDD the lower edge lies beyond −21.6% at ff_hot and beyond −21.8% at ff_hot_low, and the other crossings hold +11.9% (ss_passives_low), +15.3% (ff_passives_high, 1 ps step) and beyond +21.1% (ss_cold) upper. The upper edge is still short of 11% at both fast and hot crossings.

## Cause

The runs below separate the free-running offset from the reach of the injection above the free-running point. Every figure is from the schematic with mismatch = 0, at band 31 and 0.30·VDD, on the circuits of this revision. The tracking is 2·f_ILFD/f_osc − 1 from benches/ilfd_tracking.sp, and the reach is the upper edge less the tracking, both as fractions of the input. The injection figures come from a locked run of benches/ilfd_lock.sp held at the operating point for 6 ns, on a copy whose stage 0 carries 0 V sources in its tail and its pull-up, so that its currents can be read. The crowbar share is the charge that the pull-down of stage 0 passes while the stage's output rises from 10% to 90% of VDD, over the charge that its pull-up passes then, in the free-running tracking run of a copy with the same sources. The tail threshold is the gate voltage at which the tail passes half the stage's pull-down current, from a DC sweep of one divider stage with its input at VDD and its output held at VDD/2.

| Corner | Temperature, VDD | Tracking | Upper edge | Reach | Tail current at f_in, locked (µA) | Over the pull-up current at f_in/2 | Crowbar share | Rise 10% to 90%, share of the divider period | Tail threshold (·VDD) |
|---|---|---|---|---|---|---|---|---|---|
| ff | −40 °C, 0.735 V | +0.35% | +15.5% | 15.2 | 299 | 0.78 | 0.057 | 0.31 | 0.288 |
| tt | 25 °C, 0.70 V | +0.12% | +14.2% | 14.1 | 214 | 0.78 | 0.068 | 0.33 | 0.277 |
| ss | 110 °C, 0.665 V | −0.35% | +11.6% | 12.0 | 157 | 0.83 | 0.124 | 0.37 | 0.253 |
| ff_hot_low | 110 °C, 0.665 V | −0.64% | +9.5% | 10.1 | 244 | 0.88 | 0.155 | 0.38 | 0.229 |
| ff_hot | 110 °C, 0.735 V | −0.60% | +7.6% | 8.2 | 278 | 0.89 | 0.177 | 0.38 | 0.212 |

The upper edges at ff, tt and ss are those of doc/failures/ilfd-bank-offset.md, and ff_hot was run again here with the same result (+7.6%, 49 s of CPU). At ff and 0.735 V with the fast corner's passives the reach falls steadily with temperature, 15.2 points at −40 °C, 11.0 at 50 °C and 8.2 at 110 °C. The 50 °C point used a header written as scripts/crossings.py writes a crossing's, with the temperature set to 50 °C, and gave a tracking of −0.17% and an upper edge of +10.8% (44 s of CPU), so the fast transistors' edge already misses 11% at 50 °C.

The free-running offset is not the cause. At ff_hot the divider free-runs 0.60% below f_osc/2, 0.95% lower than at ff, and the edge follows the offset one for one (the smaller banks raised both by about 1.1%), so the offset accounts for under one point of the 7.9 points between ff and ff_hot. Nor is the injection weaker. The tail current's component at the input frequency is 278 µA at ff_hot against 299 µA at ff, and against the ring's own current it is the largest of the five points. The cause is the reach, which falls from 14 to 15 points at −40 °C and 25 °C to 8 to 12 points at 110 °C, and most at the higher supply.

What changes with it is the stages' edges. At 110 °C the same stage current runs the divider about 13% slower (3.14 GHz of input at 314 µA of mean tail current at ff_hot, 3.60 GHz at 316 µA at ff), its rising edges take 0.38 of the divider period against 0.31, and the pull-down passes 0.12 to 0.18 of the pull-up's charge during each rising edge at 110 °C against 0.06 to 0.07 at −40 °C and 25 °C. The reach falls in the same order as the crowbar share rises over the five points. A tail cut can speed a stage only by taking that crossover current out of a rising edge, and the same cut, one input cycle later, stalls the stage's falling edge. Why slow, overlapping edges leave the injection less to gain has not been worked out, so this is a correlation over five points and not a traced device mechanism.

Other levers were run on copies of the divider at ff_hot, band 31 and 0.30·VDD, each with its tracking from a copy of the tracking deck whose tap stand-ins load the taps as the copy's tails do (nothing of the copies is committed). The tail thresholds were moved on the copies through each tail's threshold offset, and the tail threshold column gives the DC sweep's half-current gate voltage that results.

| Change on the copy | Tail threshold (·VDD) | Tracking | Upper edge | Reach |
|---|---|---|---|---|
| none | 0.212 | −0.60% | +7.6% | 8.2 |
| inverter at 0.4 of the oscillator's, 0.6 as node load | 0.212 | −0.93% | +8.0% | 8.9 |
| inverter at 0.6 of the oscillator's, 0.4 as node load | 0.212 | −0.59% | +7.2% | 7.8 |
| tail threshold 100 mV lower | 0.077 | +0.49% | +6.8% | 6.3 |
| tail threshold 50 mV lower | 0.144 | +0.06% | +6.8% | 6.7 |
| tail threshold 50 mV higher | 0.280 | −1.70% | +7.4% | 9.1 |
| tail threshold 100 mV higher | 0.348 | −3.76% | +6.5% | 10.3 |
| tails 1.5 times as wide | not run | +7.57% | +15.2% | 7.6 |
| tails 1.5 times as wide, node dummies 2.157 units, banks 0.99 | not run | +5.92% | +13.3% | 7.4 |
| tails half as wide, banks 0.90 | 0.255 | −7.20% | +2.6% | 9.8 |

A higher tail threshold lengthens the part of each input cycle in which the tap cuts the stage, which at 110 °C is shorter (0.18 of an input cycle below the tenth-current gate voltage at ff_hot against 0.29 at tt). It adds about one point of reach for 50 mV, but it slows the free-running divider by 1.1 to 2.1 points for the same 50 mV, so the edge does not rise. With the banks resized to put the tracking back at −0.60%, the two higher thresholds would give about +8.5% and +9.7%, an estimate from the reach and not a run. With the tail threshold 50 mV higher, at 0.280·VDD between those of tt and ff, the reach at ff_hot is 9.1 points against 14.1 and 15.2 there, so the shorter cut window accounts for about one point of the shortfall and the offset for less than one.

The inverter's share moves the reach by about 0.4 points a tenth of share. The tail's width seems to move the edge, but its gates load the oscillator's taps. 1.5 times wider tails slow the oscillator by 6.0% at this point (3.157 to 2.968 GHz), which moves the operating point down the divider's range. With stand-ins of the old size the tracking deck read +1.14% for the wider tails and −0.88% for the narrower ones, which made the wider tails look like a fix. Tails twice as wide held beyond +21.5% on the same account. Measured against matching stand-ins the reach does not grow, and the wider tails would change the oscillator's tuning.

The free-running point would have to sit 3.4% higher at ff_hot, about +2.8%, to bring the edge there to 11%. An offset that is the same at every temperature then takes band 31 at 0.30·VDD at ss_cold, ff_passives_high and ff (+0.56%, +0.54% and +0.35%) to between +3.7% and +4.0%, outside the ±3% of the row ilfd_tracking, and an offset that moves with temperature has not been found. So no small change to the divider was found that centres the range at ff_hot while tt, ss and ff stay, and the circuit was not changed. The attempts on the circuit remain the scaled inverter and the smaller banks.

## Status

The full sweep on this revision (doc/crossings.md, doc/divider_lock.md) puts the miss at bands 15 and 31 at 110 °C with fast transistors only. Band 0 holds +11.1% and more at ff_hot and ff_hot_low, band 15 at 0.70·VDD holds +12.0% at ff_hot_low, and every edge at tt, ss, ff, ss_cold, ss_passives_low and ff_passives_high meets 11% on both sides. The point at ff, 50 °C and 0.735 V, inside the specification's ranges though not one of the crossings, also misses at +10.8% at band 31 and 0.30·VDD, so with fast transistors the edge there falls below 11% somewhere under 50 °C. The miss stays open with its best figures of +7.6% to +9.9% at ff_hot and +9.5% to +10.6% at ff_hot_low.
