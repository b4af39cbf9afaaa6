# Blocks bench stopped by an ILFD at f_osc

With tests/faults/ilfd_full_fin.patch applied, the blocks bench measured a free-running tracking of +100% and then stopped in the parameter writer, which refused an ilfd offset of 1.0 as not a fraction. Beyond it, the model's cold start treated a ratio without lock as an error, so the bench printed no lock_time at all, and the sign-off counts such a crash as no catch. The writer now accepts any offset above −1, the cold start gives a ratio without lock the testbench's 10 µs limit or its later last edge outside 100 ppm as its lock time, and the divider's ILFD warning also fires for a divider that never locked.

The first runs after that repair showed a second fault of the model. At ff the divider stopped above its 6 GHz F_MAX, the detector saw no feedback, and the ideal pump current carried vctrl to 25 V and the oscillator to 99.5 GHz. The loop filter now cuts the pump current at the rail it drives towards, and the clean cold starts at tt, ss and ff gave the same figures to every printed digit before and after the change.
