# Slow tail after the reference step at tt

At tt the transistor loop follows the linear model for 80 ns after the step and then lags it by a slowly decaying 4 to 5 ps (4.8 ps against 0.7 ps 440 ns after the step). The closed loop settles 0.61 mV below the preset that the open-loop runs give, so C1 still has about 12 fC to lose when the step comes. The loop draws that charge as a lag of a few picoseconds, which decays with R1·C1. At ss the preset is 0.06 mV off and the trace follows the model within 0.8 ps.

The preset meets the procedure's 1 mV, but a tail that follows the model needs it within about 0.1 mV of the closed loop's own level. With a 2 ps largest step (the same bench to 250 ns) C1 drifted only 0.05 mV before the step and the loop held a lag of about 3.5 ps from its first cycles, so most of the gap comes from the 3.3 ps step. This is still open.

The loop deck then went back to ngspice's default charge tolerance from 1e-16 (doc/failures/loop-bench-cpu.md). In the sign-off loop bench at tt the loop held a lag of 3.5 ps from its first cycles, as the 2 ps run did, settled 0.10 mV below its preset, and its trace after the step came within 1 ps of the model from 200 ns on (+1.2 ps against +0.7 ps 438 ns after the step). The tail at tt was therefore an error of the time steps under the tight charge tolerance, and it is removed at tt. At ss the trace came within 1 ps of the model from 200 ns on as before. The ff run settled to -0.3 ps of its mean before the step 438 ns after it, and agreement_pct there was 16.2%, the widest of the three corners, which is not traced yet.
