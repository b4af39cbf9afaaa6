pump charge of each reference period into the loop filter as the feedback's skew steps
.include corner.spice
.include leaves.spice

.param mismatch=0
.param icp=0
.param vstart=0.35
.param t_stop=29n
.param t_max=4p

vsupply vdd 0 {vdd}

* reference at 250 MHz with 25 ps edges behind 1 kOhm, as the loop bench drives it
vref_source ref_source 0 pulse(0 {vdd} 1n 25p 25p 1.975n 4n)
rref ref_source ref 1k
cw_ref ref 0 {cwire}

* feedback through an inverter of the divider's output size from an inverted source, as in pfd_skew.sp
.include fb_source.spice
rfb fb_source fb_drive 1k
cw_fb_drive fb_drive 0 {cwire}
Nfb_driver_p fb fb_drive vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
Nfb_driver_n fb fb_drive 0 0 nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
cw_fb fb 0 {cwire}

* detector enabled before the first edge through a logic driver
ven_source en_source 0 pwl(0 0 0.5n 0 0.525n {vdd})
ren en_source en 1k
cw_en en 0 {cwire}
xpfd ref fb en up upb dn dnb vdd 0 pfd
cw_up up 0 {cwire}
cw_upb upb 0 {cwire}
cw_dn dn 0 {cwire}
cw_dnb dnb 0 {cwire}

* reference current and forcing taps from the bias block, its enable and cal behind logic drivers
vbias_en bias_en_source 0 {vdd}
rbias_en bias_en_source bias_en 1k
vbias_cal cal_source 0 0
rbias_cal cal_source cal 1k
xbias bias_en cal ibias vbn vbp v_lo v_mid v_hi vdd 0 bias
cw_ibias ibias 0 {cwire}

* trim code behind the output resistance of a logic driver
vsource_icp0 source_icp0 0 {vdd*(floor(icp/1)-2*floor(icp/2))}
vsource_icp1 source_icp1 0 {vdd*(floor(icp/2)-2*floor(icp/4))}
vsource_icp2 source_icp2 0 {vdd*(floor(icp/4)-2*floor(icp/8))}
vsource_icp3 source_icp3 0 {vdd*(floor(icp/8)-2*floor(icp/16))}
rdriver_icp0 source_icp0 icp0 1k
rdriver_icp1 source_icp1 icp1 1k
rdriver_icp2 source_icp2 icp2 1k
rdriver_icp3 source_icp3 icp3 1k

* The pump drives the loop filter through a 0 V probe that reads its current. The rings' control
* gates on vctrl, 81 fins behind r3 beside the 0.2 pF of c3, are left off.
xpump up upb dn dnb icp0 icp1 icp2 icp3 ibias out vdd 0 pump
vprobe out cp 0
cw_cp cp 0 {cwire}
xfilter cp vctrl force_lo force_mid force_hi v_lo v_mid v_hi 0 loop_filter
cw_vctrl vctrl 0 {cwire}

* forcing switches held off by a logic driver
vforce force_source 0 0
rforce_lo force_source force_lo 1k
rforce_mid force_source force_mid 1k
rforce_hi force_source force_hi 1k

* filter preset at the lock point's control voltage
.ic v(cp)={vstart} v(xfilter.c1_top)={vstart} v(vctrl)={vstart}

.options method=trap rshunt=1e10
.save v(ref) v(fb) i(vprobe) v(cp) v(vctrl) v(xfilter.c1_top)
.tran 1p {t_stop} 0 {t_max}
.end
