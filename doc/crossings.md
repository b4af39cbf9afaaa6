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
| benches/bias_settling.sp | as written | larger vbn or vbp error 100 ns after en, pump reference current |
| benches/pump_code.sp | codes 0 to 15 | span, least and largest step, each code's current ratio to code 0 against the same ratio at tt, up and down mismatch at 0.50·VDD |
| benches/count_div2.sp | as written, input list to 14 GHz | highest input divided, edges after each pause |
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
comes from the dividers note. The outbuf swing (at least 90% of VDD) and duty cycle (45% to 55%) are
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

### Landed circuits

Every block was run at every crossing on the circuits and benches as last changed in commit
5bf5b5ff4e, in one sweep (`python3 scripts/crossings.py --jobs 2`, which ran one process at a time
because the machine's load stayed above 7).

| Block | Figure | Unit | Budget | Source | ss_cold | ff_hot_low | ff_hot | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|---|---|
| vco | band 0 at 0.70 VDD | GHz | at least 6.3 | range budget | 7.84 | 8.14 | 8.23 | 8.37 | 7.03 |
| vco | band 0 at 0.50 VDD | GHz | at least 6.1 | range budget | 7.15 | 7.5 | 7.6 | 7.84 | 6.19 |
| vco | band 0 at 0.30 VDD | GHz | none | printed | 6.73 | 6.98 | 7.02 | 7.45 | 5.47 |
| vco | band 31 at 0.30 VDD | GHz | at most 3.8 | range budget | 2.18 | 3.11 | 3.2 | 2.86 | 2.2 |
| vco | band 31 at 0.50 VDD | GHz | at most 3.9 | range budget | 2.31 | 3.33 | 3.45 | 3.01 | 2.46 |
| vco | band 31 at 0.70 VDD | GHz | none | printed | 2.52 | 3.59 | 3.72 | 3.2 | 2.74 |
| ilfd | tracking, band 0 at 0.30 VDD | % | -3 to 3 | row ilfd_tracking | 1.58 | -1.3 | -2.09 | 1.69 | -1.49 |
| ilfd | tracking, band 0 at 0.70 VDD | % | -3 to 3 | row ilfd_tracking | 2.23 | -0.352 | -1.13 | 2.4 | -0.620 |
| ilfd | tracking, band 15 at 0.30 VDD | % | -3 to 3 | row ilfd_tracking | 0.760 | -2.25 | **-3.06 miss** | 0.503 | -2.17 |
| ilfd | tracking, band 15 at 0.70 VDD | % | -3 to 3 | row ilfd_tracking | 1.19 | -1.35 | -2.13 | 1.08 | -1.29 |
| ilfd | tracking, band 31 at 0.30 VDD | % | -3 to 3 | row ilfd_tracking | 0.949 | -2.52 | **-3.32 miss** | 0.524 | -2.16 |
| ilfd | tracking, band 31 at 0.70 VDD | % | -3 to 3 | row ilfd_tracking | 1.46 | -1.53 | -2.29 | 1.17 | -1.19 |
| bias | vbn and vbp error 100 ns after en | % | at most 0.1 | row bias_settling | 0.018 | 1.4e-05 | 8.8e-06 | 5.7e-05 | 0.004 |
| bias | pump reference current | µA | none | printed | 8.26 | 11.2 | 12.4 | 11.2 | 9.12 |
| pump | code 15 over code 0 | ratio | 8.5 to 12 | row pump_span | 10.4 | 10.1 | 10.2 | 9.65 | 10.5 |
| pump | least step | % | at least 12 | row pump_step_low | 15 | 15.3 | 15.5 | 13.7 | 14.7 |
| pump | largest step | % | at most 22 | row pump_step_high | 17.8 | 18.2 | 18.2 | 19.6 | 17.8 |
| pump | worst code against the tt table | % | -3 to 3 | pump budget | 0.733 | -1.51 | -1.27 | **-6.24 miss** | 1.87 |
| pump | worst up and down mismatch at 0.50 VDD | % | -5 to 5 | pump budget | 1.63 | 1.7 | 1.36 | 2.86 | 0.858 |
| count_div2 | highest input divided | GHz | none | printed | 14 | 14 | 14 | 14 | 14 |
| count_div2 | highest input over highest f_osc | ratio | at least 1.2 | divider budget | 1.79 | 1.72 | 1.7 | 1.67 | 1.99 |
| count_div2 | fewest output edges after a pause | edges | exactly 2 | bench pass rule | 2 | 2 | 2 | 2 | 2 |
| divider | highest input divided, every ratio | GHz | none | printed | 6 | 6 | 6 | 6 | 6 |
| divider | highest input over highest f_osc/2 | ratio | at least 1.2 | divider budget | 1.53 | 1.47 | 1.46 | 1.43 | 1.71 |
| divider | first edge from .ic, ratio 4 at 3 GHz | cycles | 12 to 13 | bench pass rule | 12.1 | 12.1 | 12.1 | 12.1 | 12.1 |
| divider | fdiv rise, 10% to 90% | ps | at most 20 | dividers note | 12.1 | 11.4 | 10.5 | 15.6 | 8.2 |
| divider | fdiv fall, 90% to 10% | ps | at most 20 | dividers note | 7.6 | 6.8 | 6.6 | 9.2 | 5.4 |
| pfd | up reset pulse at zero skew | ps | 40 to 100 | pfd budget | 79.8 | 56.2 | 51.3 | 82.5 | 48.9 |
| pfd | dn reset pulse at zero skew | ps | 40 to 100 | pfd budget | 80.9 | 58.8 | 54 | 85 | 50.7 |
| pfd | charge, fb 100 ps late | fC | above 0 | sign check | 5.11 | 6.54 | 7.2 | 6.68 | 5.59 |
| pfd | charge, fb 100 ps early | fC | below 0 | sign check | -4.71 | -7.12 | -8.29 | -6.49 | -5.91 |
| outbuf | swing into 20 fF at 6 GHz | % of VDD | at least 90 | crossing check | 103.1 | 102.7 | 102.5 | 102.2 | 103.3 |
| outbuf | duty cycle into 20 fF at 6 GHz | % | 45 to 55 | crossing check | 48.7 | 48.7 | 48.8 | 48.3 | 48.8 |
| outbuf | rise, 10% to 90% | ps | none | printed | 19.9 | 16.2 | 14.9 | 25.4 | 12 |
| outbuf | fall, 90% to 10% | ps | none | printed | 19.6 | 15.6 | 14.6 | 23.1 | 12.3 |

Three figures miss. The ILFD's free-running tracking leaves its ±3% window at ff_hot, at −3.06%
(band 15) and −3.32% (band 31), both at 0.30·VDD (doc/failures/ilfd-tracking-crossings.md). The
pump's code 15 falls 6.24% short of its tt table entry at ss_passives_low
(doc/failures/pump-table-crossings.md). Every other figure is within its budget at every crossing,
and no run failed.

Before commit 5bf5b5ff4e the pfd deck could not find its operating point at tt, the one corner
tried, because the source that enables the bias block and the source that drives the detector's en
were both tied to node en, which left the matrix singular. That commit gives the bias block its own enable node and changes nothing else
in the deck.

The range budget holds at every crossing, most narrowly for band 0 at 0.50·VDD at ff_passives_high
(6.19 GHz against 6.1 GHz), where the 15% larger bias resistors lower the ring current. Band 31
reaches at most 3.45 GHz at 0.50·VDD (ff_hot) against 3.9 GHz. At ff_hot the ILFD runs
slower than f_osc/2 at every point, by 1.1% to 3.3%, and the error grows toward the low end of the
control range and toward band 31. At ss_cold and ss_passives_low it runs faster, by up to 2.4%.

### After the ring, ILFD, bias and pump repairs

The rings branch (multi-phase injection of the ILFD, repeated starving parts) and the bias branch
(repeated amplifier input pairs, a pump trimmed by one ratio of degenerated units) were merged
into this branch, and the oscillator, ILFD, bias and pump rows were run again on the circuits and
benches as last changed in commit ce27f824db (`python3 scripts/crossings.py --jobs 2 --blocks
vco,ilfd,bias,pump --crossings NAME`, one crossing a run, in the order ff_hot, ss_passives_low,
ss_cold, ff_hot_low and ff_passives_high). The count_div2, divider, pfd and outbuf rows above were
not rerun. Their own circuits did not change in the merge, but the pfd deck loads the detector with
the bias block and the pump, which did. The second sweep covered all five crossings.

| Block | Figure | Unit | Budget | Source | ss_cold | ff_hot_low | ff_hot | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|---|---|
| vco | band 0 at 0.70 VDD | GHz | at least 6.3 | range budget | 8.07 | 8.38 | 8.41 | 8.99 | 7.18 |
| vco | band 0 at 0.50 VDD | GHz | at least 6.1 | range budget | 7.45 | 7.8 | 7.81 | 8.58 | 6.36 |
| vco | band 0 at 0.30 VDD | GHz | none | printed | 7.07 | 7.31 | 7.25 | 8.27 | 5.63 |
| vco | band 31 at 0.30 VDD | GHz | at most 3.8 | range budget | 2.29 | 3.25 | 3.29 | 3.18 | 2.25 |
| vco | band 31 at 0.50 VDD | GHz | at most 3.9 | range budget | 2.4 | 3.45 | 3.53 | 3.29 | 2.51 |
| vco | band 31 at 0.70 VDD | GHz | none | printed | 2.58 | 3.69 | 3.78 | 3.44 | 2.78 |
| ilfd | tracking, band 0 at 0.30 VDD | % | -3 to 3 | row ilfd_tracking | **4.01 miss** | 0.167 | -1.13 | **5.17 miss** | -0.973 |
| ilfd | tracking, band 0 at 0.70 VDD | % | -3 to 3 | row ilfd_tracking | **5.2 miss** | 1.82 | 0.584 | **6.34 miss** | 0.843 |
| ilfd | tracking, band 15 at 0.30 VDD | % | -3 to 3 | row ilfd_tracking | 2.35 | -0.745 | -1.96 | **3.63 miss** | -1.49 |
| ilfd | tracking, band 15 at 0.70 VDD | % | -3 to 3 | row ilfd_tracking | **3.09 miss** | 0.606 | -0.531 | **4.54 miss** | -0.158 |
| ilfd | tracking, band 31 at 0.30 VDD | % | -3 to 3 | row ilfd_tracking | 2.42 | -0.959 | -2.12 | **3.65 miss** | -1.41 |
| ilfd | tracking, band 31 at 0.70 VDD | % | -3 to 3 | row ilfd_tracking | **3.14 miss** | 0.383 | -0.718 | **4.55 miss** | -0.135 |
| bias | vbn and vbp error 100 ns after en | % | at most 0.1 | row bias_settling | 0.006 | 3.8e-06 | 3.4e-06 | **0.125 miss** | 0.004 |
| bias | pump reference current | µA | none | printed | 8.27 | 11.2 | 12.4 | 11.2 | 9.13 |
| pump | code 15 over code 0 | ratio | 8.5 to 12 | row pump_span | 9.63 | 8.71 | 8.8 | 8.84 | 9.59 |
| pump | least step | % | at least 12 | row pump_step_low | 14.6 | 13.8 | 13.9 | 14.1 | 14.6 |
| pump | largest step | % | at most 22 | row pump_step_high | 19.6 | 18.8 | 18.9 | 19 | 19.5 |
| pump | worst code against the tt table | % | -3 to 3 | pump budget | 1.42 | **-8.24 miss** | **-7.3 miss** | **-6.88 miss** | 0.970 |
| pump | worst up and down mismatch at 0.50 VDD | % | -5 to 5 | pump budget | 0.479 | 0.784 | 0.605 | 1.77 | 0.212 |

The repairs bring the ILFD's tracking at ff_hot inside its window (worst −2.12% at band 31,
0.30·VDD), but at the slow crossings the divider now runs fast, most of all at band 0 and at
0.70·VDD. Four of the six points miss at ss_cold (up to +5.2%) and all six at ss_passives_low (up to
+6.34%). The repaired bias block settles to 0.125% in 100 ns at ss_passives_low, against 0.1%. The
repaired pump's ratios fall behind the tt table by about 0.5% a code at ff_hot_low, ff_hot and
ss_passives_low, to −8.24%, −7.3% and −6.88% at code 15, and stay within 1.42% at ss_cold, while the
span and the steps meet their rows at every crossing run. At ff_hot_low every repaired row other
than the pump table is met, and at ff_passives_high every repaired row is met. These misses are open (doc/failures/ilfd-tracking-crossings.md,
doc/failures/bias-settling-low-resistors.md and doc/failures/pump-table-crossings.md).

## CPU time

CPU seconds of ngspice for each deck at each crossing, summed over its runs, from the sweep of the landed circuits:

| Deck | ss_cold | ff_hot_low | ff_hot | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| bias_settling.sp | 33 | 31 | 26 | 27 | 29 |
| count_div2.sp | 91 | 110 | 116 | 104 | 105 |
| divider.sp | 406 | 399 | 440 | 413 | 414 |
| ilfd_tracking.sp | 162 | 176 | 149 | 172 | 147 |
| outbuf.sp | 1 | 0 | 1 | 1 | 1 |
| pfd.sp | 141 | 131 | 144 | 148 | 129 |
| pump_code.sp | 10 | 6 | 6 | 7 | 10 |
| vco_band.sp | 89 | 90 | 68 | 94 | 94 |

The whole sweep took 4,734 s (79 minutes) of CPU, of which the tt pump table took 10 s. The divider
deck takes 44% of it.

CPU seconds of the repaired rows, from the second sweep:

| Deck | ss_cold | ff_hot_low | ff_hot | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| bias_settling.sp | 60 | 64 | 59 | 64 | 63 |
| ilfd_tracking.sp | 241 | 217 | 211 | 235 | 230 |
| pump_code.sp | 18 | 20 | 16 | 14 | 28 |
| vco_band.sp | 120 | 100 | 95 | 95 | 103 |

Each crossing of the second sweep took 15 s to 19 s for its tt pump table and 399 s to 458 s in all, 2,137 s for the five.
