pump code currents of one mismatch seed at DC, fed by the bias block
* The seed line must come before the corner header, because ngspice keeps the first one it reads.
.option seed=1
.include corner.spice
.include leaves.spice

.param mismatch=1
.param code_step=0.05

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0

* vbn and vbp drive only ring gates, which draw no current at DC, so the rings are left out
xbias en cal ibias vbn vbp v_lo v_mid v_hi vdd 0 bias

* The code bits move linearly from each code to the next as vcode is swept, in twentieths of a code at
* tt and ss, so that every point of the sweep starts from the one before. At ff most steps to the next
* code end in gmin stepping however fine they are, so the bench sweeps whole codes there.
.func bit(n, k) {floor(n/2**k) - 2*floor(n/2**(k+1))}
.func level(x, k) {vdd*((1 - x + floor(x))*bit(floor(x), k) + (x - floor(x))*bit(floor(x) + 1, k))}
vcode code 0 0
bicp0 icp0 0 v={level(v(code), 0)}
bicp1 icp1 0 v={level(v(code), 1)}
bicp2 icp2 0 v={level(v(code), 2)}
bicp3 icp3 0 v={level(v(code), 3)}

* up source on first, then the down sink
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
xpump up upb dn dnb icp0 icp1 icp2 icp3 ibias out vdd 0 pump

* output held at the middle of the control range
vout out 0 {0.5*vdd}

* The first point starts with Newton's method and falls back to gmin stepping by itself. Starting in
* gmin stepping with noopiter failed at ff for seed 16, where ngspice then stopped in its transient
* operating point. A sweep point gives up Newton's method after 12 iterations, not 50, because the
* points where the code bits cross their threshold end in gmin stepping either way, and seed 1 at ff
* then took 12.8 CPU-seconds against 25.5 with the same currents to every printed digit.
* With whole codes at ff, a limit of 4 or 16 made single seeds take 12 to 42 times the iterations.
.options rshunt=1e10 itl2=12
.dc vcode 0 15 {code_step}
.control
let supply = @vsupply[dc]

run
let pump_current = i(vout)
let swept = v(code)
let point = 0
while point < length(swept)
  let code = floor(swept[point] + 0.5)
  if abs(swept[point] - code) < 1e-6
    let value = pump_current[point]
    echo pump_seed up $&code $&value
  end
  let point = point + 1
end

alter vup dc = 0
alter vupb dc = supply
alter vdn dc = supply
alter vdnb dc = 0
run
let pump_current = -i(vout)
let swept = v(code)
let point = 0
while point < length(swept)
  let code = floor(swept[point] + 0.5)
  if abs(swept[point] - code) < 1e-6
    let value = pump_current[point]
    echo pump_seed down $&code $&value
  end
  let point = point + 1
end
.endc
.end
