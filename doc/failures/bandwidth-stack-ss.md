# Bandwidth stack below 6 MHz at ss

The blocks bench at ss gave bandwidth_min_mhz = 5.20 against the specification's 6 MHz, at N = 22, while every trimmed bandwidth lay between 7.25 and 7.69 MHz. Two causes stacked.

The gain was counted between v_trim_lo and v_trim_hi, a chord whose slope is the gain at v_mid, while the loop locks where the chosen band meets the target. At ss the lock points lie between 0.2794 and 0.3634 V (0.42 to 0.55·VDD), and the ss bands bend more than the others, so the chord missed the gain at the lock point by up to 10.9% (band 3 at N = 22, one half tap step below v_mid). With two counts of quantisation the gain measurement took 5.3 to 12.3% of the stack against its 4% budget.

The trim also aimed Icp·R1·Kvco/(2πN) at 7.75 MHz. C2 and C3 take part of the pump current near the crossover, so that aim gives a unity gain of 7.45 MHz with the typical filter and 7.34 MHz with the ss filter, and the whole stack sat about 5% low in the 6 to 10 MHz window.

## Fix

The trim now takes the gain at the lock point. The logic places the lock point between the taps from the two gain counts and the target, and scales the chord by 1 + κ·x, where κ is the rise of the gain from v_mid to v_trim_hi, a register that resets to the typical characterisation's 0.078 (doc/logic.md). The trim constant now aims the typical loop's unity gain itself at 7.75 MHz, which raises it from 34.0 to 35.37. The gain count at the lock point is kept in quarter counts, so that the rounding of the correction adds an eighth of a count, not half a count.

## Attempts

Each figure is the model's bandwidth_min_mhz on the parameter file that the blocks bench wrote at ss from the schematic. Rows marked "loop model" were computed by model/loop.py at the lock states of the first row's cold start, without a new cold start, so their trim codes are those of the old rule.

| Change | bandwidth_min_mhz at ss | Worst gain term | Run |
|---|---|---|---|
| none | 5.20 | 12.3% | blocks bench at ss |
| κ = 20/256 (0.078, the typical characterisation) | 5.79 | 4.0% | loop model |
| κ = 25/256 (0.097, the ss characterisation's own) | 5.85 | 3.1% | loop model |
| κ = 20/256 and the trim constant on the unity gain | 6.01 | 4.0% | blocks bench at ss |
| the same with the correction in quarter counts | 6.04 | 3.7% | blocks bench at ss |

Even a curvature exact for ss left the figure below 6 MHz, because the stack was centred 5% low. The centring alone, without the curvature correction and with two counts of quantisation, gives 5.41 MHz (loop model at the lock states of the fourth row's run).

Three other repairs were weighed and not built. Choosing the tap pair from where the band search leaves the oscillator (v_trim_lo and v_mid, or v_mid and v_trim_hi) halves the curvature error but halves the count and so doubles its quantisation, which is already 1.4 to 2.1% at the slow ss bands. A third 128-cycle count at v_mid would give the curvature of each band, but the errors of three counts can reach 5% of the gain or more at the edge of the taps, and it adds 155 cycles to the calibration. Longer gain counts would cut the quantisation but depart from the architecture's 128 cycles and add about 1 µs to the lock time.

## What remains

The row is met at ss with 6.04 MHz, and at tt and ff with 6.47 and 6.51 MHz (blocks bench at each corner, doc/model.md), so the margin is small at ss. Half a trim step (8.2 to 8.7%) and the pump mismatch at 3 sigma (6%) are fixed by the register table and the bias budget, the Icp·R1 term at ss is 2.0%, and what is left of the gain term is the quantisation of the gain counts in the slow bands and the difference between the ss curvature (0.097) and the register's 0.078.
