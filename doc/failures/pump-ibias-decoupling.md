# Pump's gate decoupling stopped the bias start-up run

With a 200 fF capacitor from ibias to vdd beside the roughly 13,600 fins of the grouped pump's common gate, the bias start-up transient of the blocks bench stopped at 10.0015 ns, just after en rises, with a time step too small at xbias.en_bar (`signoff sim signoff/hebilock.toml blocks --corner tt`, and `python3 scripts/run_deck.py benches/bias_settling.sp tt`, schematic). The version with half the fins passed with the same capacitor.

## Cause

Not traced. The run stops where the bias block's enable inverter switches while the pump's gate is pulled down from vdd. The same deck passes at tt, ss and ff once the capacitor is gone, and the version with lvt sources and the capacitor passed too.

## Fix

Open. The capacitor is removed, and the bias start-up run then passes at tt, ss and ff. Without it the steering edges move the gate by up to 40 mV for about a nanosecond in a probe copy of benches/pfd.sp with fb lagging by 100 ps (build/explore/pfd_probe.sp, tt), which a decoupling that keeps the start-up run converging would reduce.
