# Bandwidth stack below 6 MHz at ss

With the blocks bench's ss parameter set, the model's worst low bandwidth is 5.46 MHz at N = 22, below the specification's 6 MHz, while every trimmed bandwidth lies between 6.66 and 8.43 MHz. The stack there is 27.0%. Half a trim step (8.7%) and the pump mismatch at 3 sigma (6%) are fixed by the table and the bias budget, and the gain measurement takes 6.8 to 8.8% at every ratio against its 4% budget. The ss bands bend more than the tt ones, and the gain counted between v_trim_lo and v_trim_hi is the slope at 0.50·VDD, while the loop locks between 0.45 and 0.55·VDD. The fault is still open. A gain count centred on the lock voltage and finer trim steps are the candidates, and neither has been tried.
