.subckt loop_filter cp vctrl force_lo force_mid force_hi v_lo v_mid v_hi vss

* zero and main integrator
r1 cp c1_top {7.6e3*rscale}
c1 c1_top vss {20e-12*cscale}
c2 cp vss {0.35e-12*cscale}

* extra pole
r3 cp vctrl {5e3*rscale}
c3 vctrl vss {0.2e-12*cscale}

* forcing switches to cp
Nforce_lo_cp cp force_lo v_lo vss nmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigvt,1)}
Nforce_mid_cp cp force_mid v_mid vss nmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigvt,1)}
Nforce_hi_cp cp force_hi v_hi vss nmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigvt,1)}

* The same taps drive c1 directly, past r1, so the forced level settles
* with the tap and switch resistance alone.
Nforce_lo_c1 c1_top force_lo v_lo vss nmos_slvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigvt,1)}
Nforce_mid_c1 c1_top force_mid v_mid vss nmos_slvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigvt,1)}
Nforce_hi_c1 c1_top force_hi v_hi vss nmos_slvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigvt,1)}

cw_c1_top c1_top vss {cwire}
.ends
