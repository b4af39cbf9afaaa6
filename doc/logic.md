# Calibration logic

hebilock_ctrl is synthesisable SystemVerilog in rtl/, clocked by the 250 MHz reference. It starts the
bias, picks the band by a binary search on a frequency count, measures the oscillator gain by counting
at two forced control voltages, sets the pump current from that gain and the ratio, releases the loop
and watches the lock. In fractional mode a modulator in a domain clocked by fdiv sets the divide value
of every reference cycle, and a background calibration trims the six ILFD phases of the divider.
Software controls it through a small APB register block (doc/registers.md).

| Module | Function |
|---|---|
| hebilock_ctrl | top level, the ports below |
| hebilock_reset_sync | asynchronous reset with release after two reference edges |
| hebilock_registers | APB registers, the start pulse and the pump table |
| hebilock_sequencer | start-up sequence, band search, failure checks, lock detection |
| hebilock_counter | count windows in the reference domain and the two fcnt counters |
| hebilock_edge_counter | fcnt domain counter with its gate synchroniser |
| hebilock_trim | pump code from the gain counts |
| hebilock_fraction | fdiv domain, its crossings and the running sum of divide values |
| hebilock_modulator | MASH 1-1-1 modulator, value and phase_step |
| hebilock_phase_calibration | phase-trim calibration |
| hebilock_registers_pkg | addresses, fields, reset values and sequence constants |

The register source is rtl/registers.toml. `python3 scripts/registers.py` writes the package
rtl/hebilock_registers_pkg.sv, doc/registers.md and the C header sw/hebilock_registers.h from it, and
`--check` fails when any of them differs from the source.

## Ports

| Port | Direction | Use |
|---|---|---|
| clk, rst_n | in | reference clock, asynchronous reset with synchronised release |
| fcnt | in | f_osc/2 from count_div2 |
| fdiv | in | divider output, the clock of the fdiv domain |
| sign | in | sampling flip-flop beside the detector, 1 when the reference edge came first |
| psel, penable, pwrite, paddr[5:0], pwdata[15:0] | in | APB register access |
| prdata[15:0], pready, pslverr | out | APB response |
| en, cal, pfd_en, band[4:0], icp[3:0], force_lo, force_mid, force_hi | out | analog controls |
| value[3:0], phase_step[2:0] | out | whole ILFD periods (7 to 12) and sixths (0 to 5) of the next divider cycle |
| trims[41:0] | out | six 7-bit phase trims, phase a in bits 7a+6 to 7a, 0.5 ps a code |
| locked, lock_lost | out | status, also in the registers |

Every analog control comes straight from a flop of the reference domain, and value, phase_step and
trims from flops of the fdiv domain.

## Start and ratio changes

Calibration never starts at reset release. Reset leaves the bias off (en low), the detector disabled,
locked clear, value at 12, phase_step at 0 and every trim at 64. Software writes the pump table, the
fraction and the ratio register with its code and mode, and then writes 1 to the start bit of the
control register. Start latches the ratio, the fraction and the mode, clears locked, lock_lost and the
status flags, disables the detector, stops any count window in progress, restarts the modulator and
runs the whole sequence from bias start. A ratio or mode write takes effect only at the next start, so
the divider never changes its modulus under a running loop. A write of the fraction while locked in
fractional mode is the one exception (Change of the fraction). A start from lock keeps en high. After lock_lost the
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
| trim during force v_mid | force_mid | 45 |
| release and acquire | pfd_en, lock windows | 32 + 4 each |

Start to release takes 566 reference cycles (2.264 µs). The trim result is ready 44 cycles after the
second gain count, so the last v_mid step lasts 45 cycles in place of 24.

### Band search

In what follows N = M + F/65536 is the ratio of fcnt to the reference, with F = 0 in integer mode.
The logic holds N with 16 fractional bits, as the bit pattern {M, F}, and every target below is exact
in that fixed point.

Band 0 is the fastest band. The search counts rising fcnt edges over 16 cycles against 16·N, with
vctrl forced to v_mid. Each of the five trials sets the next bit of the code below those already
decided, and keeps it when the count reaches the target, so the result is the slowest band that still
reaches the target. The band next to it on the slow side (band 30 when the result is 31) is then
counted, and the band of the pair whose count lies nearer 16·N is kept, the first counted on a tie.
The count with twelve fractional bits appended is compared with {M, F}, which is 16·N in that format.
The end codes 0 and 31 pass through the same pair rule, and the search itself never fails.

### Gain and trim

The oscillator is counted on both edges of fcnt over 128 cycles with vctrl forced to v_trim_lo
(0.42·VDD) and then v_trim_hi (0.58·VDD). The difference Δ of the two counts is the gain over the
forced step of 0.16·VDD, Kvco = Δ·f_ref/(128 × 0.16·VDD). That is the chord between the taps, the
slope at v_mid on a quadratic curve. The loop locks where the band meets the target, anywhere from
about 0.42 to 0.55·VDD, and the rings' tuning curves are convex, so the slope there differs from the
chord by up to 11% at ss (doc/failures/bandwidth-stack-ss.md).

The trim therefore takes the gain count at the lock point,

Δ_lock = Δ·(1 + κ·x), with x = (512·N − count_lo − count_hi)/Δ,

where x is the lock point's place above v_mid in units of half the tap step, interpolated linearly
between the two counts (512·N is twice the count of the target frequency), and κ is the rise of the
gain from v_mid to v_trim_hi relative to the gain at v_mid. κ is a property of the ring's control
devices. The gain_curvature register holds it with eight fractional bits and resets to 20 (0.078),
the mean over all 32 bands of the typical characterisation. The ss and ff bands give 0.097 and 0.050,
so a lock point one half step from v_mid leaves up to 2% of gain error at ss and 3% at ff.

The pump current is Icp = g·I0, where g is the pump table entry of the code and I0 the current of
code 0. Both I0·R1 and the forced step scale with VDD, so the supply drops out and the code needs

g = c·N/Δ_lock, with c = 4π × 128 × 0.16 × f_u·VDD/(I0·R1·f_ref),

which puts Icp·R1·Kvco/(2π·2N) at f_u. f_u is not the unity-gain frequency itself, because C2 and C3
take part of the pump current near the crossover. With the typical filter the loop's unity gain is
7.75 MHz for f_u = 8.08 MHz.

I0 is the current of code 0 as the loop filter takes it, not as a held output draws it. During a pulse
the pump's output moves with the filter, and the pump then gives the filter only about three quarters
of the charge of its held currents, 0.763 of it at code 0 at tt (doc/pump.md,
doc/failures/blocks-filter-charge.md). A constant taken from the held current of 20.13 µA put the loop's
unity gain about a quarter below its aim. With the filter's code 0 current of 15.35 µA and R1 of the
typical characterisation c is 49.92. The trim_constant register holds c with eight fractional bits and
resets to 0x31EA (12778). Both reset values are computed by model/loop.py from
tests/cases/model_params_tt.txt, whose pump records are the filter's currents, and a unit test holds the
registers to them. The pump table holds each code over code 0, in which the share cancels but for its
fall of about 1% over six codes, so the table keeps the held currents' ratios.

The trim module forms Δ_lock in quarter counts, with the product κ·(512·N − count_lo − count_hi)
rounded, and holds it between one quarter and 2^17 − 1 quarters. The offset 512·N − count_lo − count_hi
is formed with seven fractional bits, in which 512·N is {M, F}, so that with F = 0 the rounding is the
integer mode's own. It then divides c·N by Δ_lock in 26 cycles (restoring division, one quotient bit a
cycle) and compares the quotient with the 16 table entries, one a cycle, keeping the entry of least
distance and the lower code on a tie. The product c·N is formed one bit of N a cycle, 21 cycles, and
formed again whenever it is done, and a start that finds the product older than its operands waits for
the next one. The product's lowest ten bits are dropped before the division, which leaves the truncated
quotient as it is. The table entry nearest c·N/Δ_lock is the one of least relative bandwidth error,
because that error is g/(c·N/Δ_lock) − 1.

### Failure

Calibration fails only in the step after the second gain count. The failure raises calibration_failed
with one cause bit, claims no lock and holds the oscillator at v_mid in the chosen band with the
detector off (state failed) until the next start.

| Cause | Condition |
|---|---|
| gain_implausible | Δ below 24 or above 480 counts, that is below 0.42 GHz/V or above 8.4 GHz/V at 0.7 V |
| out_of_reach | 256·N lies below the low count extrapolated to 0.30·VDD, count_lo − 0.75·Δ, or above the high count extrapolated to 0.70·VDD, count_hi + 0.75·Δ |

The extrapolation is linear. The rings' tuning curves are convex, so the straight line through the two
gain points lies below the curve at both ends of the control range. At 0.70·VDD that errs towards a
flag, and at 0.30·VDD towards a pass.

### Lock detection

After release, windows of 32 cycles count rising fcnt edges. The detector compares six times the
count with the expected count in sixths of an ILFD period, 192·M in integer mode and the sum of the
divide values over the window in fractional mode (Lock windows in fractional mode). Two windows in a row
within one count (six sixths) set locked. Once locked, a window off by more than two counts (twelve
sixths) clears locked and sets lock_lost. When 20 windows (2.9 µs) pass after release without lock, lock_lost is set as well. Because
fcnt comes from count_div2 on the oscillator, an ILFD that stops dividing by two shows as an fcnt count
away from 32·M while fdiv stays locked to the reference.

## Fractional mode

In fractional mode (ratio.mode = 1) the output is 2·(M + F/65536)·f_ref, with M = 8 to 11 and F from the
fraction register, or M = 12 and F = 0. The divider counts whole ILFD periods and advances its clock
phase by sixths of an ILFD period, so each reference cycle takes D sixths, D = 6·value + phase_step. The
modulator, the running sum of D and the phase-trim calibration run in a clock domain of their own,
clocked by fdiv. In integer mode the same domain drives value = M and phase_step = 0 and leaves the
trims alone.

### Modulator

hebilock_modulator is the third-order MASH 1-1-1 of the shared interface, on sixths. K = 6·F has 19 bits,
its top three bits are the whole sixths I (0 to 5) and its low 16 bits the fraction f. Three 16-bit
accumulators add f, the new value of the first and the new value of the second, and their carries give
the correction

c = c1 + (c2 − c2[k−1]) + (c3 − 2·c3[k−1] + c3[k−2]), from −3 to +4,

so that D = 6·M + I + c. A restart sets the first accumulator to 1 and the others and the carry history
to 0, and the restart's own fdiv edge already takes the first step from that seed, so the first value
after a restart is the first value of the reference sequence. The odd seed keeps every fraction, F = 0
included, off a short limit cycle.

value and phase_step are flops that change just after a rising fdiv edge, and the divider takes them
at its next output edge, so the value set at edge k governs the cycle from edge k+1 to edge k+2. D is
clamped into the chain's 42 to 77 sixths (7 whole periods to 12 and five sixths), and a clamped value
sets the sticky status bit value_out_of_range until the next start. Only M = 12 with F other than 0
reaches past 77, and only when I + c reaches 6.

The running sum of D minus the ideal 6·N a cycle, the phase error of the divider's edges, is
−(a3[k] − 2·a3[k−1] + a3[k−2]) in units of 2^−16 sixth, up to a constant that the loop takes up, where
a3 is the third accumulator. The modulator gives this second difference with each value, and the
calibration uses it as the known error of the edge that the value ends. It spans −1.96 to +1.96 sixths
with 0.71 sixth rms at the fractions of the modulator bench.

### fdiv domain and crossings

| Crossing | Direction | Form |
|---|---|---|
| ratio, fraction, mode, restart, status clear, trim hold, stored trims | reference to fdiv | held in reference flops behind a request toggle, loaded when the two-flop synchronised toggle changes, acknowledged by a toggle back through two flops, and a change made meanwhile waits as pending |
| locked | reference to fdiv | two-flop synchroniser |
| window gate | reference to fdiv | relaunched on the falling reference edge, then three flops |
| window sum | fdiv to reference | held in an fdiv flop behind a toggle, taken when the three-flop synchronised toggle changes, ready one cycle later |
| trims for reading | fdiv to reference | copied every 16 fdiv cycles behind a toggle, taken the same way |
| value_out_of_range | fdiv to reference | sticky flop, two-flop synchroniser |

The sequencer latches the ratio, fraction and mode at start, and hebilock_fraction sends them with a
restart on every start, recalibration and kept change of the fraction. The settings reach the
modulator two to three fdiv edges after the request and restart it one edge later. Until fdiv runs
they wait, and the modulator keeps its reset value of 12. The stored trims of the phase_trim registers
are sent on every write of those registers and replace the trims in use.

### Lock windows in fractional mode

The count of a window of 32 reference cycles follows the oscillator, whose phase is smooth, while the
sum of D over the 32 fdiv cycles of the same window differs from 6·32·N by the change of the
modulator's phase error across it, up to about four sixths. A window of D shifted by a cycle or two
differs from the counted one by up to about 1.4 counts, which would trip the two-count rule, so the two
windows are aligned to the cycle.

The fdiv domain keeps the running sum of D in sixths, 16 bits wrapping, as the phase of each fdiv edge,
with copies one and two edges old. When the loop is locked the fdiv edges fall within about 250 ps of
the rising reference edges, where the counter's gate changes, so a synchroniser launched there would
see the gate after one or two fdiv edges at random. The gate is therefore launched again on the falling
reference edge, half a period from the fdiv edges, and the fdiv domain sees each change of it three
edges after the fdiv edge that coincides with the gate's reference edge. At that edge the copy two
edges old holds the phase of the coinciding edge, and the sum of the window is the difference of that
copy at the gate's fall and at its rise.

The sum reaches the reference domain about seven cycles after the gate closes, three or four after the count.
In fractional mode the sequencer stores the count when the window closes, waits up to 16 cycles for the
sum and then applies the lock rule, with a missing sum counting as a window off by more than two
counts. The next window opens after that decision, so no sum of one window is taken for another.

### Change of the fraction

A write of the fraction register while locked in fractional mode takes effect at once. The gain
counts were taken at v_trim_lo and v_trim_hi, so the new lock point lies between the taps when the
new count 256·N, both edges over 128 cycles, lies between gain_low_count and gain_high_count, that is
when {M, F} lies between the two counts shifted left by eight bits.

| New lock point | Action | Status |
|---|---|---|
| between the counts | the modulator restarts with the new F, the trim recomputes the pump code from the stored gain counts with the new ratio, locked clears and the lock windows restart in state acquire, and the new pump code goes to icp when the trim is done | fraction_kept |
| outside them | the whole calibration runs again from bias start with the latched ratio and mode and the new F | fraction_recalibrated |

Each status bit holds until the next start by software or a later write of the fraction that takes the other action, which clears it, so the bit that is set tells what the last change did. A write of the fraction in any other state
only stores it for the next start.

### Phase-trim calibration

The calibration runs in the background while locked in fractional mode, unless ratio.hold_trims is set.
It waits 1024 fdiv cycles after lock and after every restart of the modulator, for the loop to settle.

The sign of each edge's comparison reaches the logic one fdiv edge after that edge. The sign tells
whether the edge came late, and the edge's skew is the modulator's known error, hundreds of ps, plus the
spacing error and trim of its phase, a few ps, plus the loop's own phase. The selected phase follows the
known error, so a plain average of the sign over each phase would settle on the wrong trims. The
calibration uses an edge only when its known error lies within a narrow bin about zero, where that
error's density is flat and even, and then votes on the trim of that edge's phase. The loop itself
follows the slow part of the known error, so the bin is taken on the known error less a first-order
low-pass of it (1/8 a cycle, about the loop's 7.75 MHz), and the bin is ±1/8 of a sixth (±8192 in units
of 2^−16). A late edge votes for less delay and an early one for more, and a phase's trim moves one
code after eight net votes in one direction. The loop takes up any delay common to all six phases, so
whenever all six trims lie above 64 they all step down by one, and up when all lie below.

The pipeline holds the value, its phase step and its known error for the two edges that the divider
takes to use them. After edge k the position register holds the phase of edge k, the running sum of the
steps modulo six, and the error register the known error of edge k, and at edge k+1 the sign of edge k
is taken against them. The position counts from phase 0 at reset, as the divider's selector does.

About one edge in eight falls in the bin, one in 48 for each phase, so a phase whose delay error lies
outside the bin moves one code every 400 cycles (1.6 µs) or so, and 30 codes (15 ps) take about 50 µs.
Near its end the trim walks about the point where the phase's late and early votes balance, with a step
of 0.5 ps and a pull that grows with the error over the bin's width. When 6F lies within 256 of a
multiple of 65536, the known error repeats in long patterns that visit the phases unevenly and keep its
value in the bin off zero, so the trims are held there (F = 0 in fractional mode included).

The figures below come from tests/test_phase_calibration.py, which runs the modulator and
hebilock_phase_calibration in Icarus (tests/logic/tb_phase_calibration.sv). The bench gives each edge a
skew of its known phase error, the spacing error and trim of its phase, 1 ps rms of detector noise and a
first-order loop that moves its phase by 0.2 of each skew. The spacing errors are the architecture's
design figure, six draws of 7.5 ps sigma under each of the seeds 1 to 16 (numpy's default generator),
not a measurement of the divider. The residual is the rms about their mean of the six phases' delays
with their trims, checked every 1,000 fdiv cycles over 50,000 cycles (200 µs), and the calibration
counts as settled at the first check after which every check is within 1.0 ps. They are logic figures on
a behavioural skew, with no model of the loop filter and no transistor.

The sixteen draws start at 3.43 to 11.96 ps of residual. The 32 runs took 30.7 CPU-seconds.

| Output, M and F | Settled, least, median and most of 16 seeds (µs) | Residual, rms of the last ten checks (ps) | Worst of the last ten checks (ps) |
|---|---|---|---|
| 4.09 GHz, 8 and 12345 | 44, 72, 172 | 0.57 to 0.78 | 1.08 |
| 5.91 GHz, 11 and 54321 | 28, 52, 84 | 0.43 to 0.58 | 0.75 |

The residual keeps moving by a few tenths of a ps from check to check after settling, the sign-sign
walk of the trims, and its rms over the last ten checks is the figure for the 1.0 ps budget.

tests/test_fraction.py runs the whole hebilock_ctrl in Icarus on a stand-in core of its own
(tests/logic/tb_fraction.sv), in which the ILFD runs at N·f_ref, or 4% off under force_lo and force_hi,
the divider ends each cycle the value it took later on the phase that the steps select, delayed by that
phase's spacing error and trim, and a first-order loop moves the ILFD by 0.1 of each skew. With F = 12345
and M = 8 and spacing errors of 6.1, −9.0, 3.2, −11.8, 5.4 and 1.1 ps, the logic locked 2.70 µs after
start and held lock to 200 µs. The worst window while locked was 7 sixths off, the mean of 20,000
divide values was 49.13025 sixths against 49.13022, and the residual fell from 7.00 ps at lock to 0.51
ps at 112 µs and 0.24 ps at 203 µs. The same bench shows a kept and a recalibrated change of the fraction, the clamp and
value_out_of_range at M = 12 with F = 30000, and the trims held at F = 0.

## Counter and clock domains

The fcnt counter is a clock domain of its own, at up to 4.5 GHz at the fast corner. Two copies count
the rising and the falling edges of fcnt, the second clocked by the inverted fcnt. Each has a
two-flop synchroniser on its gate, a 2-bit synchronous prescaler clocked by fcnt that counts in Gray
code, a flop upper_clock that holds the inverse of the prescaler's top bit, and a 13-bit upper count
clocked by upper_clock, so only the prescaler and upper_clock run at the full fcnt rate. The count
reads the Gray bits back to binary. The Gray code leaves no carry between the prescaler's flops, and
upper_clock keeps the thirteen clock pins of the upper count off the prescaler's own loop, which has to
close in 222 ps at the slow corner with the 5% derate (doc/flow.md,
doc/failures/flow-count-prescaler-setup.md).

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
edges after rst_n. The fdiv domain has a reset synchroniser of its own, clocked by fdiv and reset by
the reference domain's reset, which also reaches the fdiv domain when rst_n is low from the start and
only the first reference edge sets the synchroniser. The fcnt counters are cleared by the clear flop, which resets to 1. Nothing in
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

- Lock is declared within 8 µs of start, with no failure flag and no lock_lost, and in integer mode
  the divider's value output equals M with phase_step 0.
- The chosen band's frequency at v_mid lies within two counts of 16 cycles (62.5 MHz) of the nearest
  band's distance to the target.
- band_count and the two gain counts lie within 2% of the counts that the parameter file's band curve
  gives.
- The pump code is the table entry nearest c·M/Δ_lock, recomputed in real numbers from the registers
  with the correction rounded to quarter counts as the logic rounds it.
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
| fractional_near_integer | spacing_tt | lock at M = 8, F = 131 (4.001 GHz) with every check of a cold start taken at M + F/65536, and divide values that hold the reference sequence of model/modulator.py from its restart |
| fractional_ordinary | spacing_tt | the same at M = 10, F = 16182 (5.123 GHz) |
| fraction_kept | spacing_tt | lock at M = 10, F = 6554, then after a write of F = 19661 set fraction_kept alone, run no band search or gain count, give the pump code nearest c·(M + F/65536)/Δ_lock, reacquire lock with no lock_lost, and hold the reference sequence from the restart at the write |
| fraction_recalibrated | spacing_tt | lock at M = 10, F = 6554, then after a write of F = 45875 set fraction_recalibrated alone, run the whole calibration and lock in the band nearest 5.35 GHz with every check of a cold start |
| value_out_of_range | spacing_tt | at M = 12, F = 30000 set value_out_of_range and never drive a value above 12 |
| phase_trim | spacing_tt, on the stand-in | lock at M = 10, F = 16182, then after 80 µs read trims from the phase_trim registers equal to the trims output, whose delays cancel the spacing errors to at most 1.0 ps rms about their mean |

The three corner sets were written by the blocks bench from schematic runs at each corner, as their
first lines say. spacing_tt, tests/cases/model_params_spacing_tt.txt, is the tt set with six phase
spacing errors drawn with 7.5 ps sigma at seed 1, a design figure until the divider benches measure
them, by which the model and the stand-in delay the six ILFD phases. The changed sets are written from the corner sets by
`python3 scripts/logic_bench.py --write-cases`, and each first line says from what and how.

The command prints these figures for signoff.

| Figure | Row | Meaning |
|---|---|---|
| failures | logic_bench | cases that failed |
| cal_fail_flagged | logic_cal_fail | 1 when the unreachable case ends with the flag set and no lock claimed |
| reset_unknown_outputs | logic_reset | outputs seen unknown in the reset test |
| bringup_failures | bringup | cases of the C bring-up code's Verilator run that failed (doc/bringup.md) |
| cases, logic_cpu_s | | cases run, CPU time of the command and its Icarus simulations |
| bringup_cases, bringup_cpu_s | | bring-up cases run, CPU time of their build and runs |

After the Icarus cases the command builds the bring-up harness once and runs its cases
(doc/bringup.md). `--skip-bringup` leaves that run out and its figures unprinted, for the bench's own
tests.

### Results

The figures below come from one run of the bench, `python3 scripts/logic_bench.py`, with the RTL of
rtl/ that trims from the gain at the lock point and the trim constant's reset of 0x31EA, on the corner
sets of the blocks bench with the pump records on the loop filter. They are model figures, with no
transistor or layout in the loop. Lock is the time from the start write to locked, two lock windows
after lock is reached, which is not the specification's lock time to 100 ppm. Every case passed, and
every bring-up case. The Icarus cases and the reset test took 57.2 CPU-seconds and the bring-up run of
the same command 37.0 (doc/bringup.md), 90.8 CPU-seconds for the command in all, on 8 cores at a load
average of about 6.

| Corner set | Ratio | Band | Pump code | Lock (µs) |
|---|---|---|---|---|
| tt | 0, 1, 2, 3, 4 | 18, 14, 11, 8, 6 | 8 at every ratio | 2.70, 2.70, 2.56, 2.70, 2.70 |
| ss | 0, 1, 2, 3, 4 | 11, 8, 5, 3, 2 | 9 at every ratio | 2.70 at every ratio |
| ff | 0, 1, 2, 3, 4 | 29, 23, 19, 15, 11 | 7 at every ratio | 2.70 at every ratio |

The earlier reset of 0x260D took codes 6, 7 and 6 or 5 in the same bands.

The RTL with the fractional mode was run in integer mode on a copy of the project in which
tb_hebilock.sv had the new ports (the model's ratio code taken as value − 8, sign held at 0) and the
bench's list of RTL files the three new modules, without the bring-up run. Every one of the 23 cases
passed with the bands, pump codes and lock times of the tables here, the reset test saw no unknown
output, and the cases took 55.9 CPU-seconds.

| Case | Outcome |
|---|---|
| unreachable | calibration_failed and out_of_reach set, no lock, stopped in state failed |
| ratio_change | band 18 and code 8 at ratio 0, then band 6 and code 8 at ratio 4, each locked at 2.70 µs |
| band_shift | band 5 in place of 6, code 8, locked at 2.70 µs |
| band0_between | band 0, code 8, no flag, locked at 2.70 µs |
| band0_beyond | calibration_failed and out_of_reach set, no lock |
| band31_between | band 31, code 8, no flag, locked at 2.70 µs |
| band31_beyond | calibration_failed and out_of_reach set, no lock |
| ilfd_outside | no lock, lock_lost set 5.16 µs after start when the acquisition limit ran out |
| fractional_near_integer | band 18, code 8, locked at 2.59 µs, divide values equal to the reference from their restart (run below) |
| fractional_ordinary | band 10, code 8, locked at 2.76 µs, divide values equal to the reference (run below) |
| fraction_kept | locked in band 10 at 2.59 µs, then fraction_kept, no calibration, code 8, locked again 0.34 µs after the write (run below) |
| fraction_recalibrated | locked in band 10 at 2.59 µs, then fraction_recalibrated and locked in band 9, code 8, 2.76 µs after the write (run below) |
| value_out_of_range | value_out_of_range set, highest value driven 12 (run below) |
| phase_trim | trims 62, 55, 66, 88, 56 and 62, spacing 5.50 ps rms before and 0.65 ps after 80 µs, on the stand-in with the spacing design figure (run below) |

The six fractional rows come from a run of `python3 scripts/logic_bench.py` with the fractional logic
and the six-phase divider, model figures but for phase_trim, which runs on the stand-in, and
`signoff sim signoff/hebilock.toml logic` on the same revision met all four of the bench's rows. With
tests/faults/modulator_carry.patch applied to a copy, the same six cases failed in a run of
`python3 scripts/logic_bench.py --skip-bringup` while cold_tt_ratio4 passed. The cold starts, the two
changes and phase_trim failed on divide values outside the reference and fcnt 5,000 to 10,300 ppm
below the target, value_out_of_range on its flag never set, and phase_trim also on 5.05 ps rms left.

### Trim test

tests/logic/tb_trim.sv runs hebilock_trim alone on given counts, modulus, curvature and trim constant
and prints the divisor in quarter counts, the code and the cycles to the result. tests/test_trim.py
holds it to hand-worked cases at M = 12 and c = 34.0, where the lock point lies one half tap step above
or below v_mid and a curvature of 0.25 moves the gain count by more than a table step. A correction of
the wrong sign, of twice or half the size or on the wrong target then picks another code.

### Fractional targets

tests/logic/tb_targets.sv runs hebilock_sequencer alone at M = 8 and F = 12345 and answers every count
window with given counts, and tests/test_fraction_targets.py holds the results to the fixed point of the
targets. The search target 16·N is 131.014 counts, so a search count of 131 keeps no bit and 132 keeps
all five, where 16·M would take both. The gain target 1024·N is 8384.89 quarter counts, and high and low
counts whose extrapolations lie at 8380 and 8387 quarters (high) and at 8388 and 8384 (low) flag and
pass on the right side. The same file runs tb_trim with a fraction (+fraction) at six sets of counts,
ratio and curvature against a Python form of the trim's own integer arithmetic, and checks that the
fraction changes the code or the divisor where it must. With the fraction dropped from both modules
seven of its cases fail.

### Modulator test

tests/modulator_reference.py gives the divide values of the shared interface's definition, and wrote
tests/cases/modulator_vectors.txt with nine cases of 100 to 300 values from a restart: F = 1, 12345,
32768, 10922, 10923, 43690, 65535, 0 and 30000 at M = 8 to 12. The vectors come from that script of this
project, written from the definition, and model/modulator.py, the interface's bit-exact reference, is to
be compared with them. tests/logic/tb_modulator.sv runs hebilock_modulator first in integer mode, then at
another fraction, then restarts it on the case's fraction, and tests/test_modulator.py holds every value
and phase step to the vectors with the clamp and its flag, and the error output to the running sum of
D minus 6·N, constant after the fourth value.

### Fractional bench

tests/test_fraction.py runs tests/logic/tb_fraction.sv (Fractional mode, Phase-trim calibration) in
six cases: the registers (mode 2 refused, trim reset and a stored trim read back and driven), integer
mode (value M and phase step 0 on every fdiv edge, locked), fractional lock held with the trims
calibrated, the two kinds of change of the fraction, the clamp at M = 12 with F = 30000, and the trims
held at F = 0. The eight tests took 16.5 CPU-seconds.

### Reset test

tests/logic/tb_reset.sv asserts rst_n with the reference clock stopped and checks every output, then
releases it on a running clock, checks again, reads all 64 addresses and checks once more. It prints
the number of output ports seen with an x or z bit.

### Planted faults

tests/faults/band_search_farther.patch makes the band search keep the farther band of the pair.
Applied to a copy of the project with the trim from the gain at the lock point, it made 11 of the 23
cases fail around the model, among them 7 of the 15 cold starts and band0_between, which then flagged
its calibration. The bench's tests repeat it
on one cold start with the stand-in.

tests/faults/modulator_carry.patch leaves the present carry c3 out of the modulator's correction and
keeps −2·c3[k−1] + c3[k−2], whose mean is not zero. On a patched copy of rtl/hebilock_modulator.sv the
mean of 4,000 divide values at M = 10 and F = 12345 was 60.6347 sixths against 61.1302, and 61.1300
without the patch. tests/test_modulator.py applies it to a copy and requires a mean off by more than
0.05 sixth.

### Synthesis

Yosys 0.69 read the RTL with read_slang and synthesised hebilock_ctrl to its generic cells
(`make logic-synth`). It reported no latch, no problem from its check pass and 9,758 cells, 1,444 of them
flops. Synthesised alone, the registers take 1,747 cells, the trim 3,278, the sequencer 1,939, the
counter 291 and the fdiv domain with its crossings 2,584, of which the modulator takes 808 and the
phase-trim calibration 1,162. The integer-mode logic took 5,485 cells with 642 flops. The trim forms
c·N bit-serially, since a 16 by 20 bit multiplier took it to 4,441 cells. Verilator 5.046 lints the RTL
with -Wall and gives no warning other than for package parameters that no module uses. doc/flow.md gives the OpenROAD flow on the kit's cells.
