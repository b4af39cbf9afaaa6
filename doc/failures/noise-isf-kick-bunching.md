# Kicks bunched in one part of the cycle

The noise budget at ff, `signoff sim signoff/hebilock.toml blocks --corner ff` (estimate from simulated sensitivities and device noise, model built on schematic runs), gave jitter_ps = 1.695 and the oscillator's gain to vctrl from the ISF as 1.46 GHz/V against the model's 3.40 GHz/V at the same lock state. The row jitter read as met, on a wrong figure.

## Cause

The kicked run planned its kicks on the period of N = 24, 166.7 ps, while the ring at the lock state ran at 5.979 GHz, 0.35% slower. Each tap's kicks step through the cycle by a twentieth, and the planned period's error adds 12 periods' error to each step, which at -0.35% took away most of the twentieth. The 20 kicks of each tap fell between 0.74 and 0.91 of the cycle, and the ISF between them was interpolated across 83% of the cycle. At ss the error was smaller and left a gap of 0.2 of the cycle.

## Fix

A run of 12 periods without kicks, with the kick capacitors in place, measures the period first, and the kicks are planned on it. A tap whose kicks leave more than 0.15 of the cycle without a sample fails the noise budget. Run outside the bench on that run's corner header, leaf netlist and lock state, the kicks left at most 0.061 of the cycle without a sample on every tap, and the gain to vctrl from the ISF came out at 4.10 GHz/V against the model's 3.40 GHz/V.
