# Bias loops oscillating through the compensation capacitor

With the stacked pairs at about 23 uA a side and 200 fF straight from each forced device's gate to the first stage's output, all three loops oscillated. `python3 scripts/run_deck.py benches/bias_settling.sp tt` (schematic, mismatch = 0) gave settling errors of 0.30% for vbn and 0.24% for vbp against 0.1%, and ibias 7.82 uA at 300 ns. A copy of that deck writing its waveforms, run outside the benches, showed ibias swinging between about 0.8 and 15 uA with a period of roughly 150 ns and every forced gate swinging with it. 600 fF and 1.5 pF did not stop it.

## Cause

An AC run of the same circuit at tt, with each loop broken at its forced device's gate by a 1 GH inductor and driven through 1 F, gave 56, 58 and 44 dB of loop gain at DC for the pump, vbp and vbn loops. The gain then stayed between 0 and 5 dB from 300 MHz to 3 GHz with the phase past −180°. The pairs' transconductance is now larger than the second stages', so above the dominant pole the first stage drives the gate straight through the capacitor and the loop gain never falls below one.

## Fix

8 kOhm in series with each compensation capacitor. In the same AC run the pump and vbn loops then cross unity at 355 and 158 MHz with 121° and 101° of phase margin, and the vbp loop's gain stays within 2 dB of unity from 300 MHz to 3 GHz at a phase of −28° to −80°. The settling deck then settles at every corner, and benches/bias_hold.sp shows ibias, vbn and vbp flat within 0.000001% from 300 ns to 1 us at every corner (doc/bias.md).
