# Band sweep stopped at a 3 ps step

The band sweep (benches/vco_bands.sp) stopped with 'timestep too small' once its maximum step was raised from 1 ps to 3 ps, although the message named vctrl. The waveforms at the stop showed fcnt, and after that was mended the output of the stand-in divider input, falling by 0.5 V within one step. Both were outputs with a strong driver and nothing on them. fcnt now carries a counter flip-flop's clock pin (0.6 fF, as in the loop deck) and half drives the divider's own input inverter with the clock gates of its first 2/3 cell, and the sweep runs at 2 to 6 ps steps at every corner.
