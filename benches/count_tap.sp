count_div2 clocked by the oscillator tap bench
.include corner.spice
.include leaves.spice
.include circuits/vco.sp
.include circuits/ilfd.sp
.param mismatch=0
.param band=31
.param vctrl_ratio=0.3
.param tstop=15n

* band code bits
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
.param bit4={floor(band/16)}

* supplies
vsupply vdd 0 {vdd}

* static controls
ven en 0 {vdd}
vcal cal 0 0
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}
vb3 b3 0 {bit3*vdd}
vb4 b4 0 {bit4*vdd}
vcontrol vset 0 {vctrl_ratio*vdd}
rcontrol vset vctrl 1k

* bias, with the pump input diode as the ibias load
xbias en cal ibias vbn vbp v_lo v_mid v_hi vdd 0 bias
Npumpdiode ibias ibias vdd vdd pmos_lvt l=40n nfin=11 delvtrand={mismatch*agauss(0,sigvt,1)}

* oscillator with the injected divider and every tap load of the core
xvco vctrl vbn vbp b0 b1 b2 b3 b4 tap0 tap1 tap2 vdd 0 vco
xilfd vctrl vbn vbp b0 b1 b2 b3 b4 tap0 tap2 tap1 half vdd 0 ilfd
xcount tap1 fcnt vdd 0 count_div2
xoutbuf tap2 clk_out vdd 0 outbuf
cload clk_out 0 20f

* loads: a counter flip-flop's clock pin on fcnt, the divider's input inverter on half
cfcnt fcnt 0 0.6f
cw_fcnt fcnt 0 {cwire}
Ndivider_in_p clock half vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
Ndivider_in_n clock half 0 0 nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Ncell_clock_p vdd clock vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigvt,1)}
Ncell_clock_n 0 clock 0 0 nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigvt,1)}
cw_clock clock 0 {cwire}
cw_half half 0 {cwire}

.ic v(tap0)=0 v(tap1)={vdd} v(half)=0 v(xilfd.node1)={vdd} v(xvco.mean)={vdd/2}

* autostop ends the run at the last measured edge, and tstop only bounds a ring that runs slow
.options method=trap rshunt=1e10 trtol=1 autostop
.tran 1p {tstop}

* sixteen oscillator periods against eight fcnt periods over the same stretch
.meas tran tfirst when v(tap1)={vdd/2} rise=8
.meas tran tlast when v(tap1)={vdd/2} rise=24
.meas tran f_osc param='16/(tlast-tfirst)'
.meas tran cfirst when v(fcnt)={vdd/2} rise=4
.meas tran clast when v(fcnt)={vdd/2} rise=12
.meas tran f_count param='8/(clast-cfirst)'
.meas tran division param='2*f_count/f_osc-1'
.end
