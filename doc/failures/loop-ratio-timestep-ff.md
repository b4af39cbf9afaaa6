# Loop deck stopping at ff at another ratio

At ff the loop deck stopped on a time step too small at N = 16, 18, 20 and 22, each time naming en or cal, two static nodes of the bias block. At N = 24 it runs at every corner with a 3.3 ps largest step.

The open-loop deck of the bench (band 19, code 6, preset at 0.382265 V, pfd_en low, the detector and the divider in their preset state) was taken from the run folder of `make loop CORNER=ff RATIO=20` and run alone with ngspice for 1.5 ns at each ratio code and largest step. A longer run went to 32 ns.

| Ratio code, N | 3.3 ps | 4.0 ps | 5.0 ps | With corners every 2 ps over the first 1 ns |
|---|---|---|---|---|
| 0, 16 | runs | runs | runs | stops at 1.43 ns at 5.0 ps over 32 ns |
| 1, 18 | stops at 0.401 ns | stops at 0.401 ns | stops at 0.400 ns | runs 32 ns at 3.3 ps, stops at 5.44 ns at 4.4 ps |
| 2, 20 | runs | runs | runs | |
| 3, 22 | stops at 0.401 ns | stops at 0.401 ns | stops at 0.400 ns | runs 32 ns at 3.6 ps |
| 4, 24 | runs | runs | runs | |

The bench at N = 20 with a largest step of 4.0 ps, 50 steps a clk_out cycle, ran its three open-loop runs and stopped 104.6 ns into the closed-loop transient.

## Cause

The nodes that ngspice names do not move. A run that saved every node shows that the step collapses at the divider's first output edge, 0.40 ns in, where the precharge node of the first 2/3 cell falls by 0.73 V within three steps and fdiv overshoots to 28 mV above the supply, while the counter divider toggles fcnt at the same time. With ratio0 high the first cell swallows a period and makes this edge from the preset state. With ratio0 low the same edge passes. At ff the divider's and the counter's edges are the fastest of the three corners, and steps of 4 to 5 ps stop the deck at later edges too, at every ratio that was tried.

## Fix

The deck keeps its largest step of 3.3 ps at every ratio, which gives 50 steps a clk_out cycle at N = 24 and 75 at N = 16. Every reference source of the deck, open-loop and closed-loop, carries collinear corners at zero every 2 ps over its first nanosecond, so that ngspice takes fine steps through the divider's first edge from the preset state. Over 1.5 ns the open-loop deck took 4.7 to 5.0 CPU-seconds without them at ratio codes 0, 2 and 4 and 12.9 to 13.2 s with them at codes 1 and 3. The runs with this deck at N = 16 and 20 are in doc/loop.md. N = 18 and 22 ran only the 32 ns open-loop deck above.
