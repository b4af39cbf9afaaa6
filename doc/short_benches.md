# Short benches for the pump table and the ILFD tracking

Two command benches of scripts/short_benches.py each run one part of the blocks bench on its own and carry one row of the project's own. The sign-off reruns a fault's row at every corner on the bench that prints its figure, so the faults pump_trim_bit and ilfd_full_fin are aimed at these rows and no longer rerun the whole blocks bench.

| Bench | Decks | Row | Figure | Limit |
|---|---|---|---|---|
| pump_table | benches/pump_codes.sp, the sixteen trim codes as operating points | pump_table | pump_table.table_error_worst_pct | −3 to 3% |
| ilfd_tracking | benches/vco_bands.sp at bands 0, 15 and 31, one transient a control level, then the nine runs of benches/ilfd_tracking.sp | ilfd_tracking | ilfd_tracking.tracking_worst_pct | −3 to 3% |

## pump_table

The logic picks the pump code from the register table pump_table, which holds each code's current over that of code 0 with 12 fractional bits. The bench reads the table's reset values from rtl/registers.toml, runs the pump code deck at the corner and compares each code's mean of the up and down currents, over that of code 0, with its entry. It prints the error of every code from 1 to 15 and the one of largest magnitude with its sign. The limit is the architecture's pump budget, each code within ±3% of its table entry over corners. The table was taken from the same deck at tt, so at tt the figure shows only the rounding of the entries, and the bench lists it in as_printed.

tests/faults/pump_trim_bit.patch gives bit 2 six fins a unit in place of four. Codes 4 to 7 then lie about 22% above their entries and codes 12 to 15 about 6%, at every corner. Before this bench the fault was caught only through bandwidth_high at ff, where the trim picks code 7, and only by the whole blocks bench with its model.

## ilfd_tracking

Each tracking run takes its length and time step from the oscillator's period at its band and control level, as in the blocks bench. This bench measures those nine periods with the blocks bench's band sweep restricted to bands 0, 15 and 31, one transient a level, the top level first on the design's period bounds and each lower level on the one above. It then runs the blocks bench's own nine tracking runs. The ring keeps slowing for tens of nanoseconds after start-up (doc/cpu_time.md), so these periods can differ slightly from those of the blocks bench's full table, which were not compared point by point. That moves only the length and step of the tracking runs, which measure f_osc and f_ILFD themselves.

The blocks bench still runs its tracking, whose mean is the model's ILFD offset, and still prints tracking_worst_pct, which no row judges now. The main job (`make run`) runs the pump_table bench beside the blocks bench and leaves out the ilfd_tracking bench, which would add about 1.5 CPU-minutes to a job held within 10, so that its table shows tracking_worst_pct among the blocks bench's figures and no verdict of the ilfd_tracking row.

tests/faults/ilfd_full_fin.patch gives the ILFD's starving devices the oscillator's full fins. The divider then free-runs 47.7 to 80.0% above f_osc/2 at every corner. Before this bench the fault was caught through lock_time at ss only, where its locking range shrinks below 1% (doc/failures/fault-ilfd-full-fin-edges.md).

## Results

The runs are `signoff sim signoff/hebilock.toml BENCH --corner C` on the schematic, on the working tree of commit 557c5ed and on copies of it with each patch applied. They ran two at a time on the 8 cores beside other workers, at a load average of 2.5 to 6.1 at their start. The CPU is the bench's own printed figure and the user time of the command.

| Bench | Copy | Corner | Worst figure (%) | Where | Verdict | Printed CPU (s) | User time (s) |
|---|---|---|---|---|---|---|---|
| pump_table | clean | tt | −0.0153 | code 1 | met | 17.2 | 20.0 |
| pump_table | clean | ss | −1.843 | code 15 | met | 12.8 | 15.9 |
| pump_table | clean | ff | 0.376 | code 15 | met | 26.2 | 29.1 |
| pump_table | pump_trim_bit | tt | 22.46 | code 4 | missed | 29.8 | 32.5 |
| pump_table | pump_trim_bit | ss | 21.76 | code 4 | missed | 19.1 | 22.4 |
| pump_table | pump_trim_bit | ff | 22.80 | code 7 | missed | 20.5 | 23.4 |
| ilfd_tracking | clean | tt | −0.433 | band 15, 0.70·VDD | met | 86.1 | 89.6 |
| ilfd_tracking | clean | ss | −1.179 | band 15, 0.70·VDD | met | 99.0 | 102.2 |
| ilfd_tracking | clean | ff | 0.642 | band 0, 0.70·VDD | met | 113.0 | 116.5 |
| ilfd_tracking | ilfd_full_fin | tt | 78.22 | band 31, 0.30·VDD | missed | 125.0 | 127.8 |
| ilfd_tracking | ilfd_full_fin | ss | 80.04 | band 31, 0.30·VDD | missed | 102.0 | 105.9 |
| ilfd_tracking | ilfd_full_fin | ff | 75.53 | band 31, 0.70·VDD | missed | 129.3 | 133.0 |

Of each tracking bench the band sweeps took 14.5 to 22.4 CPU-seconds and the tracking runs 70.1 to 106.8. The same twelve runs on the working tree just before commit eaf74a8, whose script took the same worst in another function and did not yet refuse a non-numeric input, printed the same figures in 9.4 to 85.7 CPU-seconds a run at a lower load. The clean tracking figures equal those that the blocks bench printed in the sign-off run of commit 242ec0b to its printed digits, −0.43, −1.18 and 0.64%.

## CPU

The rows of the two benches and their faults took 13.6 CPU-minutes of user time in the runs above, 6.2 for the rows and 7.4 for the faults. Each fault used to rerun the blocks bench at three corners, which took 507, 427 and 738 CPU-seconds clean in the sign-off run of commit 242ec0b. Taking that figure for each patched copy, the two faults cost about 56 CPU-minutes there, so the move saves about 42 CPU-minutes of CI. That is an estimate, since the patched blocks benches of that run were not timed one by one. The faults have not yet been planted on these benches by a whole sign-off run.
