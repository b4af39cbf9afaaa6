forcing taps driving the loop filter through the calibration's forced levels
.include corner.spice
.include leaves.spice

.param mismatch=0
.param t_start=1n
.param cycle=4n
.param bias_start={25*cycle}
.param settle={24*cycle}
.param edge=20p
.param t_mid={t_start+bias_start}
.param t_lo={t_mid+settle}
.param t_hi={t_lo+settle}
.param t_back={t_hi+settle}
.param t_stop={t_back+settle}

vsupply vdd 0 {vdd}

* en and cal rise together at the bias start, each behind a logic driver
vsource_en source_en 0 pwl(0 0 {t_start} 0 {t_start+edge} {vdd})
rdriver_en source_en en 1k
vsource_cal source_cal 0 pwl(0 0 {t_start} 0 {t_start+edge} {vdd})
rdriver_cal source_cal cal 1k

* forcing selects in the order of the calibration, one at a time
vsource_mid source_mid 0 pwl(0 0 {t_mid} 0 {t_mid+edge} {vdd} {t_lo} {vdd} {t_lo+edge} 0 {t_back} 0 {t_back+edge} {vdd})
rdriver_mid source_mid force_mid 1k
vsource_lo source_lo 0 pwl(0 0 {t_lo+edge} 0 {t_lo+2*edge} {vdd} {t_hi} {vdd} {t_hi+edge} 0)
rdriver_lo source_lo force_lo 1k
vsource_hi source_hi 0 pwl(0 0 {t_hi+edge} 0 {t_hi+2*edge} {vdd} {t_back} {vdd} {t_back+edge} 0)
rdriver_hi source_hi force_hi 1k

xbias en cal ibias vbn vbp v_lo v_mid v_hi vdd 0 bias
xfilter cp vctrl force_lo force_mid force_hi v_lo v_mid v_hi 0 loop_filter

* idle pump at code 7 on cp, sinking the reference from ibias
xpump 0 vdd 0 vdd vdd vdd vdd 0 ibias cp vdd 0 pump

* control gates of the three oscillator stages and the three half-fin divider stages
Nvctrl_load 0 vctrl 0 0 nmos_slvt l=20n nfin=81

* main starving gates of both rings on the ring bias
Nring_pmos vdd vbp vdd vdd pmos_lvt l=40n nfin=864
Nring_nmos 0 vbn 0 0 nmos_lvt l=40n nfin=648

* the filter starts empty, as at a cold start
.ic v(cp)=0 v(xfilter.c1_top)=0 v(vctrl)=0

.options method=trap rshunt=1e10
.tran 0.1n {t_stop} 0 20p
.meas tran error_mid_first_mv find par('1e3*(v(vctrl)-v(v_mid))') at={t_lo}
.meas tran error_lo_mv find par('1e3*(v(vctrl)-v(v_lo))') at={t_hi}
.meas tran error_hi_mv find par('1e3*(v(vctrl)-v(v_hi))') at={t_back}
.meas tran error_mid_mv find par('1e3*(v(vctrl)-v(v_mid))') at={t_stop}
.meas tran c1_error_lo_mv find par('1e3*(v(xfilter.c1_top)-v(v_lo))') at={t_hi}
.meas tran c1_error_hi_mv find par('1e3*(v(xfilter.c1_top)-v(v_hi))') at={t_back}
.meas tran v_lo_ratio find par('v(v_lo)/vdd') at={t_hi}
.meas tran v_hi_ratio find par('v(v_hi)/vdd') at={t_back}
.end
