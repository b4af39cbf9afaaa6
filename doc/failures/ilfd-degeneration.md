# Degenerated starving devices

Six slvt instances a main part behind a 130 Ohm source resistor (about 0.14 V of degeneration, 0.65 of the current's threshold sensitivity) tracked at +7.4% (band 0) and +3.5% (band 31) at ss but at -4.8% and +0.3% at ff, at 0.50·VDD on the nominal circuit (benches/ilfd_tracking.sp). A degenerated current follows the resistor rather than the device strength, so the share of each edge that the full-size inverter sets, which the divider halves less, moves with the corner. The same parts without the resistor spread by 1.3% over the corners. The main parts are undegenerated slvt devices at twice the minimum length, repeated twelve times.
