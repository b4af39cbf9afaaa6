net pump charge of each reference period as the feedback's skew steps
.include corner.spice
.include leaves.spice

.param mismatch=0
.param icp=0
.param vout=0.35
.param t_stop=64n
.param t_max=1p

vsupply vdd 0 {vdd}

* reference at 250 MHz with 25 ps edges behind 1 kOhm, as the loop bench drives it
vref_source ref_source 0 pulse(0 {vdd} 1n 25p 25p 1.975n 4n)
rref ref_source ref 1k
cw_ref ref 0 {cwire}

* Feedback through an inverter of the divider's output size, because the detector's inputs switch
* away from vdd/2 and the skew at vdd/2 follows the edge rate. The corner script writes the
* inverted source, so that fb rises where the written edge falls.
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

* reference current from the bias block
vbias_en bias_en 0 {vdd}
vbias_cal cal 0 0
xbias bias_en cal ibias vbn vbp v_lo v_mid v_hi vdd 0 bias

* trim code behind the output resistance of a logic driver
vsource_icp0 source_icp0 0 {vdd*(floor(icp/1)-2*floor(icp/2))}
vsource_icp1 source_icp1 0 {vdd*(floor(icp/2)-2*floor(icp/4))}
vsource_icp2 source_icp2 0 {vdd*(floor(icp/4)-2*floor(icp/8))}
vsource_icp3 source_icp3 0 {vdd*(floor(icp/8)-2*floor(icp/16))}
rdriver_icp0 source_icp0 icp0 1k
rdriver_icp1 source_icp1 icp1 1k
rdriver_icp2 source_icp2 icp2 1k
rdriver_icp3 source_icp3 icp3 1k

* pump as the detector's load, its output held at the lock point's control voltage
xpump up upb dn dnb icp0 icp1 icp2 icp3 ibias out vdd 0 pump
vout out 0 {vout}

.options method=trap rshunt=1e10
.save v(ref) v(fb) v(fb_drive) i(vout)
.tran 1p {t_stop} 0 {t_max}
.end
