# Fast start slowed by the line capacitor on the diode

With transmission gates of 16 fins a device as the filter bypass, 200 kOhm and 10 pF line filters and a 130 kOhm and 1 pF delay, vbn was 0.165% and vbp 0.065% short of their diodes' final voltages 100 ns after en at ss. The figures come from benches/bias_settling.sp with the diode nodes and the start signals written out, run through `python3 scripts/run_deck.py` at ss (schematic, mismatch = 0). The row bias_settling would have read vbn against its own value at 300 ns, 0.086%, because the filter held the rest of the error.

## Cause

While the bypass is closed the 10 pF line capacitor sits on the diode, and it adds a pole of about 10 pF over the diode's transconductance, 5 ns at ss, to the loops' own settling with a time constant of about 14 ns. The gate's resistance added a further lag of vbn behind its diode. At ss the delay opened the bypass at 112 ns, so the error at 100 ns was the whole chain's.

## Fix

The transmission gates have 32 fins a device, which removed most of the lag, and the delay resistor is 200 kOhm, so that the bypass opens after the 100 ns of the row at tt and ss and at 100 ns at ff. With 300 kOhm and 6 pF on the lines, vbn and vbp were within 0.016% and 0.018% of their diodes' final voltages 100 ns after en at ss. The block keeps 10 pF, which gives 0.049% and 0.053% at ss in `make deck DECK=benches/bias_settling.sp CORNER=ss`, because 6 pF left 4.4 dB more noise on the lines at 1 MHz (.noise of benches/bias_noise.sp at the N = 24 lock state of the blocks bench at tt).
