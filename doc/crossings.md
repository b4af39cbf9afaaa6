# Crossings of the ranges

The three locked corners pair slow transistors with high temperature, low supply and high resistor
and capacitor values, and fast transistors with the opposite. The specification's ranges (0.7 V ±5%,
-40 to 110 °C, resistors ±15%, capacitors ±10%) also allow the other combinations, and a block that
depends on one of them alone can fail there while every corner passes (finding R7). Each block's
shortest bench is therefore run once at the crossings below, outside CI, by scripts/crossings.py.
Every figure in this note comes from the schematic (hand-written netlists with {cwire} on every
local net, no extracted layout), simulated in ngspice 45 on the ASAP7 BSIM-CMG models.

## Crossings

| Crossing | Transistors | Temperature | VDD | rscale | cscale |
|---|---|---|---|---|---|
| ss_cold | ss | -40 °C | 0.665 V | 1.15 | 1.10 |
| ff_hot_low | ff | 110 °C | 0.665 V | 0.85 | 0.90 |
| ff_hot | ff | 110 °C | 0.735 V | 0.85 | 0.90 |
| ss_passives_low | ss | 110 °C | 0.665 V | 0.85 | 0.90 |
| ff_passives_high | ff | -40 °C | 0.735 V | 1.15 | 1.10 |

The script writes each corner header as scripts/run_deck.py does, from the locked corner of the
same transistor process, and replaces the temperature, the supply and, where the table changes
them, rscale and cscale. Where the first three crossings keep the passives of their locked corner,
the table shows those values. The wire load stays at 0.15 fF and the threshold sigma at 12 mV, and
every deck runs with its default mismatch = 0 and `.option seed=1`, so the crossings are nominal
circuits.

The fast and hot crossing is run with the fast corner's small capacitors only. Larger capacitors
there would slow band 0, but ff_passives_high already takes band 0 down further, through the 15%
higher bias resistors that set the ring current.

## Runs

| Deck | Settings | Figures |
|---|---|---|
| benches/vco_band.sp | bands 0 and 31 at 0.30, 0.50 and 0.70·VDD, run length as in the blocks bench | f_osc |
| benches/ilfd_tracking.sp | bands 0, 15 and 31 at 0.30 and 0.70·VDD, run length as in the blocks bench | 2·f_ILFD/f_osc − 1, free-running |
| benches/bias_settling.sp | as written | larger vbn or vbp error 100 ns after en, pump reference current, each loop's sense drop against its ladder tap at the end, the vbn forced device's source-to-drain voltage |
| benches/pump_code.sp | codes 0 to 15 | span, least and largest step, each code's current ratio to code 0 against the same ratio at tt, up and down mismatch at 0.50·VDD |
| benches/count_div2.sp | as written, input list to 14 GHz | highest input divided, edges after each pause |
| benches/count_tap.sp | bands 16, 20, 24, 28 and 31 at 0.30 and 0.70·VDD, count_div2 clocked by tap1 with every tap load | 2·f_fcnt/f_osc − 1 of largest magnitude |
| benches/divider.sp | as written, every ratio, input list to 6 GHz | highest input divided, first edge from .ic, fdiv edges |
| benches/pfd.sp | as written, skew 0 and ±100 ps | up and dn reset pulses at zero skew, pump charge at ±100 ps |
| benches/outbuf.sp | 6 GHz into 20 fF | swing and duty cycle at VDD/2 over input cycles 10 to 16, rise and fall |

The pump codes are compared with a tt run of the same 16 codes made at the start of every sweep,
because bring-up writes the tt ratios into the trim table. The outbuf deck measures edges only, so
the script adds one wrdata line before its .endc, and it computes the swing and duty cycle from the
written output. The highest input that count_div2 and the divider must divide is set by the fastest
oscillator point measured at the same crossing (band 0 at 0.70·VDD): f_osc for count_div2 and f_osc/2
for the divider, each with the factor 1.2 of the divider budget. Both decks give the highest entry
of their frequency list below which every entry passed, so a result at the top of the list is a
lower bound.

The budgets come from the architecture's budget table (range, pump and divider budgets) and from
the rows of signoff/hebilock.toml (ilfd_tracking, bias_settling, pump_span, pump_step_low and
pump_step_high). The pfd pulse of 40 to 100 ps is the detector's sizing rule. The first-edge window
and the pause count are the pass rules of the divider decks, and the 20 ps limit on fdiv edges
comes from the dividers note. The ±0.1% on the tap-clocked count is the sweep's own check that fcnt
runs at f_osc/2, which one lost or extra fcnt edge in the deck's window misses by far, and the ±0.5%
on each bias loop's sense drop is its own check that a loop regulates, which a loop whose forced
device has run out of headroom misses by several per cent. The outbuf swing (at least 90% of VDD) and duty cycle (45% to 55%) are
checks of this sweep alone, with no row or budget behind them.

## Use

    make crossings JOBS=2

runs every deck at every crossing, at most two ngspice processes at a time, and starts a second
only while the one-minute load of the machine is below 7. `--blocks` (vco, ilfd, bias, pump,
count_div2, divider, pfd, outbuf) and `--crossings` choose a part. Each run has its own folder
under build/crossings/, and the table is written to build/crossings/crossings.md with the commit
that last changed circuits/ or benches/.

| Exit status | Meaning |
|---|---|
| 0 | every figure read and within its budget |
| 1 | a run failed, or a figure could not be read |
| 2 | every figure read, and at least one outside its budget |

A failed run or unread figure shows as failed in its cell and is listed with its reason below the
table. A figure outside its budget is printed in bold with the word miss.

## Results

Every block was run at every crossing on the circuits and benches as last changed in commit 5a6bb8e,
which carry the pump of degenerated groups with its two-stage dump follower, the bias block with
stacked amplifiers, and the ILFD with its scaled inverter and 2% smaller banks. The figures are from
the schematic, with mismatch = 0 and seed 1, in two sweeps. The oscillator, ILFD, bias, pump and
detector decks, whose circuits or loads changed since the sweep below, ran first with
`python3 scripts/crossings.py --blocks vco,ilfd,bias,pump,pfd --jobs 1`. The count_div2, divider and
outbuf decks, whose circuits have not changed, ran after it with `python3 scripts/crossings.py
--blocks count_div2,divider,outbuf --jobs 1 --markdown build/crossings/crossings_dividers.md`, in a
worktree that held the new power bench as its only uncommitted bench, which none of these decks
reads. Both sweeps exited with status 0, so every figure was read and every figure is within its
budget. The oscillator, ILFD, bias, pump and count_div2 decks were then run again on commit 4145541,
which carries count_div2's rvt clock device and the vbn loop at 0.25·VDD, with `python3
scripts/crossings.py --blocks vco,ilfd,bias,pump,count_div2 --jobs 2`, which exited with status 0.
The rows of those blocks come from that sweep, and the detector, divider and outbuf rows from the
sweeps on commit 5a6bb8e, whose circuits have not changed since.

| Block | Figure | Unit | Budget | Source | ss_cold | ff_hot_low | ff_hot | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|---|---|
| vco | band 0 at 0.70 VDD | GHz | at least 6.3 | range budget | 8.32 | 8.21 | 8.09 | 8.32 | 8.16 |
| vco | band 0 at 0.50 VDD | GHz | at least 6.1 | range budget | 7.7 | 7.63 | 7.48 | 7.89 | 7.33 |
| vco | band 0 at 0.30 VDD | GHz | none | printed | 7.31 | 7.13 | 6.91 | 7.55 | 6.6 |
| vco | band 31 at 0.30 VDD | GHz | at most 3.8 | range budget | 2.37 | 3.17 | 3.14 | 2.9 | 2.64 |
| vco | band 31 at 0.50 VDD | GHz | at most 3.9 | range budget | 2.49 | 3.38 | 3.38 | 3.02 | 2.9 |
| vco | band 31 at 0.70 VDD | GHz | none | printed | 2.67 | 3.62 | 3.64 | 3.18 | 3.18 |
| ilfd | tracking, band 0 at 0.30 VDD | % | -3 to 3 | row ilfd_tracking | 1.59 | -0.896 | -1 | -0.896 | 0.606 |
| ilfd | tracking, band 0 at 0.70 VDD | % | -3 to 3 | row ilfd_tracking | 1.63 | -0.971 | -1.06 | -0.920 | 0.825 |
| ilfd | tracking, band 15 at 0.30 VDD | % | -3 to 3 | row ilfd_tracking | 0.270 | -0.811 | -0.788 | -1.15 | 0.352 |
| ilfd | tracking, band 15 at 0.70 VDD | % | -3 to 3 | row ilfd_tracking | 0.058 | -1.04 | -1.02 | -1.34 | 0.185 |
| ilfd | tracking, band 31 at 0.30 VDD | % | -3 to 3 | row ilfd_tracking | 0.617 | -0.503 | -0.437 | -0.549 | 0.666 |
| ilfd | tracking, band 31 at 0.70 VDD | % | -3 to 3 | row ilfd_tracking | 0.456 | -0.658 | -0.602 | -0.690 | 0.504 |
| bias | vbn and vbp error 100 ns after en | % | at most 0.1 | row bias_settling | 0.023 | 0.010 | 0.011 | 0.007 | 0.012 |
| bias | pump reference current | µA | none | printed | 8.26 | 11.2 | 12.4 | 11.2 | 9.13 |
| bias | worst loop, sense drop against its ladder tap at the end | % | -0.5 to 0.5 | regulation check | 0.034 | 0.249 | 0.360 | 0.141 | 0.020 |
| bias | vbn forcing device, source to drain at the end | mV | none | printed | 73.8 | 106.7 | 147.4 | 38.5 | 168.8 |
| pump | code 15 over code 0 | ratio | 8.5 to 12 | row pump_span | 10.3 | 10.1 | 10.1 | 10.1 | 10.3 |
| pump | least step | % | at least 12 | row pump_step_low | 16.3 | 16.3 | 16.3 | 16 | 16.6 |
| pump | largest step | % | at most 22 | row pump_step_high | 17 | 17.8 | 17.8 | 17.5 | 16.9 |
| pump | worst code against the tt table | % | -3 to 3 | pump budget | 0.406 | -2.01 | -1.73 | -2.17 | 0.447 |
| pump | worst up and down mismatch at 0.50 VDD | % | -5 to 5 | pump budget | 0.170 | 0.521 | 0.423 | 0.435 | 0.059 |
| pfd | up reset pulse at zero skew | ps | 40 to 100 | pfd budget | 79.4 | 55.6 | 50.7 | 81.8 | 48.6 |
| pfd | dn reset pulse at zero skew | ps | 40 to 100 | pfd budget | 81.6 | 59.3 | 54.4 | 85.8 | 51 |
| pfd | charge, fb 100 ps late | fC | above 0 | sign check | 5.32 | 7.17 | 7.82 | 7.38 | 5.59 |
| pfd | charge, fb 100 ps early | fC | below 0 | sign check | -4.55 | -6.45 | -7.23 | -6.19 | -5.32 |
| count_div2 | highest input divided | GHz | none | printed | 14 | 14 | 14 | 14 | 14 |
| count_div2 | highest input over highest f_osc | ratio | at least 1.2 | divider budget | 1.68 | 1.7 | 1.73 | 1.68 | 1.72 |
| count_div2 | fewest output edges after a pause | edges | exactly 2 | bench pass rule | 2 | 2 | 2 | 2 | 2 |
| count_div2 | fcnt from the tap, worst 2·f_fcnt/f_osc − 1, five bands from 16 to 31 at 0.30 and 0.70 VDD | % | -0.1 to 0.1 | counter check | 0.003 | -0.005 | -0.004 | 0.00034 | 0.002 |
| divider | highest input divided, every ratio | GHz | none | printed | 6 | 6 | 6 | 6 | 6 |
| divider | highest input over highest f_osc/2 | ratio | at least 1.2 | divider budget | 1.44 | 1.46 | 1.48 | 1.47 | 1.47 |
| divider | first edge from .ic, ratio 4 at 3 GHz | cycles | 12 to 13 | bench pass rule | 12.1 | 12.1 | 12.1 | 12.1 | 12.1 |
| divider | fdiv rise, 10% to 90% | ps | at most 20 | dividers note | 12.1 | 11.4 | 10.5 | 15.6 | 8.2 |
| divider | fdiv fall, 90% to 10% | ps | at most 20 | dividers note | 7.6 | 6.8 | 6.6 | 9.2 | 5.4 |
| outbuf | swing into 20 fF at 6 GHz | % of VDD | at least 90 | crossing check | 103.1 | 102.7 | 102.5 | 102.2 | 103.3 |
| outbuf | duty cycle into 20 fF at 6 GHz | % | 45 to 55 | crossing check | 48.7 | 48.7 | 48.8 | 48.3 | 48.8 |
| outbuf | rise, 10% to 90% | ps | none | printed | 19.9 | 16.2 | 14.9 | 25.4 | 12 |
| outbuf | fall, 90% to 10% | ps | none | printed | 19.6 | 15.6 | 14.6 | 23.1 | 12.3 |

Nothing misses. The pump's worst code now lies 2.17% below its tt table entry at ss_passives_low,
within 3%, where the pump of single-instance mirrors missed by 6.20%
(doc/failures/pump-table-crossings.md). count_div2 clocked by the oscillator's own tap runs fcnt at
f_osc/2 within 0.005% at every crossing, where the flip-flop clocked directly by the tap ran fcnt at
f_osc at the slow bands at ff_hot (doc/failures/count-div2-tap-leakage.md). The ILFD's free-running tracking spans −1.34% to +1.63% over
the crossings, and the bias block settles to 0.023% or better. count_div2, the divider and outbuf
give the same highest inputs, edges, swing and duty cycle as in the sweep on the earlier circuits,
and their margins against the fastest oscillator point move by at most 0.01, with the oscillator's
band 0 at 0.70·VDD, which moved by at most 0.02 GHz.

The bias loops hold their sense drops within 0.36% of their ladder taps at every crossing, the
worst being the vbn loop at ff_hot, and the vbn loop's forced device keeps 38.5 mV at
ss_passives_low, where the block that forced 0.30·VDD left it 32.6 mV and read 7.9% short
(doc/failures/bias-vbn-headroom-low-resistors.md).

### Locking range at the crossings

The upper locking edge was run again at the points where it missed before, and at band 31 and
0.30·VDD at every other crossing, together with four lower edges, with
benches/ilfd_lock.sp through the sweep of scripts/lock_range.py and the crossing headers of
scripts/crossings.py given to it by a one-off wrapper that is not committed (schematic, mismatch = 0,
2 ps step).

| Crossing | Band | Control voltage | Edge | Figure | CPU (s) |
|---|---|---|---|---|---|
| ff_hot | 31 | 0.30·VDD | upper | **+7.6% miss** | 40 |
| ff_hot | 15 | 0.30·VDD | upper | **+8.1% miss** | 41 |
| ff_hot | 31 | 0.70·VDD | upper | **+8.8% miss** | 43 |
| ff_hot_low | 31 | 0.30·VDD | upper | **+9.5% miss** | 38 |
| ss_cold | 31 | 0.30·VDD | upper | beyond +21.1% | 38 |
| ss_passives_low | 31 | 0.30·VDD | upper | +11.9% | 37 |
| ff_passives_high | 31 | 0.30·VDD | upper | +15.3% (1 ps step) | 72 |
| ff_hot | 31 | 0.30·VDD | lower | beyond −21.6% | 42 |
| ff_hot_low | 31 | 0.30·VDD | lower | beyond −21.8% | 36 |
| ss_passives_low | 31 | 0.30·VDD | lower | beyond −15.7% | 37 |
| ss_cold | 0 | 0.70·VDD | lower | beyond −19.8% | 45 |

The divider's upper edge still falls short of the architecture's ±11% at 110 °C with fast
transistors, at every point of the table above (signoff/pending ilfd_locking_range,
doc/failures/ilfd-lock-upper-crossings.md). At the other three crossings it holds at least +11.9%,
and every lower edge run lies beyond −15%. No sign-off row sees the miss, because the divider lock
benches run at the locked corners only.

The upper edges at ff_hot, ff_hot_low and ss_passives_low were run again on commit 4145541, which
carries count_div2's rvt clock device and the vbn loop at 0.25·VDD, with the same deck and wrapper
(schematic, mismatch = 0, 2 ps step). They read +7.8%, +8.3% and +9.0% at band 31 and 0.30·VDD,
band 15 and 0.30·VDD and band 31 and 0.70·VDD at ff_hot, +9.6%, +10.3% and +10.7% at the same points
at ff_hot_low, and at ss_passives_low +12.1% at band 31 and 0.30·VDD, +12.9% at band 15 and
0.30·VDD and beyond +11.7% at band 31 and 0.70·VDD.

The other bands and the top of the control range were run afterwards on the same circuits, which
are those of this revision, with the same deck and headers, one edge and one ngspice process at a
time (schematic, mismatch = 0, 2 ps step, 1 ps at ff_passives_high). The wrapper, again not
committed, called the sweep function of scripts/lock_range.py for one band, control level and
direction.

| Crossing | Band | Control voltage | Lower edge | CPU (s) | Upper edge | CPU (s) |
|---|---|---|---|---|---|---|
| ss_passives_low | 0 | 0.30·VDD | beyond −15.8% | 50 | beyond +14.2% | 46 |
| ss_passives_low | 15 | 0.30·VDD | beyond −15.9% | 42 | +12.7% | 45 |
| ss_passives_low | 0 | 0.70·VDD | beyond −13.3% | 48 | beyond +12.0% | 53 |
| ss_passives_low | 15 | 0.70·VDD | beyond −13.5% | 43 | beyond +12.3% | 53 |
| ss_passives_low | 31 | 0.70·VDD | beyond −13.3% | 42 | beyond +12.1% | 48 |
| ss_cold | 0 | 0.30·VDD | beyond −23.6% | 52 | beyond +21.3% | 52 |
| ss_cold | 15 | 0.30·VDD | beyond −23.3% | 46 | beyond +21.5% | 45 |
| ss_cold | 0 | 0.70·VDD | beyond −19.8% | 52 | beyond +17.8% | 49 |
| ss_cold | 15 | 0.70·VDD | beyond −20.0% | 41 | beyond +18.5% | 48 |
| ss_cold | 31 | 0.70·VDD | beyond −19.7% | 40 | beyond +18.3% | 47 |
| ff_passives_high | 0 | 0.30·VDD | beyond −31.7% | 93 | +22.1% | 91 |
| ff_passives_high | 15 | 0.30·VDD | beyond −31.3% | 84 | +16.5% | 101 |
| ff_passives_high | 0 | 0.70·VDD | beyond −25.9% | 87 | beyond +25.4% | 99 |
| ff_passives_high | 15 | 0.70·VDD | beyond −26.3% | 85 | +18.5% | 88 |
| ff_passives_high | 31 | 0.70·VDD | beyond −26.1% | 93 | +16.9% | 77 |
| ff_hot | 0 | 0.30·VDD | beyond −22.3% | 50 | +11.1% | 54 |
| ff_hot | 15 | 0.30·VDD | beyond −22.1% | 44 | **+8.1% miss**, table above | |
| ff_hot | 0 | 0.70·VDD | not run | | +14.7% | 49 |
| ff_hot | 15 | 0.70·VDD | beyond −18.7% | 42 | **+9.9% miss** | 49 |
| ff_hot | 31 | 0.70·VDD | beyond −18.4% | 41 | **+8.8% miss**, table above | |
| ff_hot_low | 0 | 0.30·VDD | beyond −22.4% | 43 | +14.3% | 56 |
| ff_hot_low | 0 | 0.70·VDD | not run | | beyond +17.4% | 43 |
| ff_hot_low | 15 | 0.30·VDD | beyond −22.3% | 41 | **+10.1% miss** | 69 |
| ff_hot_low | 15 | 0.70·VDD | beyond −18.9% | 43 | +12.0% | 49 |
| ff_hot_low | 31 | 0.70·VDD | beyond −18.8% | 43 | **+10.6% miss** | 60 |

At ss_cold, ss_passives_low and ff_passives_high every edge meets 11% on both sides at bands 0, 15
and 31 and both control range ends. The least upper edge there is +11.9% at ss_passives_low, band 31
and 0.30·VDD, in the table above, and at ss_passives_low most sweeps end with the divider still
locked at +12.0% to +14.2% and −13.3% to −15.9%, so those entries are bounds. Band 0 meets 11%
at both ends at ff_hot (+11.1% and +14.7%) and at ff_hot_low (+14.3% and beyond +17.4%), and so
does band 15 at 0.70·VDD at ff_hot_low (+12.0%). Bands 15 and 31 miss at both ends at ff_hot (+7.6% to +9.9%), and at 0.30·VDD
and band 31 at 0.70·VDD at ff_hot_low (+9.5% to +10.6%). Every lower edge run lies beyond −13%. An
edge took 40 to 69 s of CPU at a 2 ps step and 77 to 101 s at 1 ps, with the machine at a load of 3
to 7 on its 8 cores. The same deck and wrapper at ff, 50 °C and 0.735 V, which is not a crossing,
gave +10.8% at band 31 and 0.30·VDD (doc/failures/ilfd-lock-upper-crossings.md).

### CPU time of this revision's sweeps

CPU seconds of ngspice for each deck at each crossing, summed over its runs. The first sweep took
1,365 s with the tt pump table and the second 1,123 s, with the machine at a load of 8 to 13 on its
8 cores from a sign-off run beside them. The sweep on commit 4145541 took 2,205 s with its tt pump
table, two runs at a time at a load of about 8 to 12, and its figures stand in the table's
bias_settling.sp, count_div2.sp, count_tap.sp, ilfd_tracking.sp, pump_code.sp and vco_band.sp rows.
The second sweep's fastest-oscillator runs (2 to 3 s a crossing) are left out.

| Deck | ss_cold | ff_hot_low | ff_hot | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| bias_settling.sp | 24 | 18 | 19 | 20 | 26 |
| count_div2.sp | 53 | 53 | 61 | 53 | 65 |
| count_tap.sp | 190 | 153 | 169 | 184 | 190 |
| divider.sp | 169 | 174 | 177 | 171 | 185 |
| ilfd_tracking.sp | 134 | 105 | 128 | 133 | 138 |
| outbuf.sp | 0 | 0 | 0 | 0 | 0 |
| pfd.sp | 128 | 118 | 117 | 119 | 122 |
| pump_code.sp | 31 | 15 | 18 | 10 | 28 |
| vco_band.sp | 44 | 26 | 26 | 37 | 34 |

The ILFD tracking and bias settling decks take about half the CPU of the earlier sweep, because
their runs were shortened (commit e2cc686).

## Earlier results

Every block was run at every crossing on the circuits and benches as last changed in commit
7952483595, in one sweep (`make crossings JOBS=1`, that is `python3 scripts/crossings.py --jobs 1`,
schematic, mismatch = 0, seed 1). That revision carried the bias block with three forced loops and
repeated amplifier input pairs, the ILFD with multi-phase injection and averaged starving parts, and
the pump with single-instance trim mirrors. The script exited with status 2, so every figure was
read and no run failed.

| Block | Figure | Unit | Budget | Source | ss_cold | ff_hot_low | ff_hot | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|---|---|
| vco | band 0 at 0.70 VDD | GHz | at least 6.3 | range budget | 8.31 | 8.22 | 8.11 | 8.15 | 8.16 |
| vco | band 0 at 0.50 VDD | GHz | at least 6.1 | range budget | 7.68 | 7.64 | 7.5 | 7.7 | 7.33 |
| vco | band 0 at 0.30 VDD | GHz | none | printed | 7.3 | 7.14 | 6.92 | 7.35 | 6.6 |
| vco | band 31 at 0.30 VDD | GHz | at most 3.8 | range budget | 2.37 | 3.17 | 3.14 | 2.82 | 2.64 |
| vco | band 31 at 0.50 VDD | GHz | at most 3.9 | range budget | 2.48 | 3.38 | 3.39 | 2.95 | 2.9 |
| vco | band 31 at 0.70 VDD | GHz | none | printed | 2.67 | 3.62 | 3.64 | 3.12 | 3.18 |
| ilfd | tracking, band 0 at 0.30 VDD | % | -3 to 3 | row ilfd_tracking | **4.29 miss** | -0.108 | -1.55 | **3.15 miss** | -0.304 |
| ilfd | tracking, band 0 at 0.70 VDD | % | -3 to 3 | row ilfd_tracking | **5.4 miss** | 1.56 | 0.167 | **4.38 miss** | 1.27 |
| ilfd | tracking, band 15 at 0.30 VDD | % | -3 to 3 | row ilfd_tracking | 2.57 | -0.983 | -2.33 | 1.9 | -0.918 |
| ilfd | tracking, band 15 at 0.70 VDD | % | -3 to 3 | row ilfd_tracking | **3.26 miss** | 0.384 | -0.884 | 2.87 | 0.183 |
| ilfd | tracking, band 31 at 0.30 VDD | % | -3 to 3 | row ilfd_tracking | 2.65 | -1.19 | -2.49 | 1.94 | -0.822 |
| ilfd | tracking, band 31 at 0.70 VDD | % | -3 to 3 | row ilfd_tracking | **3.33 miss** | 0.165 | -1.07 | 2.91 | 0.236 |
| bias | vbn and vbp error 100 ns after en | % | at most 0.1 | row bias_settling | 0.013 | 1.4e-05 | 1.4e-05 | 0.014 | 0.008 |
| bias | pump reference current | µA | none | printed | 8.27 | 11.2 | 12.4 | 11.2 | 9.13 |
| pump | code 15 over code 0 | ratio | 8.5 to 12 | row pump_span | 10.4 | 10.1 | 10.2 | 9.65 | 10.5 |
| pump | least step | % | at least 12 | row pump_step_low | 15 | 15.3 | 15.5 | 13.8 | 14.7 |
| pump | largest step | % | at most 22 | row pump_step_high | 17.8 | 18.2 | 18.2 | 19.6 | 17.8 |
| pump | worst code against the tt table | % | -3 to 3 | pump budget | 0.732 | -1.51 | -1.27 | **-6.2 miss** | 1.87 |
| pump | worst up and down mismatch at 0.50 VDD | % | -5 to 5 | pump budget | 1.63 | 1.7 | 1.36 | 2.85 | 0.861 |
| count_div2 | highest input divided | GHz | none | printed | 14 | 14 | 14 | 14 | 14 |
| count_div2 | highest input over highest f_osc | ratio | at least 1.2 | divider budget | 1.68 | 1.7 | 1.73 | 1.72 | 1.72 |
| count_div2 | fewest output edges after a pause | edges | exactly 2 | bench pass rule | 2 | 2 | 2 | 2 | 2 |
| divider | highest input divided, every ratio | GHz | none | printed | 6 | 6 | 6 | 6 | 6 |
| divider | highest input over highest f_osc/2 | ratio | at least 1.2 | divider budget | 1.44 | 1.46 | 1.48 | 1.47 | 1.47 |
| divider | first edge from .ic, ratio 4 at 3 GHz | cycles | 12 to 13 | bench pass rule | 12.1 | 12.1 | 12.1 | 12.1 | 12.1 |
| divider | fdiv rise, 10% to 90% | ps | at most 20 | dividers note | 12.1 | 11.4 | 10.5 | 15.6 | 8.2 |
| divider | fdiv fall, 90% to 10% | ps | at most 20 | dividers note | 7.6 | 6.8 | 6.6 | 9.2 | 5.4 |
| pfd | up reset pulse at zero skew | ps | 40 to 100 | pfd budget | 79.8 | 56.2 | 51.3 | 82.5 | 48.9 |
| pfd | dn reset pulse at zero skew | ps | 40 to 100 | pfd budget | 80.9 | 58.8 | 54 | 85 | 50.7 |
| pfd | charge, fb 100 ps late | fC | above 0 | sign check | 5.12 | 6.54 | 7.21 | 6.66 | 5.6 |
| pfd | charge, fb 100 ps early | fC | below 0 | sign check | -4.71 | -7.12 | -8.29 | -6.48 | -5.92 |
| outbuf | swing into 20 fF at 6 GHz | % of VDD | at least 90 | crossing check | 103.1 | 102.7 | 102.5 | 102.2 | 103.3 |
| outbuf | duty cycle into 20 fF at 6 GHz | % | 45 to 55 | crossing check | 48.7 | 48.7 | 48.8 | 48.3 | 48.8 |
| outbuf | rise, 10% to 90% | ps | none | printed | 19.9 | 16.2 | 14.9 | 25.4 | 12 |
| outbuf | fall, 90% to 10% | ps | none | printed | 19.6 | 15.6 | 14.6 | 23.1 | 12.3 |

Seven figures miss. The ILFD's free-running tracking leaves its ±3% window at ss_cold at four of six
points, by up to +5.40% (band 0, 0.70·VDD), and at ss_passives_low at band 0, by +3.15% and +4.38%
(doc/failures/ilfd-tracking-crossings.md). Over all crossings the tracking spans −2.49% (ff_hot,
band 31, 0.30·VDD) to +5.40%, which is wider than the 6% window, so no designed offset can hold
every crossing. The divider still locks at the worst point, from beyond −19.9% to beyond +17.9% of
its input at ss_cold, band 0 and 0.70·VDD, so the miss uses up margin rather than stopping it. The
pump's code 15 falls 6.20% short of its tt table entry at ss_passives_low
(doc/failures/pump-table-crossings.md). Every other figure is within its budget at every crossing.

The bias block settles to 0.014% at ss_passives_low, so the miss of the earlier bias block there
(doc/failures/bias-settling-low-resistors.md) does not recur. The range budget holds at every
crossing, most narrowly for band 31 at 0.50·VDD at ff_hot (3.39 GHz against 3.9 GHz) and band 0 at
0.50·VDD at ff_passives_high (7.33 GHz against 6.1 GHz). The current-defined rings hold band 0 at
0.70·VDD between 8.11 and 8.31 GHz over all five crossings.

The count_div2, divider, pfd, outbuf and pump figures are within one unit of the last printed digit
of those of the landed circuits, because their own circuits did not change (that revision's pump was
the landed one). Only the two dividers' margins moved, with the highest oscillator frequency that
sets them.

### Locking range at the crossings

The sweep does not run the locking range, so a few points of it were run after the sweep with
benches/ilfd_lock.sp and the crossing's header, through the sweep of scripts/lock_range.py (nominal
circuit, 2 ps step). A one-off wrapper, not committed, gave lock_range.py the header that
scripts/crossings.py writes for the crossing. Each figure is the input, as a fraction above or
below the operating point, at which the divider first slips, or the end of the sweep where marked
beyond.

| Crossing | Band | Control voltage | Edge | Figure | CPU (s) |
|---|---|---|---|---|---|
| ss_cold | 0 | 0.70·VDD | lower | beyond −19.9% | 117 |
| ss_cold | 0 | 0.70·VDD | upper | beyond +17.9% | 120 |
| ss_cold | 31 | 0.30·VDD | upper | beyond +21.3% | 104 |
| ff_hot | 31 | 0.30·VDD | upper | **+3.4% miss** | 104 |
| ff_hot | 15 | 0.30·VDD | upper | **+3.9% miss** | 98 |
| ff_hot_low | 31 | 0.30·VDD | upper | **+6.7% miss** | 97 |
| ff_hot | 31 | 0.70·VDD | upper | **+6.2% miss** | 100 |
| ff_passives_high | 31 | 0.30·VDD | upper | +12.1% (1 ps step) | 183 |

The ff_hot point at band 31 was run again with a 1 ps step and gave +3.4% (180 s). At
ff_passives_high a 2 ps step stopped ngspice with a time step too small, as at the locked ff corner
(doc/failures/lock-bench-timestep-ff.md), so that point ran at 1 ps. Against the architecture's
±11%, the divider's upper edge is far short at 110 °C with fast transistors, most of all at
0.30·VDD, while the locked ff corner and ff_passives_high, both at −40 °C, give +14.1% and +12.1%
for the same point (doc/failures/ilfd-lock-upper-crossings.md). No sign-off row sees this, because
the divider lock benches run at the locked corners only.

### ILFD with the scaled inverter

The divider's inverter now scales with its starving fins, and the other half of each stage's
inverter loads the divider's nodes (doc/failures/ilfd-inverter-share.md). The ILFD's runs alone were
repeated on that circuit with `python3 scripts/crossings.py --blocks ilfd --jobs 1` (schematic,
mismatch = 0, seed 1), and they replace the ilfd rows of the table above. The other blocks were not
rerun.

| Figure | ss_cold | ff_hot_low | ff_hot | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| tracking, band 0 at 0.30 VDD (%) | 1.56 | -1.01 | -1.13 | -0.940 | 0.515 |
| tracking, band 0 at 0.70 VDD (%) | 1.61 | -1.05 | -1.15 | -0.945 | 0.771 |
| tracking, band 15 at 0.30 VDD (%) | -0.828 | -1.71 | -1.69 | -2.06 | -0.645 |
| tracking, band 15 at 0.70 VDD (%) | -1.02 | -1.9 | -1.88 | -2.23 | -0.791 |
| tracking, band 31 at 0.30 VDD (%) | -0.853 | -1.79 | -1.73 | -1.85 | -0.723 |
| tracking, band 31 at 0.70 VDD (%) | -0.996 | -1.91 | -1.86 | -1.98 | -0.857 |
| ilfd_tracking.sp, CPU (s) | 224 | 205 | 161 | 174 | 210 |

Every point is within ±3%, and the spread over all crossings is 3.84% against 7.9% before. The
upper locking edge was rerun at the points below in the same way as above, and it still misses 11%
at 110 °C with fast transistors.

| Crossing | Band | Control voltage | Edge | Figure | CPU (s) |
|---|---|---|---|---|---|
| ff_hot | 15 | 0.30·VDD | upper | **+7.2% miss** | 84 |
| ff_hot | 31 | 0.30·VDD | upper | **+6.4% miss** | 101 |
| ff_hot | 31 | 0.70·VDD | upper | **+7.6% miss** | 83 |
| ff_hot_low | 31 | 0.30·VDD | upper | **+7.9% miss** | 70 |

The load average of the machine was 7 to 8 on 8 cores during these runs.

The divider's banks were then made 2% smaller (doc/failures/ilfd-bank-offset.md). That leaves band 0
as it was, because every switch is off there, so only bands 15 and 31 were run again, on copies of
the same decks with the crossing headers of scripts/crossings.py and the committed netlist (schematic,
mismatch = 0). Band 0 at 0.70·VDD read the same at ss and ss_cold with and without the change.

| Figure | ss_cold | ff_hot_low | ff_hot | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| tracking, band 15 at 0.30 VDD (%) | 0.21 | -0.94 | -0.93 | -1.17 | 0.24 |
| tracking, band 15 at 0.70 VDD (%) | 0.02 | -1.12 | -1.11 | -1.34 | 0.11 |
| tracking, band 31 at 0.30 VDD (%) | 0.56 | -0.64 | -0.60 | -0.59 | 0.54 |
| tracking, band 31 at 0.70 VDD (%) | 0.42 | -0.76 | -0.72 | -0.71 | 0.42 |

With the band 0 figures above, every crossing point lies between −1.34% and +1.61%, a spread of
2.95%. The upper locking edge at band 31 and 0.30·VDD reads **+7.6% miss** at ff_hot (64 s) and
**+9.1% miss** at ff_hot_low (99 s) with the smaller banks.

### Earlier runs

The same sweep on the landed circuits (commit 5bf5b5ff4e) missed the tracking window at ff_hot,
by −3.06% and −3.32% (bands 15 and 31 at 0.30·VDD), and the pump table at ss_passives_low by
−6.24%. A second sweep of the oscillator, ILFD, bias and pump rows on a later bias block and pump
(commit ce27f824db) brought ff_hot inside the window but missed it at ss_cold (up to +5.2%) and at
every point of ss_passives_low (up to +6.34%). That bias block settled to 0.125% at ss_passives_low,
and that pump, trimmed by one ratio of degenerated units, missed its table by up to −8.24% at
ff_hot_low. Neither that bias block's vbn loop nor that pump is in this revision.

### CPU time of the sweep on commit 7952483595

CPU seconds of ngspice for each deck at each crossing, summed over its runs, from that sweep:

| Deck | ss_cold | ff_hot_low | ff_hot | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| bias_settling.sp | 40 | 48 | 45 | 47 | 51 |
| count_div2.sp | 103 | 97 | 125 | 128 | 127 |
| divider.sp | 409 | 385 | 486 | 483 | 496 |
| ilfd_tracking.sp | 187 | 213 | 175 | 225 | 236 |
| outbuf.sp | 1 | 1 | 1 | 1 | 1 |
| pfd.sp | 173 | 190 | 181 | 199 | 207 |
| pump_code.sp | 16 | 8 | 9 | 10 | 14 |
| vco_band.sp | 109 | 104 | 122 | 117 | 116 |

The whole sweep took 5,693 s (95 minutes) of CPU, of which the tt pump table took 10 s. The divider
deck takes 40% of it. The machine's load stayed between 9 and 11 on 8 cores during the sweep, so
the figures are upper figures for an unloaded core.
