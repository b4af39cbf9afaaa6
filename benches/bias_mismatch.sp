bias and pump currents under mismatch, one seed
.include corner.spice
.include leaves.spice

.param mismatch=1

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0
xbias en cal ibias vbn vbp v_lo v_mid v_hi vdd 0 bias

vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 0
vicp3 icp3 0 0
vout out 0 {0.5*vdd}
vreference ibias pump_ibias 0
xpump up upb dn dnb icp0 icp1 icp2 icp3 pump_ibias out vdd 0 pump

* One stage's main starving devices without mismatch of their own, drains at half supply, so that
* their currents show what the bias block alone does to the rings.
vring_n ring_n 0 {0.5*vdd}
vring_p ring_p 0 {0.5*vdd}
Nring_nmos ring_n vbn 0 0 nmos_lvt l=40n nfin=144
Nring_pmos ring_p vbp vdd vdd pmos_lvt l=40n nfin=192

.options rshunt=1e10
.control
set noaskquit
let v = @vsupply[dc]
let ring_n = 0
let ring_p = 0
let iu = 0
let reference = 0
let id = 0
let level = 0
op
let ring_n = -@vring_n[i]
let ring_p = @vring_p[i]
echo ring_n_current = $&ring_n
echo ring_p_current = $&ring_p
let reference = -@vreference[i]
echo pump_reference = $&reference

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8)
  alter vicp0 dc = b0*v
  alter vicp1 dc = b1*v
  alter vicp2 dc = b2*v
  alter vicp3 dc = b3*v
  alter vup dc = v
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = v
  op
  let iu = @vout[i]
  let level = v(ibias)/v
  alter vup dc = 0
  alter vupb dc = v
  alter vdn dc = v
  alter vdnb dc = 0
  op
  let id = -@vout[i]
  echo pump_up_$code = $&iu
  echo pump_down_$code = $&id
  echo ibias_level_$code = $&level
end
.endc
.end
