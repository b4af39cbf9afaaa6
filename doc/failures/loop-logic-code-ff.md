# Plateau at ff with the logic's trim code

The loop bench was changed to run the code that the logic would set, which is 4 at ff where the bench's own rule gives 3 (50.5 µA against 42.9 µA). In the sign-off run at ff (`signoff sim signoff/hebilock.toml loop --corner ff`, schematic) the loop answered the step as the model does for 100 ns and then held its phase error near +7.5 ps, moving only from +7.82 to +7.28 ps between 222 and 342 ns after the step, while the model's trace of the same run fell from +2.9 to +1.1 ps between 196 and 296 ns. Between 366 and 414 ns it fell to +3.75 ps, and it stayed there to the end of the run. That fall lies inside the last 20 reference cycles, so lock_error_ppm read 148.7 ppm and the rows lock and lock_typical, met before, were missed. ref_spur (-57.5 dBc), power (2.79 mW), static_phase_error (5.25 ps), model_agreement (8.76%) and settled_vctrl (0.22 mV) were met.

| Time after the step | 8 ns | 64 ns | 96 ns | 196 ns | 296 ns | 436 ns |
|---|---|---|---|---|---|---|
| fdiv minus ref, code 4 at ff | -63.4 ps | +16.6 ps | +16.8 ps | +8.5 ps | +7.5 ps | +3.75 ps |

The hold and the sudden fall are the plateau of doc/failures/loop-plateaus.md, where the charge that a cycle delivers depends on where the time points fall around the detector's and the pump's edges. The reference corners every 5 ps removed it at code 4 at tt and at code 3 at ff, but not at code 4 at ff. The circuit was not changed, and the same detector and pump carry code 4 at tt without a plateau.

The bench therefore runs its own code again, and prints the logic's code as logic_icp_code. Finer corners around the reference edges, or a smaller largest step near them, were not tried, because a tt and an ff run of about 37 CPU-minutes each did not fit this revision. This is open.

With the divider's inverter scaled to its starving fins (doc/failures/ilfd-inverter-share.md), the sign-off run of .ci/run on a clean clone of commit 95b92df printed logic_icp_code = 3 at ff, the bench's own code, so the ff loop now runs the logic's code. At ss the logic's code is 6 against the bench's 5, and no loop run has been made with code 6.

The bench now runs the logic's code at every corner. With the logic's code 6 at ss, in `signoff sim signoff/hebilock.toml loop --corner ss --out build/signoff/loop_ss` on the working tree after commit 97346ab (schematic), the loop came within 1 ps of its settled phase 260 ns after the step and met every loop row (doc/loop.md, Results). The plateau at code 4 at ff was on circuits that are no longer in the tree and has not been run again.
