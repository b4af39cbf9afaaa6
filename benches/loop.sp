hebilock closed loop at N = 24
.include corner.spice
.include leaves.spice
.include circuits/vco.sp
.include circuits/ilfd.sp
.include circuits/divider.sp
.include circuits/core.sp

.param mismatch=0
.param band=0
.param icp=0
.param vctrl_preset=0.35
.param t_stop=1u
.param t_max=2p

* supply and static controls from the logic
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0
vpfd_en pfd_en 0 {vdd}
vforce_lo force_lo 0 0
vforce_mid force_mid 0 0
vforce_hi force_hi 0 0
vband0 band0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband4 band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vicp0 icp0 0 {vdd*(floor(icp/1)-2*floor(icp/2))}
vicp1 icp1 0 {vdd*(floor(icp/2)-2*floor(icp/4))}
vicp2 icp2 0 {vdd*(floor(icp/4)-2*floor(icp/8))}
vicp3 icp3 0 {vdd*(floor(icp/8)-2*floor(icp/16))}

* ratio 4 selects N = 24
vratio0 ratio0 0 0
vratio1 ratio1 0 0
vratio2 ratio2 0 {vdd}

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
.options method=trap rshunt=1e10 chgtol=1e-16 abstol=1e-10
.save v(ref) v(fdiv) v(clk_out) v(xcore.vctrl) i(vsupply)
.tran 1p {t_stop} 0 {t_max}
.end
