# Bias references under mismatch

The first bias block forced 0.2·VDD across its sense resistor with one instance on each side of its amplifier, copied the current to the rings through one degenerated device and to the pump through one sink, and fed the rings' gates from single diodes. Over seeds 1 to 16 at tt (benches/bias_mismatch.sp, `make bias-seeds`), the current of one mismatch-free copy of the rings' pull-down main part had a sigma of 14.6% and that of the pull-up main part 16.4%, and the pump code currents 49% to 72%.

The ring and pump references are now forced by three amplifiers whose input pairs and loads are repeated instances, each loop carrying its own current straight into its diode or into ibias (doc/bias.md). The same sweep then gives 1.60% and 2.19% for the ring currents, inside the 3% budget. The pump code currents still spread by 32% to 88%, because the pump's trim is a chain of single-instance mirrors running in weak inversion, where a 12 mV offset moves a current by about 30%. That part is open.
