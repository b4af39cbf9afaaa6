pump trim and matching bench
.include corner.spice
.include leaves.spice
.param mismatch=0
.options method=trap rshunt=1e10

vsupply vdd 0 {vdd}

* reference current from the bias block
vbias_en en 0 {vdd}
vbias_cal cal 0 0
xbias en cal ibias vbn vbp v_lo v_mid v_hi vdd 0 bias

* detector levels and trim code, set from the control block
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 0
vicp3 icp3 0 0

* output held by a source, current read from it
vout out 0 {0.5*vdd}

xpump up upb dn dnb icp0 icp1 icp2 icp3 ibias out vdd 0 pump

.control
set noaskquit
let v = @vsupply[dc]
let codes = vector(16)
let iup = vector(16)
let idn = vector(16)
let ibias_level = vector(16)
let level = 0
let span = 0
let iu = 0
let id = 0
let mis = 0

* up and down current at mid range for every code
let k = 0
while k < 16
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b3 = floor(k/8)
  alter vicp0 dc = b0*v
  alter vicp1 dc = b1*v
  alter vicp2 dc = b2*v
  alter vicp3 dc = b3*v
  alter vout dc = 0.5*v
  alter vup dc = v
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = v
  op
  let iup[k] = @vout[i]
  let ibias_level[k] = v(ibias)/v
  alter vup dc = 0
  alter vupb dc = v
  alter vdn dc = v
  alter vdnb dc = 0
  op
  let idn[k] = -@vout[i]
  let k = k + 1
end
let step = iup[1,15]/iup[0,14]
print iup idn ibias_level
print step
let span = iup[15]/iup[0]
let stepmin = 100*(vecmin(step)-1)
let stepmax = 100*(vecmax(step)-1)
echo span $&span step_min_pct $&stepmin step_max_pct $&stepmax

* up and down over the output range, 0.30 to 0.70 of vdd
foreach code 0 7 15
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8)
  alter vicp0 dc = b0*v
  alter vicp1 dc = b1*v
  alter vicp2 dc = b2*v
  alter vicp3 dc = b3*v
  let level = 0.30
  while level < 0.71
    alter vout dc = level*v
    alter vup dc = v
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = v
    op
    let iu = @vout[i]
    alter vup dc = 0
    alter vupb dc = v
    alter vdn dc = v
    alter vdnb dc = 0
    op
    let id = -@vout[i]
    let mis = 200*(iu-id)/(iu+id)
    echo code $code out_rel $&level iup $&iu idn $&id mismatch_pct $&mis
    let level = level + 0.05
  end
end
.endc
.end
