.subckt ring_stage in out vctrl vbn vbp vdd vss tail starve=1

* pull-up starving, main part only
Npmain pvirt vbp vdd vdd pmos_lvt l=40n nfin={192*starve} delvtrand={mismatch*agauss(0,sigvt,1)}

* inverter, wide so that the starving devices set the edge
Npinv out in pvirt vdd pmos_slvt l=20n nfin=360 delvtrand={mismatch*agauss(0,sigvt,1)}
Nninv out in nvirt vss nmos_slvt l=20n nfin=288 delvtrand={mismatch*agauss(0,sigvt,1)}

* pull-down starving, main and control parts
Nnmain nvirt vbn foot vss nmos_lvt l=40n nfin={144*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nncontrol nvirt vctrl foot vss nmos_slvt l=20n nfin={18*starve} delvtrand={mismatch*agauss(0,sigvt,1)}

* series tail, the injection point in the divider
Ntail foot tail vss vss nmos_slvt l=20n nfin={768*starve} delvtrand={mismatch*agauss(0,sigvt,1)}

cw_pvirt pvirt vss {cwire}
cw_nvirt nvirt vss {cwire}
cw_foot foot vss {cwire}
.ends
