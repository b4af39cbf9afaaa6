pump current at one trim code, fed by the bias block
.include corner.spice
.include leaves.spice

.param mismatch=0
.param icp=0

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0
vicp0 icp0 0 {vdd*(floor(icp/1)-2*floor(icp/2))}
vicp1 icp1 0 {vdd*(floor(icp/2)-2*floor(icp/4))}
vicp2 icp2 0 {vdd*(floor(icp/4)-2*floor(icp/8))}
vicp3 icp3 0 {vdd*(floor(icp/8)-2*floor(icp/16))}

* up held on in one pump, down in the other, each from its own bias block
xbias_up en cal ibias_up vbn_up vbp_up v_lo_up v_mid_up v_hi_up vdd 0 bias
xbias_down en cal ibias_down vbn_down vbp_down v_lo_down v_mid_down v_hi_down vdd 0 bias
xpump_up vdd 0 0 vdd icp0 icp1 icp2 icp3 ibias_up out_up vdd 0 pump
xpump_down 0 vdd vdd 0 icp0 icp1 icp2 icp3 ibias_down out_down vdd 0 pump

* outputs held at the middle of the control range
vout_up out_up 0 {0.5*vdd}
vout_down out_down 0 {0.5*vdd}

.options rshunt=1e10
.control
op
let i_up = i(vout_up)
let i_down = -i(vout_down)
print i_up i_down
.endc
.end
