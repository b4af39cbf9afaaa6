# Bias currents under the multiplier rule

The equivalence run (doc/equivalence.md) holds each figure of the lumped circuit to the expanded one
within a quarter of the figure's sigma at every seed. The ILFD tracking, the vbn ring current and the
pump code currents meet it at tt and ff. The vbp ring current and the pump reference do not.

| Figure | Corner | Sigma over 16 seeds | Largest difference | Seeds beyond a quarter sigma |
|---|---|---|---|---|
| ring_p_current | tt | 2.9% | 0.31 sigma | 3 |
| ring_p_current | ff | 2.9% | 0.42 sigma | 6 |
| pump_reference | tt | 1.3% | 0.65 sigma | 5 |
| pump_reference | ff | 1.1% | 0.82 sigma | 9 |

The differences are at most about 1% of each current, and the two copies' sigmas agree within 7.2%.
They fail against a quarter sigma because these currents spread little.

## Cause

Each amplifier of the bias block has input pairs of 48 single-fin units a side and mirror loads of 12
units, at about 4.8 µA a side. An operating point of the lumped circuit at tt (seed 1, the bias
mismatch deck, ngspice .op) gives gm/Id of 32 per volt for the vbp and pump pairs and 30 for their
loads, which is weak inversion. There the sum of n exponential currents depends on the spread of the
offsets inside the group, not only on their mean, so the lumped instance misses the expanded group by
a share that changes from seed to seed. The vbp diode runs at gm/Id of 8.5 per volt and is not the
likely cause. Which of the pairs and loads gives the most has not been separated by a run.

## Fix, not built

The architecture runs matched groups in strong inversion where the headroom allows. The amplifiers'
tail currents can rise, or their units can be longer at fewer fins, so that each pair works above
gm/Id of about 15 per volt, with the sense voltages unchanged. This changes the bias block, whose
figures then have to be run again at every corner, and it was not done on this revision. The row
stays in signoff/pending as equivalence.

## Status

The bias block now has stacked pairs and loads (doc/bias.md), but their drain rows still run at gm/Id of 21 to 32 per volt at tt (bias-strong-inversion.md). Only the bias deck of the equivalence run has been run on it, at tt and seeds 1 to 8, through the functions of scripts/equivalence.py called from a driver outside the repository rather than through `make equivalence`. The expanded copy of seed 8 found no operating point ("Transient op failed, timestep too small"), so the comparison covers seeds 1 to 7 (schematic).

| Figure | Sigma expanded | Sigma lumped | Largest difference | Seeds beyond a quarter sigma |
|---|---|---|---|---|
| ring_n_current | 19.42 µA | 19.53 µA | 0.20 sigma | none |
| ring_p_current | 25.98 µA | 25.03 µA | 0.17 sigma | none |
| pump_reference | 0.0288 µA | 0.0284 µA | 0.31 sigma | 4 |

The vbp ring current now passes, and the pump reference's largest difference fell from 0.65 to 0.31 sigma at tt. Its miss at seed 4 is 0.0089 µA, 0.09% of the current, because the reference now spreads by only 0.29%. The expanded copies took 71 to 111 CPU-seconds a seed and the lumped copies 1.1 to 1.5. At ff the expanded copy of seed 1 ran 11 CPU-minutes without finishing its operating points and the run was stopped, so ff has no figures on this block, and `make equivalence` may stall there in the same way. The tracking figures were not run.
