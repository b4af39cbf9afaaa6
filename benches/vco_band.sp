VCO band bench
.include corner.spice
.include leaves.spice
.include circuits/vco.sp
.include circuits/ilfd.sp
.param mismatch=0
.param band=0
.param vctrl_ratio=0.5
.param tstop=4n

* band code bits
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
.param bit4={floor(band/16)}

* supplies, separate for the oscillator and divider currents
vsupply vdd 0 {vdd}
vvco vddvco 0 {vdd}
vilfd vddilfd 0 {vdd}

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

* oscillator, divider and the tap loads
xvco vctrl vbn vbp b0 b1 b2 b3 b4 tap0 tap1 tap2 vddvco 0 vco
xilfd vctrl vbn vbp b0 b1 b2 b3 b4 tap0 tap2 tap1 half vddilfd 0 ilfd
xcount tap1 fcnt vdd 0 count_div2
xoutbuf tap2 clk_out vdd 0 outbuf
cload clk_out 0 20f
xdividerin half halfb vdd 0 outbuf

.ic v(tap0)=0 v(tap1)={vdd} v(xvco.mean)={vdd/2}

* autostop ends the run at the ninth rising edge, and tstop only bounds a ring that runs slow
.options method=trap rshunt=1e10 autostop
.tran 1p {tstop}

.meas tran tfirst when v(tap0)={vdd/2} rise=3
.meas tran tlast when v(tap0)={vdd/2} rise=9
.meas tran f_osc param='6/(tlast-tfirst)'
.end
