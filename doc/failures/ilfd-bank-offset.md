# ILFD free-running point at the slow bands

With the divider's inverter scaled to its starving fins (doc/failures/ilfd-inverter-share.md) the free-running tracking 2·f_ILFD/f_osc − 1 sat between −0.6% and −2.2% at bands 15 and 31 at every corner and crossing, while band 0 read −1.2% to +1.6%. Tail injection reaches much further below the operating point than above it, so a divider that free-runs below f_osc/2 starts up its short side. At ss, band 31 and 0.30·VDD the upper locking edge was +10.1% against 11% (row ilfd_locking_range).

## Change

The divider's three band banks take a size parameter of 0.98, which scales their capacitors and leaves their switches as they are. The oscillator's banks keep size = 1. The bank capacitance is most of a node's load at the slow bands and little of it at band 0, where every switch is off and each capacitor sits in series with a switch's drain, so the change raises bands 15 and 31 and leaves band 0 where it was.

The probe that chose the value ran on copies of the decks with the same netlist as the committed circuit (schematic, mismatch = 0):

| Run | Point | Without | With |
|---|---|---|---|
| benches/ilfd_tracking.sp | ss, band 31, 0.30·VDD | −1.67% | −0.35% |
| benches/ilfd_tracking.sp | ss, band 15, 0.70·VDD | −2.21% | −1.22% |
| benches/ilfd_tracking.sp | ss, band 0, 0.70·VDD | −0.84% | −0.84% |
| benches/ilfd_tracking.sp | ss_cold, band 0, 0.70·VDD | +1.61% | +1.61% |
| benches/ilfd_tracking.sp | ss_cold, band 15, 0.70·VDD | −1.02% | +0.02% |
| benches/ilfd_tracking.sp | ss_passives_low, band 15, 0.70·VDD | −2.23% | −1.34% |
| lock_range.py sweep, upper edge | ss, band 31, 0.30·VDD | +10.1% | +11.6% |
| lock_range.py sweep, upper edge | ss, band 31, 0.70·VDD | +11.8% | +13.6% |

## Results

Every figure is from the schematic, mismatch = 0. The sign-off blocks bench (`signoff sim signoff/hebilock.toml blocks --corner X`) gives the row ilfd_tracking at its worst point of bands 0, 15 and 31 and three control levels:

| Corner | Scaled inverter alone | With the smaller banks |
|---|---|---|
| tt | −1.39% | −0.49% |
| ss | −2.21% | −1.22% |
| ff | −0.94% | +0.57% |

The same runs met every other row of the bench at the three corners, and the oscillator and model rows stayed within 0.4% of the runs with the scaled inverter alone: band_overlap 69.7%, 55.2% and 80.4%, lock_time 3.07, 3.14 and 2.92 µs, and bandwidth_low 6.47, 6.03 and 6.51 MHz at tt, ss and ff. Its CPU time is in doc/cpu_time.md.

At the crossings bands 15 and 31 now read −1.34% to +0.56%, and with band 0, which the change leaves as it was, every point lies between −1.34% and +1.61% (doc/crossings.md), against −2.23% to +1.61% with the scaled inverter alone.

The upper locking edge from the sweep of scripts/lock_range.py, run one point at a time on the nominal circuit (2 ps step at tt, ss and the crossings, 1 ps at ff):

| Corner | Band | Control voltage | Before both changes | Scaled inverter alone | With the smaller banks | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 31 | 0.30·VDD | +12.7% | not run | +14.2% | 61 |
| ss | 15 | 0.30·VDD | +10.5% | +11.2% | +12.5% | 56 |
| ss | 31 | 0.30·VDD | +9.7% | +10.1% | +11.6% | 58 |
| ss | 31 | 0.70·VDD | +13.1% | +11.8% | +13.6% | 80 |
| ff | 31 | 0.30·VDD | +14.1% | not run | +15.5% | 145 |
| ff_hot | 31 | 0.30·VDD | +3.4% | +6.4% | +7.6% | 64 |
| ff_hot_low | 31 | 0.30·VDD | +6.7% | +7.9% | +9.1% | 99 |

## Status

Every upper edge that was rerun at the locked corners now reaches 11%, the least being +11.6% at ss, band 31 and 0.30·VDD, and the tracking holds ±3% at every corner and crossing that was run. The upper edge at 110 °C with fast transistors is still short of 11% and stays open (doc/failures/ilfd-lock-upper-crossings.md). The lower edges were not rerun with the smaller banks, and with the scaled inverter alone they read beyond −18.8% and beyond −16.2% at the two ss points run. The upper edges at bands 0 and 15 at tt and ff, the divider lock benches, the divider deck's own tracking run, the loop bench and the tracking seed sweep have not been run on this circuit.
