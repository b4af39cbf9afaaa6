# Static phase error of the loop with offsets

`make loop-mismatch CORNER=tt` (seed 7, schematic, the working tree after commit 97346ab) settled
with fdiv 183.1 ps ahead of ref over the figure window, against the stretch limit of 15 ps. The
other rows of the loop were met, with lock_error_ppm 44.3 and ref_spur_dbc -55.8, and the phase
came within 1 ps of its final value 12 ns into the figure window.

The cause is the pump's mismatch under offsets, as design review R24 found. In the block decks of
the same run the up and down currents at code 4 were 55.4 and 63.4 µA in one deck and 81.8 and
52.0 µA in another, each deck drawing its own offsets. The pump is being redesigned with its
current-defining devices as groups under the multiplier rule, and the run is to be made again on
that pump. No change was made to the circuit here.
