# Divider benches over their CPU budget with averaged starving parts

With each starving main part written as twelve instances and the control part as three, so that their offsets average out, a deck with mismatch on holds about 250 device instances where it held about 100. divider_low at tt and divider_high at ss then did not finish within the bench's 10 minutes, and both timed out about half way through their band sweep. Run to the end with a longer limit, the runs took 856 s to 930 s of CPU at tt and ss and 1094 s and 1129 s at ff. The step count is set by 50 steps in a mean oscillator cycle and the dwell by the beat rule, so the CPU time grows with the instance count alone. This remains open. The instance count of the rings or the bench's steps in a cycle must change for the benches to fit 10 minutes a corner.
