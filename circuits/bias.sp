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

* amplifier bias
Nampbias ampbias ampbias vdd vdd pmos_lvt l=40n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
rampbias ampbias ampfoot {200k*rscale}

* amplifier input stage
Namp_tail amptail ampbias vdd vdd pmos_lvt l=40n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Namp_ref stage1 vref amptail vdd pmos_rvt l=40n nfin=4 delvtrand={mismatch*agauss(0,sigvt,1)}
Namp_sense ampmirror sense amptail vdd pmos_rvt l=40n nfin=4 delvtrand={mismatch*agauss(0,sigvt,1)}
Namp_diode ampmirror ampmirror ampfoot vss nmos_lvt l=40n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Namp_load stage1 ampmirror ampfoot vss nmos_lvt l=40n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}

* output stage at the current density of the input stage load, so that the two-stage amplifier has no systematic offset
Namp_out gate stage1 ampfoot vss nmos_lvt l=40n nfin=16 delvtrand={mismatch*agauss(0,sigvt,1)}
Namp_source gate ampbias vdd vdd pmos_lvt l=40n nfin=8 delvtrand={mismatch*agauss(0,sigvt,1)}
ccomp gate stage1 {100f*cscale}
Nampfoot ampfoot en vss vss nmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigvt,1)}
Ngate_off gate en_bar vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}

* pump reference sink, 10 uA at tt
Nsink ibias gate sense vss nmos_slvt l=40n nfin=16 delvtrand={mismatch*agauss(0,sigvt,1)}
rsense sense vss {14k*rscale}

* ring bias copy, 54 uA at tt
Ncopy pdiode gate copysense vss nmos_slvt l=40n nfin=96 delvtrand={mismatch*agauss(0,sigvt,1)}
rcopysense copysense vss {2.55k*rscale}
Npdiode pdiode pdiode vdd vdd pmos_lvt l=40n nfin=8 delvtrand={mismatch*agauss(0,sigvt,1)}
Npmirror ndiode pdiode vdd vdd pmos_lvt l=40n nfin=8 delvtrand={mismatch*agauss(0,sigvt,1)}
Nndiode ndiode ndiode vss vss nmos_lvt l=40n nfin=6 delvtrand={mismatch*agauss(0,sigvt,1)}

* noise filters, sized to settle within 100 ns of en at ss
rfiltern ndiode vbn {4k*rscale}
cfiltern vbn vss {1p*cscale}
rfilterp pdiode vbp {4k*rscale}
cfilterp vbp vdd {1p*cscale}

* off state
Nvbn_off vbn en_bar vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nvbp_off vbp en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}

cw_en_bar en_bar vss {cwire}
cw_vref vref vss {cwire}
cw_reffoot reffoot vss {cwire}
cw_forcefoot forcefoot vss {cwire}
cw_ampbias ampbias vss {cwire}
cw_amptail amptail vss {cwire}
cw_ampmirror ampmirror vss {cwire}
cw_stage1 stage1 vss {cwire}
cw_ampfoot ampfoot vss {cwire}
cw_gate gate vss {cwire}
cw_sense sense vss {cwire}
cw_copysense copysense vss {cwire}
cw_pdiode pdiode vss {cwire}
cw_ndiode ndiode vss {cwire}
.ends
