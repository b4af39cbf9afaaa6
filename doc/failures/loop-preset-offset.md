# Loop settling above its preset

The closed loop settled 9 to 11 mV above the vctrl for 6.0 GHz that the oscillator bench (benches/vco_band.sp) gave. The oscillator bench times six periods in the first 2.5 to 5.6 ns of its run. The start of the ring kicks the ring bias filter capacitors, by about +1.6 mV on vbn and +0.4 mV on vbp at tt, and the kick decays with a time constant of about 6 ns. The oscillator is therefore 0.4% fast while the bench times it. A 80 ns run of the same bench at tt, band 5 and 0.509 VDD gave 6.0018 GHz in its first periods and 5.9788 GHz from 30 ns on. The whole core, with the loop filter on vctrl and the count_div2, outbuf and divider loads, ran a further 0.3% slower than the bench, at 5.964 GHz after 20 ns with vctrl held at 0.3563 V.

The loop bench now runs its own deck open-loop (detector off, filter preset) for 32 ns at the bench's vctrl, times the settled output over the last 8 ns, and moves the preset by the frequency error over the bench's local gain. It fits the decay of vbn and vbp after the start and presets both by the fitted kick below their operating points, so that they start at their settled levels. The loop bench prints the settled vctrl minus this preset as the row settled_vctrl.

The oscillator bench itself still times the first periods of its run, so the tuning table of the blocks bench reads about 0.4% fast at tt. That bench is not part of the loop bench and is left as it is.

With the ring bias lines filtered through 100 kOhm and 10 pF the kick no longer decays within the run, and the bench presets the lines from their drift rate in place of the fitted kick (doc/failures/bias-line-preset-switching-level.md).
