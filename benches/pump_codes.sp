pump current at every trim code, fed by the bias block, one operating point a code
.include corner.spice
.include leaves.spice

.param mismatch=0

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 0
vicp3 icp3 0 0

* up held on in one pump, down in the other, each from its own bias block
xbias_up en cal ibias_up vbn_up vbp_up v_lo_up v_mid_up v_hi_up vdd 0 bias
xbias_down en cal ibias_down vbn_down vbp_down v_lo_down v_mid_down v_hi_down vdd 0 bias
xpump_up vdd 0 0 vdd icp0 icp1 icp2 icp3 ibias_up out_up vdd 0 pump
xpump_down 0 vdd vdd 0 icp0 icp1 icp2 icp3 ibias_down out_down vdd 0 pump

* outputs held at the middle of the control range
vout_up out_up 0 {0.5*vdd}
vout_down out_down 0 {0.5*vdd}

* forcing taps of a third bias block with cal high, loaded by the filter's forcing switches
vcal_on cal_on 0 {vdd}
xbias_taps en cal_on ibias_taps vbn_taps vbp_taps v_lo v_mid v_hi vdd 0 bias
Ntaps_diode ibias_taps ibias_taps vdd vdd pmos_lvt l=40n nfin=11 delvtrand={mismatch*agauss(0,sigvt,1)}
xfilter cp vctrl 0 0 0 v_lo v_mid v_hi 0 loop_filter

* noopiter starts every operating point in gmin stepping, because the direct Newton attempt fails
* after its 100 iterations at every code
.options rshunt=1e10 noopiter
.control
let supply = @vsupply[dc]
let code = 0
while code < 16
  alter vicp0 dc = supply*(code - 2*floor(code/2))
  alter vicp1 dc = supply*(floor(code/2) - 2*floor(code/4))
  alter vicp2 dc = supply*(floor(code/4) - 2*floor(code/8))
  alter vicp3 dc = supply*floor(code/8)
  op
  let i_up = i(vout_up)
  let i_down = -i(vout_down)
  echo pump_code $&code i_up $&i_up i_down $&i_down
  if code = 0
    let tap_lo = v(v_lo)
    let tap_mid = v(v_mid)
    let tap_hi = v(v_hi)
    echo ladder v_lo $&tap_lo v_mid $&tap_mid v_hi $&tap_hi
  end
  let code = code + 1
end
.endc
.end
