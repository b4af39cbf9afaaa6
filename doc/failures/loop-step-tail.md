# Slow tail after the reference step at tt

At tt the transistor loop follows the linear model for 80 ns after the step and then lags it by a slowly decaying 4 to 5 ps (4.8 ps against 0.7 ps 440 ns after the step). The closed loop settles 0.61 mV below the preset that the open-loop runs give, so C1 still has about 12 fC to lose when the step comes. The loop draws that charge as a lag of a few picoseconds, which decays with R1·C1. At ss the preset is 0.06 mV off and the trace follows the model within 0.8 ps.

The preset meets the procedure's 1 mV, but a tail that follows the model needs it within about 0.1 mV of the closed loop's own level. With a 2 ps largest step (the same bench to 250 ns) C1 drifted only 0.05 mV before the step and the loop held a lag of about 3.5 ps from its first cycles, so most of the gap comes from the 3.3 ps step. This is still open.
