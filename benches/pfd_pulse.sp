phase detector reset pulse at zero phase error
.include corner.spice
.include leaves.spice
.param mismatch=0
.param t_max=2p

vsupply vdd 0 {vdd}

* reference and feedback in phase, 250 MHz with 25 ps edges behind 1 kOhm
vref_source ref_source 0 pulse(0 {vdd} 1n 25p 25p 1.975n 4n)
rref ref_source ref 1k
vfb_source fb_source 0 pulse(0 {vdd} 1n 25p 25p 1.975n 4n)
rfb fb_source fb 1k

* en rises before the first edge
ven en 0 pwl(0 0 0.5n 0 0.525n {vdd})

xpfd ref fb en up upb dn dnb vdd 0 pfd

* pump at code 7 as load, output held mid range, reference current from the bias block
* static controls pass 1 kOhm, the output resistance of a logic driver
vbias_en bias_en 0 {vdd}
vbias_cal cal 0 0
xbias bias_en cal ibias vbn vbp v_lo v_mid v_hi vdd 0 bias
vicp0 icp0_source 0 {vdd}
vicp1 icp1_source 0 {vdd}
vicp2 icp2_source 0 {vdd}
vicp3 icp3_source 0 0
ricp0 icp0_source icp0 1k
ricp1 icp1_source icp1 1k
ricp2 icp2_source icp2 1k
ricp3 icp3_source icp3 1k
vout out 0 {0.5*vdd}
xpump up upb dn dnb icp0 icp1 icp2 icp3 ibias out vdd 0 pump

* autostop ends the run once both widths are measured, because at a 2 ps maximum step the
* run can stop with 'timestep too small' on its very last step
.options method=trap rshunt=1e10 autostop
.tran 1p 6n 0 {t_max}

* the second edge pair, so that the first pulse's start-up does not count
.meas tran up_width trig v(up) val={0.5*vdd} rise=2 targ v(up) val={0.5*vdd} fall=2
.meas tran dn_width trig v(dn) val={0.5*vdd} rise=2 targ v(dn) val={0.5*vdd} fall=2
.end
