# Full-fin ILFD fault not caught once the blocks bench measures the locking edges

In the sign-off run of `bash .ci/run` on a clean clone of commit 5a6bb8e, the fault ilfd_full_fin (tests/faults/ilfd_full_fin.patch, the ILFD's starving devices at the oscillator's full fins) was not caught. The blocks bench on the patched copy stopped at every corner before the model ran, with "ilfd needs LOCK_LOW < 0 < LOCK_HIGH", so lock_time went unmeasured instead of failing, and signoff counts that as a miss. The other two faults were caught.

## Cause

The full-fin divider still divides by two under injection. At tt it free-runs 68.2% above f_osc/2 at band 15 and v_mid (tracking_b15_v50_pct), and the edge runs held it at exactly two input cycles an output edge from −18.1% to beyond +19.8% about the input. The phase test in scripts/lock_range.py counts two input cycles for every output edge, so a steady phase there is division by two. An earlier reading of this failure took the opposite view and was wrong.

Taken about the free-running point, that range runs from −51.3% to −28.8% and does not hold zero. The parameter writer and the model's reader both required a range about the free-running point, which is true of weak injection and not of this divider, and stopped the bench.

Before the edges were measured the model took the design's ±11% about the measured offset, found the divider unlockable and ran every cold start to its 10 µs limit. That catch came from a design figure that the circuit does not have.

## Fix

The writer and the model now take any ordered range above −1 (scripts/model_params.py, model/parameter_file.sv), with tests of a range to one side of the free-running point in tests/test_model_params.py and tests/test_model_run.py.

On a patched copy of this revision at tt, `signoff sim signoff/hebilock.toml blocks --corner tt` (schematic and model) then gave lock_time 3.04 µs, which meets its limit, and ilfd_tracking 78.19%, which misses its ±3%. `signoff sim signoff/hebilock.toml divider_low --corner tt` on the same copy (seed 101, schematic) found 0 of 32 points unlocked. At tt the slip does not break lock.

The sign-off run of .ci/run on a clean clone of commit 66e5886 caught the fault through lock_time at ss. There the blocks bench on the patched copy measured the full-fin divider's locking edges at band 15 and v_mid as −0.93% and +0.27% (schematic), so the model's cold start locked at no ratio and lock_time read its 10 µs limit. At tt and ff the edges were −18.1% to beyond +19.8% and −22.9% to beyond +23.2%, and lock_time met its limit at 3.04 and 2.96 µs. That run failed only because the fault also stood in signoff/pending as a miss, which signoff refuses once the fault is caught, and the row was taken out.

tests/faults/ilfd_injection_rotation.patch, the second and third tails on each other's taps, breaks the divider at every corner. On a patched copy, divider_low at tt (seed 101, schematic) found all 32 points unlocked, and the sign-off aims it at divider_lock_low. Giving all three tails the first tap also left all 32 points unlocked in the same bench and was not kept as a fault.

The sign-off now aims the fault at ilfd_tracking on a bench of its own, where the full-fin divider free-runs 78.22%, 80.04% and 75.53% above f_osc/2 at worst at tt, ss and ff (doc/short_benches.md). The catch no longer rests on the locking edges at ss.
