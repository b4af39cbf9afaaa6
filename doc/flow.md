# Logic flow

hebilock_ctrl goes through the stock OpenROAD-flow-scripts flow of $FLOW_HOME on the ASAP7 kit by one
script, flow/run.py. It synthesises the RTL of rtl/ (the register package first) with Yosys and its
read_slang front end, then floorplans, places, builds the clock tree and routes. It then times the
routed block once at each corner with that corner's Liberty alone, parasitics extracted by OpenRCX
from the routed wires and the 5% derate of the constraints, as sign-off does. `make flow` runs it in
build/flow and draws doc/plots/flow_layout.png. Under `signoff sim` the flow bench runs it in
$SIGNOFF_DIR. Nothing is written under $FLOW_HOME.

The script prints three figures, each the worst of the slow and fast corners.

| Figure | Meaning | Limit |
|---|---|---|
| setup_slack_ns | worst setup slack, ns | at least 0 |
| hold_slack_ns | worst hold slack, ns | at least 0 |
| route_violations | violations left after detailed routing | 0 |

It also prints each step's CPU time, each corner's slacks, the cell count and areas, and flow_cpu_s,
the CPU time of every process that it started. A step that fails, a timing log without exactly one
result line, a slack that disagrees with the timer's own report, a missing corner or routing metrics
without the violation count stop the script with an error and no figures (tests/test_flow.py).

## Configuration

flow/config.mk holds the flow's variables, flow/constraint.sdc the constraints and flow/post_cts.tcl
the repair after the clock tree.

| Variable | Value | Reason |
|---|---|---|
| CORNER | WC | synthesis at the slow corner |
| CORNERS | slow fast | repair at both corners |
| SLOW_LIB_FILES, FAST_LIB_FILES | WC and BC NLDM Liberty, RVT and SLVT | the repair swaps SLVT cells into the fcnt prescaler |
| CORE_UTILIZATION, PLACE_DENSITY | 45, 0.60 | |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 1, 1 | pin access of global routing in 15 CPU-s instead of 90 |
| HOLD_SLACK_MARGIN | 20 ps | the flow's mixed-corner latencies differ from the single-corner timing |
| SKIP_CTS_REPAIR_TIMING | 1 | the repair after the tree runs in POST_CTS_TCL |
| GPL_TIMING_DRIVEN, GPL_ROUTABILITY_DRIVEN | 0, 0 | run time |
| SKIP_INCREMENTAL_REPAIR, SKIP_LAST_GASP | 1, 1 | run time |
| DETAILED_ROUTE_ARGS | -no_pin_access -droute_end_iter 10 | the router reuses global routing's access points, and stops after 10 iterations |

Synthesis maps to regular-threshold cells only. In the routed block of the signoff sim run 20 cells
are SLVT: the six flops of the two prescaler loops (prescale[1:0] and the gate synchroniser's last
stage of each counter), four gates and ten dummy loads of the clock tree. POST_CTS_TCL sets
::clock_tree_built, reads the constraints again from HEBILOCK_SDC (SDC_FILE is unset in that step),
propagates the clocks, repairs setup and hold and legalises the placement.

## Constraints

The constraints are in ps and fF, as the kit's Liberty is.

| Item | Value |
|---|---|
| clk, the reference | 4000 ps |
| fcnt, on its port | 222 ps, the 4.5 GHz of count_div2 at the fast corner (doc/logic.md) |
| count_rising, count_falling | generated from fcnt at each upper_clock flop, edges 1 5 9 and 2 6 10, made once the tree is built |
| uncertainty | 20 ps on every clock |
| clock groups | clk asynchronous to fcnt and the count clocks, in one named group |
| rst_n | false path, the release is synchronised inside |
| input delay | 800 ps from clk on the APB inputs |
| output delay | 1000 ps to clk on every output |
| driving cell | BUFx2 on every input but the clocks |
| load | 2 fF on every output |
| derate | 0.95 early, 1.05 late |

The tree builder crashes on a generated clock at a divider's own output, so the count clocks exist
only when ::clock_tree_built is set, after the tree. The clock group is named, so that reading the
file again after the tree replaces the group that the first reading made, count clocks included. The
counts cross to the reference domain only when their gate has been closed for two reference cycles,
and the gate, clear and reset enter the count domain through a synchroniser or while it cannot move
(doc/logic.md), which is why the domains are not timed against each other.

## Results

The flow bench under `signoff sim signoff/hebilock.toml flow` with two threads a tool (layout, OpenRCX
parasitics) gave these figures, and run F (build/flow_f, one thread, the same configuration) gave the
same slacks, cells and areas. The bench now gives each tool one thread, as run F did, because a
command bench runs on one core.

| Figure | signoff sim |
|---|---|
| setup slack, slow corner | 26.4 ps |
| setup slack, fast corner | 112.6 ps |
| hold slack, slow corner | 55.4 ps |
| hold slack, fast corner | 20.0 ps |
| route violations | 0 |
| cells (without taps, ties and fillers) | 6,568 |
| flops | 642 |
| cell area | 807.8 µm² |
| core area | 1,711.0 µm² |
| utilisation | 47.2% |
| CPU time | 1,230 s |

| Step | CPU s, signoff sim | CPU s, run F |
|---|---|---|
| synthesis | 22 | 21 |
| floorplan | 37 | 34 |
| placement | 75 | 58 |
| clock tree and repair | 31 | 23 |
| global routing | 50 | 38 |
| detailed routing | 976 | 891 |
| fill | 8 | 7 |
| timing at both corners, make and the script | 31 | 28 |
| whole flow | 1,230 | 1,100 |

The architecture gives the flow 10 CPU-minutes, and it takes 18 to 21. Detailed routing takes 79 to
81% of it (doc/failures/flow-cpu.md).

## Planted fault

tests/faults/flow_count_period_units.patch writes the fcnt period in ns, 0.222, in the constraints
that the kit takes in ps. The flow bench under `signoff sim` on a patched copy gave a setup slack of
-531.5 ps at the slow corner and -290.0 ps at the fast one, so the row flow_setup_slack failed, with
hold slack 0.9 ps, no route violation and 1,505 CPU-s (layout).

![Routed hebilock_ctrl, layout](plots/flow_layout.png)

flow/image.py drew the picture from the routed DEF of the signoff sim run with the kit's LEF
abstracts, so it shows pins, wires and power straps, and not the cells' insides.
