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

Synthesis maps to regular-threshold cells only. In the routed block of run G (Results) 45 cells are
SLVT: the six flops of the two prescaler loops (prescale[1:0] and the gate synchroniser's last stage of
each counter) and 39 gates and buffers, most of them in the clock trees. The integer-mode block of the
signoff sim run had 20. POST_CTS_TCL sets
::clock_tree_built, reads the constraints again from HEBILOCK_SDC (SDC_FILE is unset in that step),
propagates the clocks, repairs setup and hold and legalises the placement.

## Constraints

The constraints are in ps and fF, as the kit's Liberty is.

| Item | Value |
|---|---|
| clk, the reference | 4000 ps |
| fcnt, on its port | 222 ps, the 4.5 GHz of count_div2 at the fast corner (doc/logic.md) |
| count_rising, count_falling | generated from fcnt at each upper_clock flop, edges 1 5 9 and 2 6 10, made once the tree is built |
| fdiv, on its port | 3750 ps, the modulator's shortest cycle, 45 sixths of a 2 GHz ILFD period |
| uncertainty | 20 ps on every clock |
| clock groups | clk, fcnt with the count clocks, and fdiv asynchronous to each other, in one named group |
| rst_n | false path, the release is synchronised inside |
| input delay | 800 ps from clk on the APB inputs, 1000 ps from fdiv on sign |
| output delay | 1000 ps to clk on the outputs of the reference domain, 2000 ps to fdiv on value, phase_step and trims |
| driving cell | BUFx2 on every input but the clocks |
| load | 2 fF on every output |
| derate | 0.95 early, 1.05 late |

The tree builder crashes on a generated clock at a divider's own output, so the count clocks exist
only when ::clock_tree_built is set, after the tree. The clock group is named, so that reading the
file again after the tree replaces the group that the first reading made, count clocks included. The
counts cross to the reference domain only when their gate has been closed for two reference cycles,
and the gate, clear and reset enter the count domain through a synchroniser or while it cannot move
(doc/logic.md), which is why the domains are not timed against each other. The fdiv domain averages the
reference's 250 MHz. It takes its settings from reference flops held still behind a request toggle
until it acknowledges them, the window gate and the lock state through synchronisers, and hands back
the window sums and the trims in flops held still behind a synchronised toggle (doc/logic.md), so it
too is a group of its own. The divider takes value and phase_step at its next output edge and needs
them half a reference period before it, hence the output delay of 2000 ps.

## Results

Run G is `make flow` (build/flow, one thread a tool) on the RTL with the fractional mode, with the
constraints above. The signoff sim column is the flow bench under `signoff sim signoff/hebilock.toml
flow` on the integer-mode RTL before it, with two threads a tool, whose slacks, cells and areas run F
(build/flow_f, one thread) repeated. All are layout figures with OpenRCX parasitics.

| Figure | Run G, fractional RTL | signoff sim, integer RTL |
|---|---|---|
| setup slack, slow corner | 5.7 ps | 26.4 ps |
| setup slack, fast corner | 102.1 ps | 112.6 ps |
| hold slack, slow corner | 54.2 ps | 55.4 ps |
| hold slack, fast corner | 18.4 ps | 20.0 ps |
| route violations | 0 | 0 |
| cells (without taps, ties and fillers) | 11,931 | 6,568 |
| flops | 1,444 | 642 |
| cell area | 1,564.4 µm² | 807.8 µm² |
| core area | 3,261.0 µm² | 1,711.0 µm² |
| CPU time | 1,743 s | 1,230 s |

In run G the worst setup path is still the falling counter's loop from its gate synchroniser into
prescale[0] on the 222 ps fcnt clock, and the worst hold path a bit of the running sum of divide values
from its one-edge-old copy into its two-edge-old copy in the fdiv domain. The fdiv domain's setup paths
have more than 3 ns of slack.

| Step | CPU s, run G | CPU s, signoff sim | CPU s, run F |
|---|---|---|---|
| synthesis | 28 | 22 | 21 |
| floorplan | 37 | 37 | 34 |
| placement | 77 | 75 | 58 |
| clock tree and repair | 35 | 31 | 23 |
| global routing | 53 | 50 | 38 |
| detailed routing | 1,478 | 976 | 891 |
| fill | 7 | 8 | 7 |
| timing at both corners, make and the script | 28 | 31 | 28 |
| whole flow | 1,743 | 1,230 | 1,100 |

The architecture gives the flow 10 CPU-minutes. With the fractional mode it takes 29, and detailed
routing 85% of it, as the block has nearly twice the cells (doc/failures/flow-cpu.md). Run G took 29.1
minutes of wall time on a machine shared with other runs.

## Planted fault

tests/faults/flow_count_period_units.patch writes the fcnt period in ns, 0.222, in the constraints
that the kit takes in ps. The flow bench under `signoff sim` on a patched copy gave a setup slack of
-531.5 ps at the slow corner and -290.0 ps at the fast one, so the row flow_setup_slack failed, with
hold slack 0.9 ps, no route violation and 1,505 CPU-s (layout).

![Routed hebilock_ctrl, layout](plots/flow_layout.png)

flow/image.py drew the picture from the routed DEF of run G with the kit's LEF
abstracts, so it shows pins, wires and power straps, and not the cells' insides.

The flow bench in the sign-off run of .ci/run on a clean clone of commit d6332f7, whose RTL differs
from run G's only in how the two fraction status bits clear, gave a setup slack of 7.6 ps and a hold
slack of 18.4 ps, the worst of the slow and fast corners with the 5% derate, and 0 route violations,
in 2,314 CPU-seconds with one thread at the sign-off's load of about 8 (layout).
