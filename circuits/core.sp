.subckt core ref clk_out fdiv fcnt en cal pfd_en band0 band1 band2 band3 band4
+ ratio0 ratio1 ratio2 icp0 icp1 icp2 icp3 force_lo force_mid force_hi vdd vss

* bias and references
xbias en cal ibias vbn vbp v_lo v_mid v_hi vdd vss bias

* detector, pump and filter
xpfd ref fdiv pfd_en up upb dn dnb vdd vss pfd
xpump up upb dn dnb icp0 icp1 icp2 icp3 ibias cp vdd vss pump
xfilter cp vctrl force_lo force_mid force_hi v_lo v_mid v_hi vss loop_filter

* oscillator and tracking divider
xvco vctrl vbn vbp band0 band1 band2 band3 band4 tap0 tap1 tap2 vdd vss vco
* stage k of the divider takes the tap whose phase at f_osc is twice its own at f_osc/2
xilfd vctrl vbn vbp band0 band1 band2 band3 band4 tap0 tap2 tap1 half vdd vss ilfd

* counter clock, feedback divider and output
xcount tap1 fcnt vdd vss count_div2
xdivider half ratio0 ratio1 ratio2 fdiv vdd vss divider
xoutbuf tap2 clk_out vdd vss outbuf

* wire load
cw_ibias ibias vss {cwire}
cw_vbn vbn vss {cwire}
cw_vbp vbp vss {cwire}
cw_v_lo v_lo vss {cwire}
cw_v_mid v_mid vss {cwire}
cw_v_hi v_hi vss {cwire}
cw_up up vss {cwire}
cw_upb upb vss {cwire}
cw_dn dn vss {cwire}
cw_dnb dnb vss {cwire}
cw_cp cp vss {cwire}
cw_vctrl vctrl vss {cwire}
cw_tap0 tap0 vss {cwire}
cw_tap1 tap1 vss {cwire}
cw_tap2 tap2 vss {cwire}
cw_half half vss {cwire}
.ends core
