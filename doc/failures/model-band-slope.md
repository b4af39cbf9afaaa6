# Model gain below the rings' gain at the lock point

model_agreement read 7.46% at tt, 6.17% at ss and 15.5% at ff. The step model takes each band as the quadratic through its frequencies at 0.30, 0.50 and 0.70·VDD, and its slope at the lock point is 13.5% (tt), 11.8% (ss) and 18.9% (ff) below the gain that the loop bench measures there from two runs 12 mV apart. The rings' tuning curves bend both ways between those three points, so no quadratic through them gives the local slope. The closed loop at tt confirms the local gain, because it settled 5.14 mV above the bench vctrl for the 19.3 MHz that the open-loop run lacked, which is 3.75 GHz/V against the measured 3.68 and the quadratic's 3.18. With too little gain the model answers the step too slowly, most at ff.

The loop bench now writes the band record of the step model as the line through the two local runs. At tt the model step run again on the files of the sign-off run gave 5.96% with the line in place of the 7.46% that the run printed with the quadratic. At ff with code 4 the sign-off run printed 8.76% with the line, and the quadratic gives 13.63% on the same files. At ff with the bench's code 3 the present bench gave 10.17%, where the revision before gave 15.5% with the quadratic. The rest of the gap is mostly the transistor loop's static phase error, which the model does not have. The blocks bench's model takes its gain from the same quadratic, and how far its bandwidth and phase margin rows move with the local slope has not been assessed.
