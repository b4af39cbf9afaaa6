# Flow over its CPU budget

The flow takes 1,100 to 1,230 CPU-seconds against the architecture's 10 minutes, and detailed routing
takes 800 to 980 of them (flow/run.py, layout). Its first iteration alone routes the 6,500 cells with
about 1,250 to 1,570 violations in 290 to 340 CPU-s, and three to five more iterations clear them.

| Run | Change | Detailed routing, CPU s | Whole flow, CPU s |
|---|---|---|---|
| 1 | stock settings, utilisation 45%, two threads | 950, with its own pin access of 91 | 1,252 |
| B | ABC's area script, utilisation 30%, placement neither timing- nor routability-driven, no repair after global routing, the router reusing global routing's access points, one thread | 816 | not timed, its netlist was of an earlier RTL that the constraints no longer fit |
| E | as B without ABC's area script at utilisation 45%, SLVT cells offered to the repair | 803 | stopped at the fill step (doc/failures/flow-slvt-fillers.md) |
| F | as E with one site of padding on each side of every cell | 891 | 1,100 |
| signoff sim | as F, two threads | 976 | 1,230 |
| G | as F, with the fractional mode's RTL, 11,931 cells and 1,444 flops | 1,478 | 1,743 |

Lower utilisation made the first iteration slower, not faster (337 CPU-s against 300). Reusing the
access points saved the router's 91 CPU-s. Padding cut global routing's pin access from 90 to 15
CPU-s but routing took 88 CPU-s more. Placement without timing- or routability-driven modes saved 25
CPU-s. ABC's area script took only about 140 of 6,300 cells away (runs A and B), so it was not kept.

Still open. The routed block holds 6,568 cells, 642 of them flops with an asynchronous set and reset,
the only asynchronous flop of the kit, each with five pins, and the router's first iteration alone
takes half of the budget.

With the fractional mode the logic holds 9,758 cells after generic synthesis and 11,931 routed, with
1,444 flops, and the flow took 1,743 CPU-s in `make flow` and 2,314 CPU-s as the flow bench in the
sign-off run of .ci/run on a clean clone of commit d6332f7 (layout, doc/flow.md). Detailed routing
took 1,478 and 1,889 s of them. The flow fault reruns the whole flow, so the flow now costs CI about
77 CPU-minutes and is the largest share of the run's 246 (signoff/pending ci_cpu). No change to the
flow was tried on the fractional logic.
