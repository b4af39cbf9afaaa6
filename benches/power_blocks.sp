hebilock core at N = 24 with one supply for each block
.include corner.spice
.include leaves.spice
.include circuits/vco.sp
.include circuits/ilfd.sp
.include circuits/divider.sp

.param mismatch=0
.param band=0
.param icp=0
.param t_stop=48n
.param t_max=3.3p

* The core of circuits/core.sp with each block's vdd brought out on its own port, so that the
* bench reads every block's supply current. tests/test_power_blocks.py holds the two netlists equal.
.subckt core_supplies ref clk_out fdiv fcnt en cal pfd_en band0 band1 band2 band3 band4
+ ratio0 ratio1 ratio2 icp0 icp1 icp2 icp3 force_lo force_mid force_hi
+ vdd_bias vdd_pfd vdd_pump vdd_vco vdd_ilfd vdd_count vdd_divider vdd_outbuf vss

* bias and references
xbias en cal ibias vbn vbp v_lo v_mid v_hi vdd_bias vss bias

* detector, pump and filter
xpfd ref fdiv pfd_en up upb dn dnb vdd_pfd vss pfd
xpump up upb dn dnb icp0 icp1 icp2 icp3 ibias cp vdd_pump vss pump
xfilter cp vctrl force_lo force_mid force_hi v_lo v_mid v_hi vss loop_filter

* oscillator and tracking divider
xvco vctrl vbn vbp band0 band1 band2 band3 band4 tap0 tap1 tap2 vdd_vco vss vco
xilfd vctrl vbn vbp band0 band1 band2 band3 band4 tap0 tap2 tap1 half vdd_ilfd vss ilfd

* counter clock, feedback divider and output
xcount tap1 fcnt vdd_count vss count_div2
xdivider half ratio0 ratio1 ratio2 fdiv vdd_divider vss divider
xoutbuf tap2 clk_out vdd_outbuf vss outbuf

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
.ends core_supplies

* one supply for each block
vbias vdd_bias 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vpump vdd_pump 0 {vdd}
vvco vdd_vco 0 {vdd}
vilfd vdd_ilfd 0 {vdd}
vcount vdd_count 0 {vdd}
vdivider vdd_divider 0 {vdd}
voutbuf vdd_outbuf 0 {vdd}

* static controls from the logic, each behind the output resistance of a logic driver
vsource_en source_en 0 {vdd}
vsource_cal source_cal 0 0
vsource_pfd_en source_pfd_en 0 {vdd}
vsource_force_lo source_force_lo 0 0
vsource_force_mid source_force_mid 0 0
vsource_force_hi source_force_hi 0 0
vsource_band0 source_band0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vsource_band1 source_band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vsource_band2 source_band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vsource_band3 source_band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vsource_band4 source_band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vsource_icp0 source_icp0 0 {vdd*(floor(icp/1)-2*floor(icp/2))}
vsource_icp1 source_icp1 0 {vdd*(floor(icp/2)-2*floor(icp/4))}
vsource_icp2 source_icp2 0 {vdd*(floor(icp/4)-2*floor(icp/8))}
vsource_icp3 source_icp3 0 {vdd*(floor(icp/8)-2*floor(icp/16))}

* ratio 4 selects N = 24
vsource_ratio0 source_ratio0 0 0
vsource_ratio1 source_ratio1 0 0
vsource_ratio2 source_ratio2 0 {vdd}

rdriver_en source_en en 1k
rdriver_cal source_cal cal 1k
rdriver_pfd_en source_pfd_en pfd_en 1k
rdriver_force_lo source_force_lo force_lo 1k
rdriver_force_mid source_force_mid force_mid 1k
rdriver_force_hi source_force_hi force_hi 1k
rdriver_band0 source_band0 band0 1k
rdriver_band1 source_band1 band1 1k
rdriver_band2 source_band2 band2 1k
rdriver_band3 source_band3 band3 1k
rdriver_band4 source_band4 band4 1k
rdriver_icp0 source_icp0 icp0 1k
rdriver_icp1 source_icp1 icp1 1k
rdriver_icp2 source_icp2 icp2 1k
rdriver_icp3 source_icp3 icp3 1k
rdriver_ratio0 source_ratio0 ratio0 1k
rdriver_ratio1 source_ratio1 ratio1 1k
rdriver_ratio2 source_ratio2 ratio2 1k

* reference through its source impedance, edges written by the script
.include ref_source.spice
rref ref_source ref 1k
cw_ref ref 0 {cwire}

xcore ref clk_out fdiv fcnt en cal pfd_en band0 band1 band2 band3 band4
+ ratio0 ratio1 ratio2 icp0 icp1 icp2 icp3 force_lo force_mid force_hi
+ vdd_bias vdd_pfd vdd_pump vdd_vco vdd_ilfd vdd_count vdd_divider vdd_outbuf 0 core_supplies

* loads: the specified 20 fF on clk_out, a counter flip-flop's clock pin on fcnt
cload clk_out 0 20f
cfcnt fcnt 0 0.6f

* preset state, as the loop bench writes it
.include preset.spice

.options method=trap rshunt=1e10 abstol=1e-10
.save v(ref) v(fdiv) v(clk_out) v(xcore.vctrl) i(vbias) i(vpfd) i(vpump) i(vvco) i(vilfd) i(vcount) i(vdivider) i(voutbuf)
.tran 1p {t_stop} 0 {t_max}
.end
