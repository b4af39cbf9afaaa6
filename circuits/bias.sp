.subckt bias en cal ibias vbn vbp v_lo v_mid v_hi vdd vss

* enable inverse
Nenable_bar_p en_bar en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nenable_bar_n en_bar en vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}

* reference ladder, 0.2 vdd
rrefup vdd vref {160k*rscale}
rrefdown vref reffoot {39.7k*rscale}
Nreffoot reffoot en vss vss nmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigvt,1)}
cref vref vss {50f*cscale}

* forcing ladder, on only while cal is high
rforceup vdd v_hi {1.68k*rscale}
rforcehi v_hi v_mid {320*rscale}
rforcelo v_mid v_lo {320*rscale}
rforcedown v_lo forcefoot {1.64k*rscale}
Nforcefoot forcefoot cal vss vss nmos_slvt l=20n nfin=128 delvtrand={mismatch*agauss(0,sigvt,1)}

* amplifier forcing vref across rsense
rtail vdd amptail {50k*rscale}
Namp_ref ampmirror vref amptail vdd pmos_rvt l=40n nfin=4 delvtrand={mismatch*agauss(0,sigvt,1)}
Namp_sense gate sense amptail vdd pmos_rvt l=40n nfin=4 delvtrand={mismatch*agauss(0,sigvt,1)}
Namp_diode ampmirror ampmirror ampfoot vss nmos_lvt l=40n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Namp_load gate ampmirror ampfoot vss nmos_lvt l=40n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nampfoot ampfoot en vss vss nmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigvt,1)}
ccomp gate vss {200f*cscale}
Ngate_off gate en_bar vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}

* pump reference sink, 10 uA
Nsink ibias gate sense vss nmos_lvt l=40n nfin=8 delvtrand={mismatch*agauss(0,sigvt,1)}
rsense sense vss {13.15k*rscale}

* ring bias copy, 60 uA
Ncopy pdiode gate copysense vss nmos_lvt l=40n nfin=48 delvtrand={mismatch*agauss(0,sigvt,1)}
rcopysense copysense vss {2.12k*rscale}
Npdiode pdiode pdiode vdd vdd pmos_lvt l=40n nfin=8 delvtrand={mismatch*agauss(0,sigvt,1)}
Npmirror ndiode pdiode vdd vdd pmos_lvt l=40n nfin=8 delvtrand={mismatch*agauss(0,sigvt,1)}
Nndiode ndiode ndiode vss vss nmos_lvt l=40n nfin=6 delvtrand={mismatch*agauss(0,sigvt,1)}

* noise filters
rfiltern ndiode vbn {10k*rscale}
cfiltern vbn vss {1p*cscale}
rfilterp pdiode vbp {10k*rscale}
cfilterp vbp vdd {1p*cscale}

* off state
Nvbn_off vbn en_bar vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nvbp_off vbp en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}

cw_en_bar en_bar vss {cwire}
cw_vref vref vss {cwire}
cw_reffoot reffoot vss {cwire}
cw_forcefoot forcefoot vss {cwire}
cw_amptail amptail vss {cwire}
cw_ampmirror ampmirror vss {cwire}
cw_ampfoot ampfoot vss {cwire}
cw_gate gate vss {cwire}
cw_sense sense vss {cwire}
cw_copysense copysense vss {cwire}
cw_pdiode pdiode vss {cwire}
cw_ndiode ndiode vss {cwire}
.ends
