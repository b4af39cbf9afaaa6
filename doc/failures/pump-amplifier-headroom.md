# Pump replica amplifier out of range at the top of the control range

The first run of the grouped pump drove the sink gates straight from a five-transistor amplifier with an slvt input pair, as the previous pump did. At ss, code 15 and 0.70·VDD benches/pump.sp gave 152.6 µA up against 171.4 µA down, a mismatch of −9.5% against 5% (`make deck DECK=benches/pump.sp CORNER=ss`, schematic, mismatch = 0), and −7.8% once the replica's switch copies followed the coarse bits.

## Cause

The sinks' gates sit near 0.28 V at ss, and the amplifier's output is that gate. At 0.70·VDD the input pair's common source rises to about 0.33 V, above its output drain, so the pair leaves saturation and the amplifier runs out of gain. A scratch deck of node voltages at ss (`python3 ../../scripts/run_deck.py dbg.sp ss` in build/explore) held the replica node at 0.344 V for out at 0.4655 V at code 0, and at 0.409 V at code 15.

## Fix

The amplifier's output now drives the sinks through an slvt source follower, so it sits one gate drop above the sink gates. The same deck then held the replica within 14 mV of out at code 0 and within 1 mV at code 15, and benches/pump.sp gave at most 0.53% at ss at codes 7 and 15. The first ff run of benches/pump.sp also stopped at its first operating point, and the deck now sets rshunt as the other pump decks do.
