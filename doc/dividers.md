# Dividers and output buffer

This note covers the three digital-style high-speed blocks: count_div2, which divides a VCO tap by two for the frequency counter, divider, which divides the ILFD output by M = 8 to 12 for the PFD, and outbuf, which drives clk_out. All devices are lvt at l = 20n. Every bench figure below comes from a schematic transient in ngspice.

## count_div2

count_div2 is a true single-phase clock (TSPC) flip-flop whose inverted output is fed back to its data input, followed by one output inverter. It is clocked directly by the VCO tap, so the counter sees the oscillator and not the ILFD. The four clock devices have one fin each, so the tap carries four fins of gate, the load of two minimum inverters and the same as the outbuf input. The tap swings short of both rails with slow edges (0.053 V to 0.678 V with a 72 ps rise at ff, 0.735 V, 110 °C, band 31 and 0.30·VDD), so the clock device below the held node state is rvt.

| Port | Direction | Use |
|---|---|---|
| in | in | VCO tap |
| out | out | f_osc/2 to the counter clock (fcnt) |
| vdd, vss | supply | |

| Device | Fins | Reason |
|---|---|---|
| latch_data_p, latch_clock_p, latch_data_n | 2, 1, 1 | input latch, transparent while in is low |
| precharge_p, evaluate_data_n, evaluate_clock_n | 1, 2, 1 | precharged stage, evaluates while in is high |
| state_p, state_clock_n, state_data_n | 2, 1, 2 | output latch on node state, state_clock_n rvt |
| out_p, out_n | 1, 1 | keeps the counter's load off the dynamic node |

The node state is dynamic only while in is low, and the input latch node x only while in is high. While the tap is low, state_clock_n's gate sits about 50 mV above ground, and an lvt device there leaks a high state away within half a period at 110 °C with fast devices. The rvt device holds state at 0.654 V or above through every low phase at ff, 0.735 V, 110 °C, band 31 and 0.30·VDD. While the tap is high, latch_clock_p's leakage only pulls x further up, and a low x is held by latch_data_n. The bench divides at 2 GHz, where a node holds for 250 ps, at every corner and crossing, and the tap-clocked deck below divides at every band at both ends of the control range. A toggle flip-flop has no illegal state, so if the input stops and a held node leaks away, the divider at most loses or gains one count when the input returns and then divides again. The bench holds the input high for 50 ns and then low for 50 ns at 2 GHz and counts two output edges in the four input cycles after each pause.

## divider

The divider is three 2/3 cells in a chain (divider_cell) behind one input inverter, so the cells count falling edges of the ILFD output. The chain divides by M = 8 + 4·ratio2 + 2·ratio1 + ratio0, and the ratio bits drive the cells' program inputs directly. The last cell's modin is tied to vdd. The output is the first cell's modulus signal, a pulse one input period wide once every M input cycles, so its rising edge follows an input edge through a single flip-flop.

| Port | Direction | Use |
|---|---|---|
| in | in | ILFD output |
| ratio0, ratio1, ratio2 | in | M − 8, static CMOS levels |
| out | out | fdiv, to the PFD fb input and the core's fdiv port |
| vdd, vss | supply | |

Each divider_cell (ports clk, modin, p, prescaled, modulus, vdd, vss) holds two TSPC flip-flops with their logic merged into the first stage. At each rising edge of clk the prescaler flip-flop sets prescaled = not (prescaled or modulus·p) and the modulus flip-flop sets modulus = prescaled·modin. The next cell is clocked by prescaled. A cell therefore divides by two, or by three in the one output period in which modin is high and p is set, and its modulus output is high for exactly one of its input periods. The modulus flip-flop's TSPC output is inverted, so a small inverter restores modulus for the previous cell and for the divider output.

| Device (divider_cell) | Fins | Reason |
|---|---|---|
| swallow_p, program_p, prescaled_data_p, prescaled_clock_p | 2, 2, 2, 2 | three-high pull-up of the prescaler's first stage |
| prescaled_data_n, program_n, swallow_n | 1, 1, 1 | program_n sits next to the sample node, so swallow_n switching below it shares no charge onto that node |
| prescaled precharge p, evaluate n, evaluate clock n | 1, 2, 2 | |
| prescaled_p, prescaled_clock_n, prescaled_n | 2, 2, 2 | drives the next cell's clock |
| modulus_data_p, modulus_in_p, modulus_clock_p | 1, 1, 1 | modin pull-up keeps the sample node static while prescaled is high and modin is low |
| modulus_in_n, modulus_data_n | 1, 1 | modin next to the sample node, as above |
| modulus precharge p, evaluate n, evaluate clock n | 1, 3, 3 | fast evaluation keeps the output stage's race short |
| modulus_bar_p, modulus_bar_n, modulus_bar_clock_n | 2, 1, 1 | weak stack, see below |
| modulus_p, modulus_n | 3, 3 | fdiv edges, and a low threshold against dips on modulus_bar |

| Device (divider) | Fins | Reason |
|---|---|---|
| clock_p, clock_n | 3, 2 | input inverter, drives eight clock gates of the first cell |

A TSPC output stage that must stay high through a clock edge is briefly pulled down while the precharged node above it discharges. On modulus_bar this happens in every cycle in which the output stays low. The modulus flip-flop therefore has a fast evaluating stage, a one-fin output stack with the precharged node's device next to the output, and an output inverter with a strong pull-down. In a tt transient at 3 GHz input, for ratios 0, 3 and 4, the worst dip of modulus_bar was to 0.54 V and fdiv stayed below 7 mV between pulses.

### Starting state

The closed-loop deck starts the divider with .ic in the state just after an output rising edge, with the divider input low at t = 0 (the ILFD output has just fallen, so the cells' clock is high). In that state every cell has prescaled low and modulus high, for every ratio. With X the divider instance, the set is:

| Node | Level |
|---|---|
| X.clock | vdd |
| X.prescaled0, X.prescaled1, X.prescaled2 | 0 |
| fdiv (the out net), X.modulus1, X.modulus2 | vdd |
| X.xcell0.modulus_bar, X.xcell1.modulus_bar, X.xcell2.modulus_bar | 0 |
| X.xcell0.prescaled_sample, X.xcell0.modulus_sample | 0 |
| X.xcell1.prescaled_sample, X.xcell1.modulus_sample, X.xcell2.prescaled_sample, X.xcell2.modulus_sample | vdd |
| X.xcellK.prescaled_precharge, X.xcellK.modulus_precharge for K = 0, 1, 2 | vdd |

The sample nodes of cells 1 and 2 are driven in this state, because their clock is low. With a program bit of 1 their prescaled_sample settles to 0 within picoseconds, long before that cell's next clock edge. The first output rising edge then follows the M-th falling edge of the input.

## outbuf

outbuf is three inverters with fins of 2/2, 8/6 and 30/24 (p/n), from a VCO tap to clk_out. The first stage presents four fins of gate, the same as count_div2. The p devices are wider because the lvt PMOS is the weaker device per fin.

| Port | Direction | Use |
|---|---|---|
| in | in | VCO tap |
| out | out | clk_out, 20 fF |
| vdd, vss | supply | |

## Results

Every bench drives its input from a PULSE source behind 1 kΩ, with 30 ps edges for count_div2 and outbuf and 40 ps for the divider. count_div2 drives a one-fin inverter and 0.3 fF, and the divider drives two one-fin inverters and 0.5 fF of wire. A trial frequency passes when the output crosses both 20% and 80% of vdd rising exactly the expected number of times in a fixed window (10 for count_div2 over 20 input cycles, 3 for the divider over 3·M input cycles). For the divider the first rising edge from the starting state must also fall in the M-th input cycle. The highest working frequency is the highest list entry below which every entry passed, so a value equal to the top of the list is a lower bound.

The count_div2 figures come from `python3 scripts/run_deck.py benches/count_div2.sp CORNER` on commit 4145541, and the other blocks' figures from runs on circuits that have not changed since (schematic, mismatch = 0).

| Figure | tt | ss | ff | Required | Deck |
|---|---|---|---|---|---|
| count_div2 highest input, list to 14 GHz | 14 GHz | 14 GHz | 14 GHz | 8.5, 7.8, 9.0 GHz | benches/count_div2.sp |
| divider highest input, every ratio, list to 6 GHz | 6 GHz | 6 GHz | 6 GHz | 3.8 GHz | benches/divider.sp |
| divider first edge from .ic, ratio 4 at 3 GHz | 12.08 input cycles | | | M = 12 | benches/divider.sp |
| fdiv rise, fall (10% to 90%), ratio 4 at 3 GHz | 11.0 ps, 6.9 ps | | | under 20 ps | benches/divider.sp |
| outbuf rise, fall at 6 GHz into 20 fF | 17.2 ps, 16.6 ps | 25.4 ps, 23.1 ps | 12.0 ps, 12.3 ps | under 20 ps at tt | benches/outbuf.sp |

| Power at 6 GHz output, tt | Measured | Budget |
|---|---|---|
| count_div2 at 6 GHz input | 2.9 µW | 0.2 mW |
| divider at 3 GHz input, ratio 4 | 6.4 µW | 0.4 mW |
| outbuf at 6 GHz into 20 fF | 77 µW | 0.5 mW |

The power figures include each block's own load stage (the output inverter of count_div2 and the last outbuf stage with its 20 fF), and not the current the bench source delivers into the input gates.

### count_div2 on the tap

benches/count_tap.sp clocks count_div2 from tap1 of the oscillator with every tap load of the core: the injected ILFD with the divider's input inverter on its output, outbuf into 20 fF, and a counter flip-flop's clock pin (0.6 fF) on fcnt. Band and vctrl are held, and the deck gives 2·f_fcnt/f_osc − 1 from tap1 rises 8 to 24 and fcnt rises 4 to 12. The crossing sweep runs it at bands 16, 20, 24, 28 and 31 at 0.30 and 0.70·VDD and holds the worst point within ±0.1%, which a slip of one fcnt edge in the window exceeds a hundredfold. The figures are in doc/crossings.md. A one-off run of every band at both ends of the control range at tt, ss, ff and the five crossings divided at all 512 points (doc/failures/count-div2-tap-leakage.md).

| Block | Device instances | Aim |
|---|---|---|
| count_div2 | 11 | 12 |
| divider (input inverter and 3 × 26 in divider_cell) | 80 | 60 |
| outbuf | 6 | 8 |

The divider is 20 instances above its aim. A TSPC flip-flop inverts, and every cell needs both the modulus signal and a flip-flop that samples it, so each cell holds two flip-flops and one inverter. The modin pull-up adds one device a cell and the program gating four.

## Simulation notes

At ff and -40 °C the DC operating point of a TSPC stage, whose output node has no conducting path while the clock is low, came out as NaN. The benches therefore set `.options rshunt=1e10`, a 10 GΩ shunt on every node whose time constant with the node capacitance is microseconds, and the divider bench also fixes its state with .ic. A deck that contains count_div2 needs the same option or an .ic on its state node.
