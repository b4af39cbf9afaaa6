# Calibration logic

The logic is not built yet. This page fixes the behaviour that the RTL, the bring-up code and the
model must share, so that each is written to one reading. Rows that depend on it stand in
signoff/pending.

## Ports

| Port | Direction | Use |
|---|---|---|
| clk, rst_n | in | reference clock, asynchronous reset with synchronised release |
| fcnt | in | f_osc/2 from count_div2 |
| psel, penable, pwrite, paddr[5:0], pwdata[15:0] | in | APB register access |
| prdata[15:0], pready, pslverr | out | APB response |
| en, cal, pfd_en, band[4:0], ratio[2:0], icp[3:0], force_lo, force_mid, force_hi | out | analog controls |
| locked, lock_lost | out | status, also in the registers |

## Start and ratio changes

Calibration never starts at reset release. Reset leaves the bias off (en low), the detector
disabled and locked clear. Software writes the ratio register and then sets the start bit of the
control register. Start latches the ratio, clears locked, lock_lost and the failure flag, disables
the detector and runs the whole sequence from bias start. A ratio write takes effect only at the
next start, so the divider never changes its modulus under a running loop. After lock_lost the
logic keeps the codes it has and raises the status bit, and software restarts by setting start again.

## Sequence

In reference cycles: bias start 25, force v_mid 24, a binary band search of five steps of 8
settling and 16 counting cycles, the neighbouring band counted and the nearer one kept, gain counts
at v_trim_lo and v_trim_hi of 24 settling and 128 counting cycles on both edges of fcnt, trim, force
v_mid 24, release and acquire, lock detect. The ring bias settles within the 25 cycles of bias start
at every corner, measured on the bias block's transistors (doc/rings.md), so the first band count
sees the final oscillator current. The cold-start model must carry that measured settling.

Calibration fails, with a sticky flag and no lock claimed, only when the gain counts extrapolated to
0.30·VDD and 0.70·VDD in the chosen band do not reach the target, or when the gain count lies
outside its plausible range. Lock is declared when the fcnt count over 32 reference cycles equals
32·M within one count in two windows in a row, and lost when it is off by more than two.
