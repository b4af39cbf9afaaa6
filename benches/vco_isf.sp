VCO impulse sensitivity bench
.include corner.spice
.include leaves.spice
.include circuits/vco.sp
.include circuits/ilfd.sp
.param mismatch=0
.param band=4
.param vctrl_v=0.21
.param tstop=20n
.param t_max=0.8p
.param kick_cap=0.1f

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
vcontrol vset 0 {vctrl_v}
rcontrol vset vctrl 1k

* bias, with the pump input diode as the ibias load
xbias en cal ibias vbn vbp v_lo v_mid v_hi vdd 0 bias
Npumpdiode ibias ibias vdd vdd pmos_lvt l=40n nfin=11 delvtrand={mismatch*agauss(0,sigvt,1)}

* oscillator, divider and the tap loads, as in the loop
xvco vctrl vbn vbp b0 b1 b2 b3 b4 tap0 tap1 tap2 vddvco 0 vco
xilfd vctrl vbn vbp b0 b1 b2 b3 b4 tap0 tap2 tap1 half vddilfd 0 ilfd
xcount tap1 fcnt vdd 0 count_div2
xoutbuf tap2 clk_out vdd 0 outbuf
cload clk_out 0 20f
cfcnt fcnt 0 0.6f
xdividerin half halfb vdd 0 outbuf

* Each tap takes its kicks through a small capacitor from a staircase of fast edges, so that every
* kick is the capacitor's charge and no switch sits on a ring node.
.include isf_kicks.spice
ckick0 kick0 tap0 {kick_cap*cscale}
ckick1 kick1 tap1 {kick_cap*cscale}
ckick2 kick2 tap2 {kick_cap*cscale}

.ic v(tap0)=0 v(tap1)={vdd} v(xvco.mean)={vdd/2}

.options method=trap rshunt=1e10
.tran {t_max} {tstop} 0 {t_max}

.save v(tap0) v(tap1) v(tap2) v(vbn) v(vbp) v(vctrl)
.end
