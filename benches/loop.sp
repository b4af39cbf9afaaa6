hebilock closed loop at N = 16 to 24
.include corner.spice
.include leaves.spice
.include circuits/vco.sp
.include circuits/ilfd.sp
.include circuits/divider.sp
.include circuits/core.sp

.param mismatch=0
.param band=0
.param icp=0
.param ratio=4
.param vctrl_preset=0.35
.param pfd_enable=1
.param t_stop=1u
.param t_max=2p

* supply
vsupply vdd 0 {vdd}

* static controls from the logic, each behind the output resistance of a logic driver
vsource_en source_en 0 {vdd}
vsource_cal source_cal 0 0
vsource_pfd_en source_pfd_en 0 {vdd*pfd_enable}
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

* ratio code M - 8, 4 for N = 24
vsource_ratio0 source_ratio0 0 {vdd*(floor(ratio/1)-2*floor(ratio/2))}
vsource_ratio1 source_ratio1 0 {vdd*(floor(ratio/2)-2*floor(ratio/4))}
vsource_ratio2 source_ratio2 0 {vdd*(floor(ratio/4)-2*floor(ratio/8))}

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

* reference through its source impedance, edges written by the corner script
.include ref_source.spice
rref ref_source ref 1k
cw_ref ref 0 {cwire}

xcore ref clk_out fdiv fcnt en cal pfd_en band0 band1 band2 band3 band4
+ ratio0 ratio1 ratio2 icp0 icp1 icp2 icp3 force_lo force_mid force_hi vdd 0 core

* loads: the specified 20 fF on clk_out, a counter flip-flop's clock pin on fcnt
cload clk_out 0 20f
cfcnt fcnt 0 0.6f

* preset state
.include preset.spice

* rshunt gives the dynamic nodes of the dividers and the detector a path at the operating point
.options method=trap rshunt=1e10 abstol=1e-10
.save v(ref) v(fdiv) v(clk_out) v(xcore.vctrl) v(xcore.cp) v(xcore.xfilter.c1_top) v(xcore.vbn) v(xcore.vbp) i(vsupply)
.tran 1p {t_stop} 0 {t_max}
.end
