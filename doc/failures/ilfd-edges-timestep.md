# Locking edge runs at a longer time step

The blocks bench's two locking runs (benches/ilfd_edges.sp, band 15, v_mid, nominal devices) take about 45 CPU-seconds at tt with a largest step of 2 ps, and twice that at ff with 1 ps. A longer step was tried to bring the bench's CPU down. Each run stopped early with "Timestep too small", trouble with node vctrl.

| Corner | Largest step | Deck | Stopped at |
|---|---|---|---|
| tt | 4 ps | idle pump output on vctrl | 0.10 ns |
| tt | 3 ps | idle pump output on vctrl | 0.91 ns |
| tt | 3 ps | idle pump output on cp of the loop filter | 1.83 ns |
| ff | 2 ps | idle pump output on vctrl | 0.36 ns |
| ff | 2 ps | idle pump output on cp of the loop filter | 0.36 ns |
| ff | 2 ps | the same with method=gear | 1.45 ns |
| ff | 2 ps | the same with itl4=40 | 0.36 ns |
| ff | 1.5 ps | idle pump output on cp of the loop filter | 5.84 ns |

The runs were the upper-edge ramp (40 mV over 16 ns after a 6 ns hold), made by a one-off script, not committed, that renders the deck through spice.render with the header of scripts/run_deck.py. All figures are from the schematic. The cause was not traced. The loop filter's 0.2 pF on vctrl left the failure at ff where it was and only delayed it at tt, so a lightly loaded vctrl ringing under the trapezoidal rule does not explain it.

The bench keeps the steps of scripts/lock_range.py, 2 ps at tt and ss and 1 ps at ff, which ran at every corner (doc/failures/lock-bench-timestep-ff.md). It saves its time instead by a 5 ns hold and a lower-edge ramp of 8 ns, because the lower edge lies beyond −30% at every corner and gives a bound.
