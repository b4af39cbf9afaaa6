VCO band sweep, one control level, the band code stepping through a group of bands
.include corner.spice
.include leaves.spice
.include circuits/vco.sp
.include circuits/ilfd.sp
.param mismatch=0
.param vctrl_ratio=0.5
.param t_stop=10n
.param t_max=2p

* supplies, separate for the oscillator and divider currents
vsupply vdd 0 {vdd}
vvco vddvco 0 {vdd}
vilfd vddilfd 0 {vdd}

* static controls, each through the 1 kOhm of a logic driver
ven en_source 0 {vdd}
ren en_source en 1k
vcal cal_source 0 0
rcal cal_source cal 1k
vcontrol vset 0 {vctrl_ratio*vdd}
rcontrol vset vctrl 1k

* band code from the register drivers, 1 kOhm each, written by the corner script
.include band_steps.spice
rband0 bit0 b0 1k
rband1 bit1 b1 1k
rband2 bit2 b2 1k
rband3 bit3 b3 1k
rband4 bit4 b4 1k

* bias, with the pump input diode as the ibias load
xbias en cal ibias vbn vbp v_lo v_mid v_hi vdd 0 bias
Npumpdiode ibias ibias vdd vdd pmos_lvt l=40n nfin=11 delvtrand={mismatch*agauss(0,sigvt,1)}

* oscillator, divider and the tap loads
xvco vctrl vbn vbp b0 b1 b2 b3 b4 tap0 tap1 tap2 vddvco 0 vco
* stage k of the divider takes the tap whose phase at f_osc is twice its own at f_osc/2
xilfd vctrl vbn vbp b0 b1 b2 b3 b4 tap0 tap2 tap1 half vddilfd 0 ilfd
xcount tap1 fcnt vdd 0 count_div2
xoutbuf tap2 clk_out vdd 0 outbuf

* Every output node carries its real load, because an unloaded output with a strong driver
* switches so fast that the run stops with 'timestep too small' at a 3 ps maximum step.
* loads: the specified 20 fF on clk_out, a counter flip-flop's clock pin on fcnt
cload clk_out 0 20f
cfcnt fcnt 0 0.6f

* divider input inverter, with the clock gates of its first 2/3 cell
Ndivider_in_p clock half vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
Ndivider_in_n clock half 0 0 nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Ncell_clock_p vdd clock vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigvt,1)}
Ncell_clock_n 0 clock 0 0 nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigvt,1)}
cw_clock clock 0 {cwire}
cw_half half 0 {cwire}
cw_fcnt fcnt 0 {cwire}

.ic v(tap0)=0 v(tap1)={vdd} v(xvco.mean)={vdd/2}
* trtol=1 shortens the step through the fast inner edges of count_div2, where a 6 ps step once
* stopped the run with 'timestep too small'
.options method=trap rshunt=1e10 trtol=1
.save v(tap0)
.tran 1p {t_stop} 0 {t_max}
.end
