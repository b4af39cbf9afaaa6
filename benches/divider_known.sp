ILFD injected by an oscillator moved off its own control voltage, the known case of the lock rule
.option seed=1
.include corner.spice
.include leaves.spice
.include circuits/vco.sp
.include circuits/ilfd.sp

.param mismatch=0
.param vctrl_ratio=0.3
.param t_stop=10n
.param t_max=4p
.param osc_offset=0
.param free_running=0

* supply, and the static controls behind a logic driver
vsupply vdd 0 {vdd}
vsource_en source_en 0 {vdd}
rdriver_en source_en en 1k
vsource_cal source_cal 0 0
rdriver_cal source_cal cal 1k

* band code steps, written by the corner script, each bit behind a logic driver
.include band_schedule.spice
rdriver_band0 source_band0 band0 1k
rdriver_band1 source_band1 band1 1k
rdriver_band2 source_band2 band2 1k
rdriver_band3 source_band3 band3 1k
rdriver_band4 source_band4 band4 1k

* control voltages behind the filter's output resistance, the oscillator's moved by osc_offset
vsource_vctrl source_vctrl 0 {vctrl_ratio*vdd}
rcontrol source_vctrl vctrl 1k
vsource_vctrl_osc source_vctrl_osc 0 {vctrl_ratio*vdd+osc_offset}
rcontrol_osc source_vctrl_osc vctrl_osc 1k

* bias, with the pump input diode as the ibias load
xbias en cal ibias vbn vbp v_lo v_mid v_hi vdd 0 bias
vsense_ibias ibias pump_ibias 0
Npumpdiode pump_ibias pump_ibias vdd vdd pmos_lvt l=40n nfin=11 delvtrand={mismatch*agauss(0,sigvt,1)}

* oscillator and tracking divider
xvco vctrl_osc vbn vbp band0 band1 band2 band3 band4 tap0 tap1 tap2 vdd 0 vco
.if (free_running == 1)
vsource_mean source_mean 0 {vdd/2}
rmean source_mean mean 1k
Ninjection_gate0 0 tap0 0 0 nmos_slvt l=20n nfin=384 delvtrand={mismatch*agauss(0,sigvt,1)}
Ninjection_gate1 0 tap1 0 0 nmos_slvt l=20n nfin=384 delvtrand={mismatch*agauss(0,sigvt,1)}
Ninjection_gate2 0 tap2 0 0 nmos_slvt l=20n nfin=384 delvtrand={mismatch*agauss(0,sigvt,1)}
xilfd vctrl vbn vbp band0 band1 band2 band3 band4 mean mean mean half vdd 0 ilfd
.else
xilfd vctrl vbn vbp band0 band1 band2 band3 band4 tap0 tap2 tap1 half vdd 0 ilfd
.endif

* count_div2 input on tap1 and outbuf input on tap2, as still gates of the same fins
Ncount_gates_p vdd tap1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Ncount_gates_n 0 tap1 0 0 nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nbuffer_gates_p vdd tap2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nbuffer_gates_n 0 tap2 0 0 nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}

* divider input inverter as in circuits/divider.sp, loaded by the clock gates of its first cell
Nclock_p clock half vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
Nclock_n clock half 0 0 nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Ncell_gates_p vdd clock vdd vdd pmos_lvt l=20n nfin=5 delvtrand={mismatch*agauss(0,sigvt,1)}
Ncell_gates_n 0 clock 0 0 nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigvt,1)}

* ring bias probes, one stage's main parts at zero offset, so that they read the bias block alone
vprobe_n probe_n 0 {vdd/2}
vprobe_p probe_p 0 {vdd/2}
Nprobe_n probe_n vbn 0 0 nmos_lvt l=40n nfin=144
Nprobe_p probe_p vbp vdd vdd pmos_lvt l=40n nfin=192

cw_band0 band0 0 {cwire}
cw_band1 band1 0 {cwire}
cw_band2 band2 0 {cwire}
cw_band3 band3 0 {cwire}
cw_band4 band4 0 {cwire}
cw_vctrl vctrl 0 {cwire}
cw_en en 0 {cwire}
cw_cal cal 0 {cwire}
cw_vctrl_osc vctrl_osc 0 {cwire}
cw_vbn vbn 0 {cwire}
cw_vbp vbp 0 {cwire}
cw_ibias ibias 0 {cwire}
cw_tap0 tap0 0 {cwire}
cw_tap1 tap1 0 {cwire}
cw_tap2 tap2 0 {cwire}
cw_half half 0 {cwire}
cw_clock clock 0 {cwire}

.ic v(tap0)=0 v(tap1)={vdd} v(half)=0 v(xilfd.node1)={vdd} v(xvco.mean)={vdd/2}
.options method=trap rshunt=1e10 trtol=0.7 abstol=1e-10
.save v(tap0) v(half) i(vsense_ibias) i(vprobe_n) i(vprobe_p)
.tran 1p {t_stop} 0 {t_max}
.end
