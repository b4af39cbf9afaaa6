# Detector reset pulse under doubled wire load

With cwire doubled to 0.30 fF the detector's reset pulse at ss reads 108.4 ps against its 40 to 100 ps
sizing rule, where 0.15 fF gives 88.72 ps (blocks bench, `signoff sim signoff/hebilock.toml loop blocks
divider_low divider_high --corner tt,ss,ff --at cwire=3.00e-16 -j 2 --out build/wireload/cwire_0.30` and the
same command at 1.50e-16, schematic). The pulse grows by 21 to 22% at every corner, to 76.05 ps at tt and
53.96 ps at ff.

## Cause

The reset path is built of 1- and 2-fin devices, whose own capacitance is comparable with a wire load of
0.15 fF, so every added femtofarad on its nets adds delay in proportion. The pulse deck of the blocks bench
(benches/pfd_pulse.sp), rerun from the ss run folder with its corner header edited, separates the nets:

| cwire on the detector's own nets | cwire elsewhere | up pulse | dn pulse |
|---|---|---|---|
| 0.15 fF | 0.15 fF | 88.7 ps | 92.7 ps |
| 0.30 fF | 0.15 fF | 108.4 ps | 112.7 ps |
| 0.30 fF on the reset path alone (reset_early, reset_series, reset_foot, reset_delay_b, reset, ref_arm, fb_arm) | 0.15 fF | 102.5 ps | 106.5 ps |
| 0.30 fF | 0.30 fF | 108.4 ps | 112.7 ps |

The load outside the detector does not move the pulse, and the reset path carries about 70% of the move.

## Attempt

Every reset path device at twice its fins with the delay capacitor at 5 fF in place of 2.5 fF (pulse deck
only) gave 97.2 and 101.0 ps at ss with 0.30 fF, 84.1 ps at ss with 0.15 fF and 43.1 ps at ff with 0.15 fF.
The move fell to about 15%, and the dn pulse still exceeds 100 ps, because the corners alone already span
45.0 to 92.7 ps of the 2.5 to 1 window. The attempt was not run in the loop or the blocks bench, and the
circuit is unchanged. The pulse is not a row of the specification, and phase_margin at ss, which takes the
pulse as the detector's delay, moves from 58.27 to 58.25 degrees.

## Second attempt

Every reset path device and latch pull-up at three times its fins with an 11 fF delay load, together
with new output drivers that leave each latch node with its 7 fins of driver gate, gives 86.5 and
87.8 ps at ss with 0.15 fF, 94.0 and 95.3 ps at ss with 0.30 fF and 42.9 and 43.7 ps at ff with
0.15 fF (pulse deck, schematic). The pulse grows by 8 to 9% with the doubled load, and it lies
within 40 to 100 ps at every locked corner at both loads. That circuit is in circuits/pfd.sp
(doc/failures/pfd-steering-order.md).
