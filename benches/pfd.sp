phase detector reset pulse and gain bench
.include corner.spice
.include leaves.spice
.param mismatch=0
.param skew=0
.options method=trap

vsupply vdd 0 {vdd}

* reference and feedback, 250 MHz with 25 ps edges behind 1 kOhm
vref_source ref_source 0 pulse(0 {vdd} 1n 25p 25p 1.975n 4n)
rref ref_source ref 1k
vfb_source fb_source 0 pulse(0 {vdd} {1n+skew} 25p 25p 1.975n 4n)
rfb fb_source fb 1k

* en rises before the first edge and drops after the fifth
vpfd_en pfd_en 0 pwl(0 0 0.5n 0 0.525n {vdd} 17.5n {vdd} 17.525n 0)

xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd

* pump as load, output held mid range
* reference current from the bias block
vbias_en bias_en 0 {vdd}
vbias_cal cal 0 0
xbias bias_en cal ibias vbn vbp v_lo v_mid v_hi vdd 0 bias
vicp0 icp0 0 {vdd}
vicp1 icp1 0 {vdd}
vicp2 icp2 0 {vdd}
vicp3 icp3 0 0
vout out 0 {0.5*vdd}
xpump up upb dn dnb icp0 icp1 icp2 icp3 ibias out vdd 0 pump

.tran 1p 22n
.meas tran up_width trig v(up) val={0.5*vdd} rise=4 targ v(up) val={0.5*vdd} fall=4
.meas tran dn_width trig v(dn) val={0.5*vdd} rise=4 targ v(dn) val={0.5*vdd} fall=4
.meas tran upb_width trig v(upb) val={0.5*vdd} fall=4 targ v(upb) val={0.5*vdd} rise=4
.meas tran up_lead trig v(ref) val={0.5*vdd} rise=4 targ v(up) val={0.5*vdd} rise=4
.meas tran charge integ i(vout) from=13n to=17n
.meas tran up_late max v(up) from=18.5n to=22n
.meas tran dn_late max v(dn) from=18.5n to=22n

.control
set noaskquit
foreach s 0 -100p 100p
  alterparam skew = $s
  reset
  run
  echo skew $s
end
.endc
.end
