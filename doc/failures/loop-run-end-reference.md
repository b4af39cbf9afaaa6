# Reference edge left out at the end of the loop run

The first run of the shortened loop bench (step at 40 ns, end at 370 ns, signoff sim loop at tt on
the working tree, schematic) met every row, but its spur read −48.3 dBc and its settled vctrl
0.66 mV below the preset, where the 100 ns ending at 350 ns of the same run gave −61.4 dBc.

The reference source wrote a rising edge only where its falling edge, half a period later, still
came before the end of the run. The 370 ns run ended 1.85 ns after the reference edge at 368.15 ns,
so that edge was left out. The feedback edge at 368.15 ns then met the detector alone, and the pump
drove down for the last 1.85 ns. vctrl fell by about 7 mV, the last output edges came late, and the
figure window took in both. The 600 ns run ended 3.85 ns after its last reference edge and never
met the case.

| Window of clk_out edges | ref_spur_dbc |
|---|---|
| 250 to 290 ns | −61.1 |
| 290 to 330 ns | −60.4 |
| 330 to 370 ns | −39.5 |
| 250 to 350 ns | −61.4 |
| 270 to 370 ns, the figure window | −48.3 |

The reference source now writes every rising edge that starts before the end of the run, and the
bench's lengths are whole reference cycles (10 before the step, 58 of settling and the 25 of the
figure window, 372 ns in all), so that the run ends 3.85 ns after its last reference edge as the
600 ns run did and the window averages whole cycles. tests/test_corner.py holds an edge whose fall
lies past the end. The figures of the run after the repair are in doc/loop.md.
