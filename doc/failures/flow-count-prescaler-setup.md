# Count prescaler setup at the slow corner

The first routed run of hebilock_ctrl (run 1 of flow/run.py, layout, OpenRCX parasitics) missed setup
by 12.2 ps at the slow corner with the 5% derate, from prescale[0] to prescale[1] of the rising counter
on the 222 ps fcnt clock. The asynchronous set and reset flop (DFFASRHQNx1, the kit's only flop with
an asynchronous clear) took 112 ps from clock to output, its setup 29 ps, and the binary carry a NOR
and an XNOR of 69 ps between them.

The attempts, each checked after the clock tree by the flow's repair and then by the per-corner timing:

| Attempt | Result |
|---|---|
| prescaler in Gray code, no carry | the top bit also clocked the thirteen upper flops and drove 11.3 fF at 183 ps slew, so its loop missed by 64 to 105 ps |
| upper count on a flop of its own, upper_clock, the inverse of the top bit, enabled like the prescaler | the synchroniser's output into six gates and the RVT flops left 32 ps of setup missing |
| SLVT cells offered to the repair, which swapped four of them into the loops | setup met, but hold missed by 16 ps in the flow's repair at upper_clock, whose output fed its own hold path and was a clock source too |
| upper_clock takes its next state from the prescaler alone and drives clock pins only | setup 26.4 ps at the slow corner, hold 20.0 ps at the fast corner (run F) |

The logic bench passes on the last RTL with no failure, 23 cases and the reset test with no unknown
output (scripts/logic_bench.py, 56.8 CPU-s, and signoff sim signoff/hebilock.toml logic, 66.5 CPU-s),
and Verilator's lint gives no warning but for unused package parameters.
