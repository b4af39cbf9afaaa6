# Divider sweep tracking run stopping at its initial point

The tracking run of the divider seed sweep for seed 4 at ff and 0.30·VDD (benches/divider_lock.sp with free_running = 1 and mismatch = 1, schematic) stopped with "Timestep too small; initial timepoint: trouble with node en" after 44 s of analysis. Every node voltage of the initial point, en included, was printed as nan, while the source behind en's 1 kOhm driver held 0.735 V. The nominal circuit's period run of the same corner and end had run, and the same seed at ff and 0.70·VDD ran to its end, as did seeds 1 to 3 at ff and 0.30·VDD.

The run is listed as failed in the sweep's results, and the sweep will retry it when it is taken up again. The cause has not been traced, and the bench's lock run has not been tried with this seed. This is open.
