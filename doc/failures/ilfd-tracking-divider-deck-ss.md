# ILFD tracking above 3% in the divider deck at ss

The divider seed sweep's tracking run, on the nominal circuit at ss and 0.70·VDD, read 2·f_ILFD/f_osc − 1 = +3.53% at band 0 (+1.48% at band 15, +1.44% at band 31), from benches/divider_lock.sp with free_running = 1 at 50 steps in band 0's period (`python3 scripts/divider.py seeds --corners ss ff --seeds 0 --jobs 1`, schematic). The same run at tt read +2.89% at band 0. The row ilfd_tracking holds the blocks bench's worst figure over bands 0, 15 and 31 and three control levels within ±3%, and that bench read 2.97% at ss (signoff/pending, ilfd_tracking_margin), so the divider deck reads a larger tracking than the row's bench. The divider deck adds the divider's input inverter and the first cell's clock gates on the ILFD output, and its runs differ in length and step; which of these sets the difference has not been traced. The divider still held every band of divider_high at ss (0 unlocked points, seed 202). This remains open with the pending row ilfd_tracking_margin.
