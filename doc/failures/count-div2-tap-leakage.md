# count_div2 leakage on the tap's short swing

count_div2 of commit ce6ac1b was a TSPC flip-flop clocked directly by tap1. In the whole core at ff, 0.735 V and 110 °C (crossing ff_hot) with the band code and vctrl held, fcnt ran at f_osc in place of f_osc/2 at bands 28 to 31 over the whole control range, and at 1.40 to 2.05 times f_osc/2 at most points of bands 21 to 27 below about 4.1 GHz. The logic's band search then kept band 24 for N = 16, whose count was about 211 edges against a target of 128, and ended in calibration_failed with out_of_reach. N = 18 failed the same way. The same failure appeared at tt and ss at 0.735 V and 110 °C at the slowest bands.

The crossing sweep's tap-clocked row (benches/count_tap.sp, `python3 scripts/crossings.py --blocks count_div2 --jobs 2`, schematic, mismatch = 0) read +100.5% at ff_hot on that circuit, with fcnt at f_osc at band 24 at 0.30·VDD (3.58 GHz) and at bands 28 and 31 at both ends (3.14 to 3.84 GHz). Band 16 at 0.30·VDD (4.27 GHz) read −0.091%, close to the ±0.1% window, and bands 20 and 24 at 0.70·VDD divided. Every other crossing read within 0.005%.

## Cause

At ff_hot the tap swings only from 0.053 V to 0.678 V, with a 20 to 80% rise of 72 ps at band 31 and 0.30·VDD (the row's deck on commit ce6ac1b with the tap written out), and with edges of 60 to 67 ps at the other slow bands in the runs of the whole core. While the tap is low the node state is held only dynamically, and state_clock_n, whose gate then sits about 50 mV above ground, leaks at 110 °C with fast lvt devices. In the whole core state fell from 0.73 V to about 0.55 V within the low half period, so the input latch took the wrong value and the flip-flop toggled on every input cycle. Two minimum inverters placed between the tap and the flip-flop in a trial made the same points divide, which confirmed the cause. The divider bench did not see it, because it drives a rail-to-rail PULSE with 30 ps edges.

## Fix tried, not kept

Two inverters squared the tap before the flip-flop (commit 2f1be9b), the first with the 2 p and 2 n fins that the four clock gates presented. The crossing row read within ±0.005% at every crossing, and a one-off run of benches/count_tap.sp at every band and both ends of the control range at tt, ss, ff and the five crossings divided at all 512 points. In the sign-off run of .ci/run on a clean clone of commit c8706c3 the blocks bench's band sweep then stopped at tt and ff with a time step too small (vco_bands at 0.30·VDD from band 24 at tt and at 0.70·VDD from band 26 at ff, 4 to 6 ps largest step). Each stop came where the buffered clock fell through its whole swing within one or two time points and the flip-flop's inner nodes switched with it. The same decks ran with the unbuffered flip-flop, and a weaker second inverter, a single inverter or doubled clock gates each still stopped at one corner or both. A keeper on state from the output, rvt at 40 nm, divided and ran those decks but gave the ss band sweep a NaN operating point.

## Fix

The flip-flop is clocked by the tap directly again, and state_clock_n is nmos_rvt (commit 4145541), whose higher threshold cuts its leakage at the tap's low level. The tap's load keeps its four fins of gate. At ff_hot, band 31 and 0.30·VDD, state now holds at 0.654 V or above through every low phase in which it is held high, against 0.735 V of supply. The crossing row reads within ±0.005% at every crossing (doc/crossings.md), and count_div2.sp divides its whole list to 14 GHz at tt, ss and ff with 2.9 µW at 6 GHz at tt (doc/dividers.md). A one-off wrapper, not committed, ran benches/count_tap.sp at every band and both ends of the control range at tt, ss, ff and the five crossings on that circuit (512 points, schematic, mismatch = 0). Every point divided, the worst reading −0.0096% at ff_hot_low, band 3 and 0.30·VDD.
