ILFD locking edges, one ramp of the injected input away from the operating point
.include corner.spice
.include leaves.spice
.include circuits/vco.sp
.include circuits/ilfd.sp
.param mismatch=0
.param band=15
.param vctrl_ratio=0.3
.param shift=0.05
.param t_hold=6n
.param t_ramp=40n
.param t_step=2p

* band code bits
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
.param bit4={floor(band/16)}

* supply and static controls
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}
vb3 b3 0 {bit3*vdd}
vb4 b4 0 {bit4*vdd}
vcontrol vset 0 {vctrl_ratio*vdd}
rcontrol vset vctrl 1k

* bias, loaded by the idle pump at code 7 and the filter with its forcing switches off
xbias en cal ibias vbn vbp v_lo v_mid v_hi vdd 0 bias
xpump 0 vdd 0 vdd vdd vdd vdd 0 ibias cp vdd 0 pump
xfilter cp vctrl 0 0 0 v_lo v_mid v_hi 0 loop_filter

* The driving oscillator starts at the divider's own band and control voltage, then its bias is ramped
* so that its frequency sweeps away from the operating point (up for a positive shift).
vshiftn vbn_drive vbn pwl(0 0 {t_hold} 0 {t_hold+t_ramp} {shift})
vshiftp vbp vbp_drive pwl(0 0 {t_hold} 0 {t_hold+t_ramp} {shift})
xvco vctrl vbn_drive vbp_drive b0 b1 b2 b3 b4 tap0 tap1 tap2 vdd 0 vco

* divider and the loads of every tap
xilfd vctrl vbn vbp b0 b1 b2 b3 b4 tap0 tap2 tap1 half vdd 0 ilfd
xcount tap1 fcnt vdd 0 count_div2
xoutbuf tap2 clk_out vdd 0 outbuf
cload clk_out 0 20f
xdividerin half halfb vdd 0 outbuf

.ic v(tap0)=0 v(tap1)={vdd} v(half)=0 v(xvco.mean)={vdd/2}
.options method=trap rshunt=1e10
.save v(tap0) v(half)
.tran {t_step} {t_hold+t_ramp} 0 {t_step}
.end
