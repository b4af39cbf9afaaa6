ILFD locking range bench
.include corner.spice
.include leaves.spice
.include circuits/vco.sp
.include circuits/ilfd.sp
.param mismatch=0
.param band=15
.param vctrl_ratio=0.3
.param band_osc=15
.param vctrl_osc_ratio=0.3
.param tstop=20n

.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
.param bit4={floor(band/16)}
.param obit0={band_osc-2*floor(band_osc/2)}
.param obit1={floor(band_osc/2)-2*floor(band_osc/4)}
.param obit2={floor(band_osc/4)-2*floor(band_osc/8)}
.param obit3={floor(band_osc/8)-2*floor(band_osc/16)}
.param obit4={floor(band_osc/16)}

vsupply vdd 0 {vdd}
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}
vb3 b3 0 {bit3*vdd}
vb4 b4 0 {bit4*vdd}
vo0 o0 0 {obit0*vdd}
vo1 o1 0 {obit1*vdd}
vo2 o2 0 {obit2*vdd}
vo3 o3 0 {obit3*vdd}
vo4 o4 0 {obit4*vdd}
vcontrol vset 0 {vctrl_ratio*vdd}
rcontrol vset vctrl 1k
vcontrolosc vseto 0 {vctrl_osc_ratio*vdd}
rcontrolosc vseto vctrlo 1k

ven en 0 {vdd}
vcal cal 0 0
xbias en cal ibias vbn vbp v_lo v_mid v_hi vdd 0 bias
Npumpdiode ibias ibias vdd vdd pmos_lvt l=40n nfin=11 delvtrand={mismatch*agauss(0,sigvt,1)}
xvco vctrlo vbn vbp o0 o1 o2 o3 o4 tap0 tap1 tap2 vdd 0 vco
xilfd vctrl vbn vbp b0 b1 b2 b3 b4 tap0 tap2 tap1 half vdd 0 ilfd
xcount tap1 fcnt vdd 0 count_div2
xoutbuf tap2 clk_out vdd 0 outbuf
cload clk_out 0 20f
xdivin half halfb vdd 0 outbuf

.ic v(tap0)=0 v(tap1)={vdd} v(xvco.mean)={vdd/2}
.options method=trap rshunt=1e10
.tran 1p {tstop}
.meas tran o1 when v(tap0)={vdd/2} rise=1 td={tstop/2}
.meas tran o2 when v(tap0)={vdd/2} rise=31 td={tstop/2}
.meas tran h1 when v(half)={vdd/2} rise=1 td={tstop/2}
.meas tran h2 when v(half)={vdd/2} rise=16 td={tstop/2}
.meas tran f_osc param='30/(o2-o1)'
.meas tran f_ilfd param='15/(h2-h1)'
.meas tran ratio_error param='2*f_ilfd/f_osc-1'
.end
