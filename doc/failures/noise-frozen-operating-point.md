# Frozen points without a defined operating point

The first run of the noise budget at ff, `signoff sim signoff/hebilock.toml blocks --corner ff` (schematic), stopped in benches/vco_noise.sp with "Transient op failed, timestep too small" at the tenth frozen point, after gmin and source stepping had failed, and with it the whole bench. The deck then held the oscillator together with the ILFD, count_div2 and outbuf, as the kicked run does.

## Cause

With the taps and lines held, the ILFD's own ring keeps only its unstable operating point, and count_div2's dynamic nodes have no DC path. The operating point then depends on the way the solver reaches it. The same deck, run again outside the bench on that run's corner header, leaf netlist and frozen points with the ILFD left out, solved every point, but the noise of tap1 at the eighth point read 8,066 A/√Hz in the first run and of tap2 at the fourth point 1.2·10^-5 A/√Hz in the second, where the other points read about 10^-11. The second figure is the thermal noise of the 10 GOhm shunt that rshunt puts on a floating node at -40 °C.

## Fix

The frozen deck holds the oscillator alone. The held taps and lines take every current of the blocks left out, so they change no figure of the deck. Run again on the same frozen points at ff, it solved every point in 1.3 CPU-seconds against about 25, and every spectrum that the first run had read without a fault came out the same within 0.1%. The bias noise deck keeps the ILFD, whose gates load vbn and vbp, and leaves out count_div2 and outbuf.

The oscillator alone still ends an operating point on a wrong state now and then. At tt on 36 points, run outside the bench on the kicked run of the tt bench run, one point gave tap currents of -9.2·10^18 A and a white noise of 2.4·10^6 A^2/Hz with noopiter, and Newton's method first gave -3.7·10^19 A at another point, with no error line in either log. xstage0.pvirt read NaN in the failed ff point. The budget now drops a point whose tap current exceeds 20 mA or whose white noise lies more than 100 times above the tap's median, prints the count, and fails where fewer than three quarters of the points are left. A noise budget that can't run leaves jitter_ps unprinted while the bench's other rows keep their figures.
