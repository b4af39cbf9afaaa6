# Calibration logic

hebilock_ctrl is synthesisable SystemVerilog in rtl/, clocked by the 250 MHz reference. It starts the
bias, picks the band by a binary search on a frequency count, measures the oscillator gain by counting
at two forced control voltages, sets the pump current from that gain and the ratio, releases the loop
and watches the lock. Software controls it through a small APB register block (doc/registers.md).

| Module | Function |
|---|---|
| hebilock_ctrl | top level, the ports below |
| hebilock_reset_sync | asynchronous reset with release after two reference edges |
| hebilock_registers | APB registers, the start pulse and the pump table |
| hebilock_sequencer | start-up sequence, band search, failure checks, lock detection |
| hebilock_counter | count windows in the reference domain and the two fcnt counters |
| hebilock_edge_counter | fcnt domain counter with its gate synchroniser |
| hebilock_trim | pump code from the gain counts |
| hebilock_registers_pkg | addresses, fields, reset values and sequence constants |

The register source is rtl/registers.toml. `python3 scripts/registers.py` writes the package
rtl/hebilock_registers_pkg.sv and doc/registers.md from it, and `--check` fails when either differs
from the source.

## Ports

| Port | Direction | Use |
|---|---|---|
| clk, rst_n | in | reference clock, asynchronous reset with synchronised release |
| fcnt | in | f_osc/2 from count_div2 |
| psel, penable, pwrite, paddr[5:0], pwdata[15:0] | in | APB register access |
| prdata[15:0], pready, pslverr | out | APB response |
| en, cal, pfd_en, band[4:0], ratio[2:0], icp[3:0], force_lo, force_mid, force_hi | out | analog controls |
| locked, lock_lost | out | status, also in the registers |

Every analog control comes straight from a flop of the reference domain.

## Start and ratio changes

Calibration never starts at reset release. Reset leaves the bias off (en low), the detector disabled,
locked clear and the ratio output at code 4. Software writes the pump table and the ratio register and
then writes 1 to the start bit of the control register. Start latches the ratio, clears locked,
lock_lost and the failure flags, disables the detector, stops any count window in progress and runs
the whole sequence from bias start. A ratio write takes effect only at the next start, so the divider
never changes its modulus under a running loop. A start from lock keeps en high. After lock_lost the
logic keeps its codes and the detector running, raises the status bit and waits for software, which
restarts by writing start again.

## Sequence

The sequencer sets each control in the transition into its step, and the settling count starts at
that edge. A count window opens one cycle after the settling ends, stays open for the counting cycles,
and is read two cycles after it closes. A step therefore takes its settling and counting cycles and
three more.

| Step | Controls | Cycles |
|---|---|---|
| bias start | en, cal | 25 |
| force v_mid | force_mid, band 16 | 24 |
| band search, five trials | force_mid, trial band | 5 × (8 + 16 + 3) |
| neighbouring band | force_mid, the other band of the pair | 8 + 16 + 3 |
| gain count at v_trim_lo | force_lo | 24 + 128 + 3 |
| gain count at v_trim_hi | force_hi | 24 + 128 + 3 |
| trim during force v_mid | force_mid | 43 |
| release and acquire | pfd_en, lock windows | 32 + 4 each |

Start to release takes 564 reference cycles (2.256 µs). The trim result is ready 42 cycles after the
second gain count, so the last v_mid step lasts 43 cycles in place of 24.

### Band search

Band 0 is the fastest band. The search counts rising fcnt edges over 16 cycles against 16·M, with
vctrl forced to v_mid. Each of the five trials sets the next bit of the code below those already
decided, and keeps it when the count reaches the target, so the result is the slowest band that still
reaches the target. The band next to it on the slow side (band 30 when the result is 31) is then
counted, and the band of the pair whose count lies nearer 16·M is kept, the first counted on a tie.
The end codes 0 and 31 pass through the same pair rule, and the search itself never fails.

### Gain and trim

The oscillator is counted on both edges of fcnt over 128 cycles with vctrl forced to v_trim_lo
(0.42·VDD) and then v_trim_hi (0.58·VDD). The difference Δ of the two counts is the gain over the
forced step of 0.16·VDD, Kvco = Δ·f_ref/(128 × 0.16·VDD).

The loop's unity-gain frequency is held at fc = Icp·R1·Kvco/(2π·N) = 7.75 MHz with N = 2·M. The pump
current is Icp = g·I0, where g is the pump table entry of the code and I0 the current of code 0. Both
I0·R1 and the forced step scale with VDD, so the supply drops out and the code needs

g = c·M/Δ, with c = 4π × 128 × 0.16 × fc·VDD/(I0·R1·f_ref).

With the pump's code 0 current of 21.6 µA at tt (doc/pump.md) and R1 = 7.6 kΩ (doc/loop.md),
I0·R1/VDD is 0.2345 and c is 34.0. The trim_constant register holds c with eight fractional bits and
resets to 34.0. The trim module divides c·M by Δ in 24 cycles (restoring division, one quotient bit a
cycle) and then compares the quotient with the 16 table entries, one a cycle, keeping the entry of
least distance and the lower code on a tie. The table entry nearest c·M/Δ is the one of least relative
bandwidth error, because that error is g/(c·M/Δ) − 1.

### Failure

Calibration fails only in the step after the second gain count. The failure raises calibration_failed
with one cause bit, claims no lock and holds the oscillator at v_mid in the chosen band with the
detector off (state failed) until the next start.

| Cause | Condition |
|---|---|
| gain_implausible | Δ below 24 or above 480 counts, that is below 0.42 GHz/V or above 8.4 GHz/V at 0.7 V |
| out_of_reach | 256·M lies below the low count extrapolated to 0.30·VDD, count_lo − 0.75·Δ, or above the high count extrapolated to 0.70·VDD, count_hi + 0.75·Δ |

The extrapolation is linear. The rings' tuning curves are convex, so the straight line through the two
gain points lies below the curve at both ends of the control range. At 0.70·VDD that errs towards a
flag, and at 0.30·VDD towards a pass.

### Lock detection

After release, windows of 32 cycles count rising fcnt edges against 32·M. Two windows in a row within
one count set locked. Once locked, a window off by more than two counts clears locked and sets
lock_lost. When 20 windows (2.9 µs) pass after release without lock, lock_lost is set as well. Because
fcnt comes from count_div2 on the oscillator, an ILFD that stops dividing by two shows as an fcnt count
away from 32·M while fdiv stays locked to the reference.

## Counter and clock domains

The fcnt counter is a clock domain of its own, at up to 4.5 GHz at the fast corner. Two copies count
the rising and the falling edges of fcnt, the second clocked by the inverted fcnt. Each has a
two-flop synchroniser on its gate, a 2-bit synchronous prescaler clocked by fcnt, and a 13-bit upper
count clocked by the prescaler's top bit, so only the prescaler runs at the full fcnt rate.

The reference domain drives three signals into the fcnt domain, all from flops: the gate, the clear and
the reset. The counts cross the other way without synchronisers. They are captured only when the gate
has been closed for two reference cycles, when they no longer move, and the clear rises one cycle after
the capture. The clear acts on the counters' asynchronous inputs and is released while the gate is
closed, when the counters cannot move. The flow must treat the fcnt domain as a clock of its own, with
the paths from the counts to the capture flops, from the gate to its first synchroniser flop and from
the clear to the counters excluded from single-cycle timing. Below about 400 MHz on fcnt the last
edges of a window can still reach the count at the capture, so the counts then read wrong. An
oscillator that slow lies far outside every band's range.

## Reset

rst_n resets every flop asynchronously through hebilock_reset_sync, whose output rises two reference
edges after rst_n. The fcnt counters are cleared by the clear flop, which resets to 1. Nothing in
rtl/ has an initial block or a latch.

## Verification

### Logic bench

`python3 scripts/logic_bench.py` builds the bench in Icarus (iverilog -g2012) and runs every case in
turn. The bench tests/logic/tb_hebilock.sv closes the logic's loops around the real-number model
core_model of model/, which reads the parameter file given by +model_params. It writes the pump table
from the file's pump_table records as the bring-up code does, writes the ratio and starts. Each case
prints one line, PASS or FAIL with its reasons. A failing case stays in the list and counts as a miss.
The command exits non-zero when iverilog or vvp is missing or fails, or when a case prints no verdict.
`--standin` closes the loops around the bench's own small behavioural core (tests/logic/core_standin.sv)
in place of the model, which the bench's tests use because it runs about ten times faster.

Every case first checks that a ratio code of 5, a write to status, an odd address and a reserved
address are refused with pslverr, that the refused ratio write left the register unchanged, and that
a pump table entry reads back what was written. A case that must lock then checks the following.

- Lock is declared within 8 µs of start, with no failure flag and no lock_lost, and the ratio output
  equals the code written.
- The chosen band's frequency at v_mid lies within two counts of 16 cycles (62.5 MHz) of the nearest
  band's distance to the target.
- band_count and the two gain counts lie within 2% of the counts that the parameter file's band curve
  gives.
- The pump code is the table entry nearest c·M/Δ, recomputed in real numbers from the registers.
- The mean fcnt frequency over the next 0.2 µs lies within one count in 32·M of M·f_ref, and locked
  holds through it.
- Bias start took 25 cycles, six search windows of 16 cycles and two gain windows of 128 cycles were
  counted, every search window after the first settled exactly 8 cycles, each gain window 24, and the
  last v_mid step held at least 24 cycles.

| Case | Parameter set | Must |
|---|---|---|
| cold_{tt,ss,ff}_ratio{0..4} | model_params_tt.txt, _ss, _ff | lock at each ratio |
| unreachable | every band at 0.6 of tt | end with calibration_failed, claim no lock, stop |
| ratio_change | tt | lock at ratio 0, keep the ratio output through a ratio write, then lock at ratio 4 after a new start without reset, with no lock_lost |
| band_shift | band k of tt given band k+1's frequencies | lock in the band one lower than at tt |
| band0_between | ss scaled so that 6.0 GHz lies between band 0 at 0.50 and 0.70·VDD | lock at ratio 4 in band 0 with no flag |
| band0_beyond | ss scaled so that band 0 reaches 5.85 GHz at 0.70·VDD | flag at ratio 4, claim no lock, stop |
| band31_between | ff scaled so that 4.0 GHz lies between band 31 at 0.30 and 0.50·VDD | lock at ratio 0 in band 31 with no flag |
| band31_beyond | ff scaled so that band 31 runs at 4.15 GHz at 0.30·VDD | flag at ratio 0, claim no lock, stop |
| ilfd_outside | tt with the ILFD's input 11% above twice its free-running frequency | never lock, end with lock_lost or the flag |

The three corner sets are hand-made from the schematic figures in doc/rings.md, doc/pump.md and
doc/loop.md until the blocks bench writes them, as their first lines say. Their bands 1 to 30 are
interpolated between the measured bands 0 and 31. The changed sets are written from the corner sets by
`python3 scripts/logic_bench.py --write-cases`, and each first line says from what and how.

The command prints these figures for signoff.

| Figure | Row | Meaning |
|---|---|---|
| failures | logic_bench | cases that failed |
| cal_fail_flagged | logic_cal_fail | 1 when the unreachable case ends with the flag set and no lock claimed |
| reset_unknown_outputs | logic_reset | outputs seen unknown in the reset test |
| cases, logic_cpu_s | | cases run, CPU time of the command and its simulations |

### Results

The figures below come from one run of the bench through `signoff sim signoff/hebilock.toml logic`,
with the RTL of rtl/ and the model core_model of model/ as merged last, on the hand-made corner sets.
They are model figures, with no transistor or layout in the loop. Lock is the time from the start
write to locked, two lock windows after lock is reached, which is not the specification's lock time to
100 ppm. Every case passed, and the run took 157 CPU-seconds on a machine with a load of about 9 on 8
cores.

| Corner set | Ratio | Band | Pump code | Lock (µs) |
|---|---|---|---|---|
| tt | 0, 1, 2, 3, 4 | 17, 13, 9, 7, 5 | 5, 5, 5, 5, 5 | 2.69, 2.69, 2.69, 2.55, 2.69 |
| ss | 0, 1, 2, 3, 4 | 10, 7, 5, 3, 2 | 5, 5, 5, 5, 6 | 2.69, 2.69, 2.69, 2.69, 2.69 |
| ff | 0, 1, 2, 3, 4 | 25, 19, 15, 11, 8 | 4, 4, 4, 4, 4 | 2.69, 2.69, 2.69, 2.69, 2.69 |

| Case | Outcome |
|---|---|
| unreachable | calibration_failed and out_of_reach set, no lock, stopped in state failed |
| ratio_change | band 17 and code 5 at ratio 0, then band 5 and code 5 at ratio 4, each locked at 2.69 µs |
| band_shift | band 4 in place of 5, code 5, locked at 2.69 µs |
| band0_between | band 0, code 6, no flag, locked at 2.69 µs |
| band0_beyond | calibration_failed and out_of_reach set, no lock |
| band31_between | band 31, code 4, no flag, locked at 2.55 µs |
| band31_beyond | calibration_failed and out_of_reach set, no lock |
| ilfd_outside | no lock, lock_lost set 5.15 µs after start when the acquisition limit ran out |

### Reset test

tests/logic/tb_reset.sv asserts rst_n with the reference clock stopped and checks every output, then
releases it on a running clock, checks again, reads all 64 addresses and checks once more. It prints
the number of output ports seen with an x or z bit.

### Planted fault

tests/faults/band_search_farther.patch makes the band search keep the farther band of the pair.
Applied to a copy of the project, it made 12 of the 23 cases fail around the model, among them 8 of
the 15 cold starts and band0_between, which then flagged its calibration. The bench's tests repeat it
on one cold start with the stand-in.

### Synthesis

Yosys 0.69 read the RTL with read_slang and synthesised hebilock_ctrl to its generic cells
(`make logic-synth`). It reported no latch, no problem from its check pass and 4,331 cells, 610 of them
flops. Synthesised alone, the registers take 1,462 cells, the trim 1,340, the sequencer 1,251 and the
counter 284. Verilator 5.046 lints the RTL with -Wall and gives no warning other than for package
parameters that no module uses. The OpenROAD flow on the kit's cells has not been run.
