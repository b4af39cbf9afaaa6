# Slowest bands unlocked at ss with three-tap injection

With every ILFD stage injected from its matching oscillator tap, divider_high at ss (seed 202, 0.70·VDD) still left bands 30 and 31 unlocked. Under injection the divider averaged 9.3% and 10.7% below f_osc/2 there, past the upper side of a locking range that reaches +10.7% at tt, band 15 and 0.30·VDD. The seed's offsets move the free-running divider by more than that side allows. The rings' starving parts are now averaged over repeated instances, and with them divider_high at ss (seed 202) held every band. The tracking sigma over seeds has not been measured on the divider benches, so the margin behind that result is not known.
