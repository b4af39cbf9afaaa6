.subckt band_bank node b0 b1 b2 b3 b4 vdd vss size=1

* binary-weighted switched capacitors, switch fins scale with the capacitor
c0 node s0 {4f*size*cscale}
c1 node s1 {8f*size*cscale}
c2 node s2 {16f*size*cscale}
c3 node s3 {32f*size*cscale}
c4 node s4 {64f*size*cscale}
Nswitch0 s0 b0 vss vss nmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigvt,1)}
Nswitch1 s1 b1 vss vss nmos_slvt l=20n nfin=24 delvtrand={mismatch*agauss(0,sigvt,1)}
Nswitch2 s2 b2 vss vss nmos_slvt l=20n nfin=48 delvtrand={mismatch*agauss(0,sigvt,1)}
Nswitch3 s3 b3 vss vss nmos_slvt l=20n nfin=96 delvtrand={mismatch*agauss(0,sigvt,1)}
Nswitch4 s4 b4 vss vss nmos_slvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigvt,1)}

cw_s0 s0 vss {cwire}
cw_s1 s1 vss {cwire}
cw_s2 s2 vss {cwire}
cw_s3 s3 vss {cwire}
cw_s4 s4 vss {cwire}
.ends
