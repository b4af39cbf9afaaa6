.subckt outbuf in out vdd vss

* first stage, input load matched to count_div2
Nfirst_p first in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nfirst_n first in vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}

Nsecond_p second first vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigvt,1)}
Nsecond_n second first vss vss nmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,sigvt,1)}

* output stage, sized for 20 fF
Nout_p out second vdd vdd pmos_lvt l=20n nfin=30 delvtrand={mismatch*agauss(0,sigvt,1)}
Nout_n out second vss vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,sigvt,1)}

cw_first first vss {cwire}
cw_second second vss {cwire}
.ends outbuf
