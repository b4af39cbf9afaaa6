bias hold: ring bias and pump reference held flat to 1 us after en rises
.include corner.spice
.include leaves.spice

.param mismatch=0
.param t_enable=10n
.param t_settled=300n
.param t_middle=650n
.param t_stop=1u
.param t_max=100p

vsupply vdd 0 {vdd}
* en comes through 1 kOhm with a 200 ps edge, as in the settling deck, because the ideal 50 ps edge
* stopped the run at ff with a time step too small
ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable+200p} {vdd})
ren en_source en 1k
vcal cal 0 0
xbias en cal ibias vbn vbp v_lo v_mid v_hi vdd 0 bias

* the pump at code 7, idle, as in the settling deck
vsense_ibias ibias pump_ibias 0
vout out 0 {0.5*vdd}
xpump 0 vdd 0 vdd vdd vdd vdd 0 pump_ibias out vdd 0 pump

* gates of every main starving device in both rings
Nring_pmos vdd vbp vdd vdd pmos_lvt l=40n nfin=864
Nring_nmos 0 vbn 0 0 nmos_lvt l=40n nfin=648

.options method=trap rshunt=1e10
.tran 0.1n {t_stop} 0 {t_max}

* The current through vsense_ibias alternates between two values from one time point to the next
* under the trapezoidal rule, so ibias is held by the averages of two windows and not by its swing.
.meas tran ibias_early avg par('-1e6*i(vsense_ibias)') from={t_settled} to={t_middle}
.meas tran ibias_late avg par('-1e6*i(vsense_ibias)') from={t_middle} to={t_stop}
.meas tran ibias_max max par('-1e6*i(vsense_ibias)') from={t_settled} to={t_stop}
.meas tran ibias_min min par('-1e6*i(vsense_ibias)') from={t_settled} to={t_stop}

* swing of vbn and vbp after they have settled, in percent of their end values
.meas tran vbn_end find v(vbn) at={t_stop}
.meas tran vbn_max max v(vbn) from={t_settled} to={t_stop}
.meas tran vbn_min min v(vbn) from={t_settled} to={t_stop}
.meas tran vbp_end find v(vbp) at={t_stop}
.meas tran vbp_max max v(vbp) from={t_settled} to={t_stop}
.meas tran vbp_min min v(vbp) from={t_settled} to={t_stop}
.meas tran ibias_drift_pct param='100*abs(ibias_late-ibias_early)/ibias_late'
.meas tran ibias_step_pct param='100*(ibias_max-ibias_min)/ibias_late'
.meas tran vbn_swing_pct param='100*(vbn_max-vbn_min)/vbn_end'
.meas tran vbp_swing_pct param='100*(vbp_max-vbp_min)/(vdd-vbp_end)'
.end
