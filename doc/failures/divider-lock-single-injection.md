# Divider unlocked under mismatch with one injected stage

With the ILFD injected at its first stage alone, whose locking range at tt, band 15 and 0.30·VDD reached only +3.5% of the input above twice the free-running frequency, the divider benches left whole corners unlocked. divider_high at tt (seed 201) and at ss (seed 202) left all 32 bands unlocked, and divider_low at ss (seed 102) left 30. Under injection these dividers averaged 2% to 16% below f_osc/2, because each seed's offsets moved the free-running divider past the narrow upper side of the range. divider_low at tt (seed 101) held every band. The ILFD now injects every stage from the oscillator tap of matching phase, and the results after that change are in doc/divider_lock.md.
