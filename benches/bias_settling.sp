bias start-up: ring bias settling after en rises
.include corner.spice
.include leaves.spice

.param mismatch=0
.param t_enable=10n
.param t_stop=300n
.param t_max=20p

vsupply vdd 0 {vdd}
* en comes through 1 kOhm with a 200 ps edge, because a 50 ps edge, alone or through 1 kOhm or an
* inverter pair, stopped the run at the edge with a time step too small
ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable+200p} {vdd})
ren en_source en 1k
vcal cal 0 0
xbias en cal ibias vbn vbp v_lo v_mid v_hi vdd 0 bias

* the pump at code 7, idle, with its output at mid range; the reference current is read at its pin
vsense_ibias ibias pump_ibias 0
vout out 0 {0.5*vdd}
xpump 0 vdd 0 vdd vdd vdd vdd 0 pump_ibias out vdd 0 pump

* gates of every main starving device in both rings, as still devices
Nring_pmos vdd vbp vdd vdd pmos_lvt l=40n nfin=864
Nring_nmos 0 vbn 0 0 nmos_lvt l=40n nfin=648

.options method=trap rshunt=1e10
.tran 0.1n {t_stop} 0 {t_max}
.meas tran vbn_end find v(vbn) at={t_stop}
.meas tran vbp_end find v(vbp) at={t_stop}
.meas tran vbn_start find v(vbn) at={t_enable+100n}
.meas tran vbp_start find v(vbp) at={t_enable+100n}
.meas tran settling_vbn_pct param='100*abs(vbn_start-vbn_end)/vbn_end'
.meas tran settling_vbp_pct param='100*abs(vbp_start-vbp_end)/(vdd-vbp_end)'
.meas tran ibias_ua find par('-1e6*i(vsense_ibias)') at={t_stop}

* regulation at the end, each sense resistor's drop against its ladder tap
.meas tran vbn_regulation_pct find par('100*((vdd-v(xbias.sense_high))/(vdd-v(xbias.vref_high))-1)') at={t_stop}
.meas tran vbp_regulation_pct find par('100*(v(xbias.sense_low)/v(xbias.vref_low)-1)') at={t_stop}
.meas tran pump_regulation_pct find par('100*(v(xbias.sense_pump)/v(xbias.vref_pump)-1)') at={t_stop}
.meas tran vbn_headroom_mv find par('1e3*(v(xbias.sense_high)-v(xbias.ndiode))') at={t_stop}
.end
