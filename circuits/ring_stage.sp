.subckt ring_stage in out vctrl vbn vbp vdd vss tail starve=1

* Every part that sets an edge is split into repeated instances, so that their threshold offsets average
* out between the oscillator and the divider. Decks without mismatch take each group as one device of
* the summed fins, which is the same circuit.

* pull-up starving, main part
.if (mismatch == 0)
Npmain pvirt vbp vdd vdd pmos_slvt l=40n nfin={120*starve} delvtrand=0
.else
Npmain0 pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npmain1 pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npmain2 pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npmain3 pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npmain4 pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npmain5 pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npmain6 pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npmain7 pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npmain8 pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npmain9 pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npmain10 pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npmain11 pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npmain12 pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npmain13 pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npmain14 pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npmain15 pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npmain16 pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npmain17 pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npmain18 pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npmain19 pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
.endif

* The divider's virtual rails carry the drain capacitance of the starving fins that they lack, so that
* both rings share the same charge between rail and output at the start of every edge.
cpfill pvirt vdd {4f*(1-starve)*cscale}
cnfill nvirt vss {3.2f*(1-starve)*cscale}

* inverter, wide so that the starving devices set the edge
* Its fins scale with starve, because the inverter sets part of each edge while its input is still
* moving, and a full inverter in the divider made it run fast at low headroom.
.if (mismatch == 0)
Npinv out in pvirt vdd pmos_slvt l=20n nfin={360*starve} delvtrand=0
.else
Npinv0 out in pvirt vdd pmos_slvt l=20n nfin={90*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npinv1 out in pvirt vdd pmos_slvt l=20n nfin={90*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npinv2 out in pvirt vdd pmos_slvt l=20n nfin={90*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Npinv3 out in pvirt vdd pmos_slvt l=20n nfin={90*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
.endif
.if (mismatch == 0)
Nninv out in nvirt vss nmos_slvt l=20n nfin={288*starve} delvtrand=0
.else
Nninv0 out in nvirt vss nmos_slvt l=20n nfin={144*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nninv1 out in nvirt vss nmos_slvt l=20n nfin={144*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
.endif

* pull-down starving, main part
.if (mismatch == 0)
Nnmain nvirt vbn foot vss nmos_slvt l=40n nfin={96*starve} delvtrand=0
.else
Nnmain0 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain1 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain2 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain3 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain4 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain5 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain6 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain7 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain8 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain9 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain10 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain11 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain12 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain13 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain14 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain15 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain16 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain17 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain18 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain19 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain20 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain21 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain22 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmain23 nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
.endif

* pull-down control part
.if (mismatch == 0)
Nncontrol nvirt vctrl foot vss nmos_slvt l=20n nfin={18*starve} delvtrand=0
.else
Nncontrol0 nvirt vctrl foot vss nmos_slvt l=20n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nncontrol1 nvirt vctrl foot vss nmos_slvt l=20n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
Nncontrol2 nvirt vctrl foot vss nmos_slvt l=20n nfin={6*starve} delvtrand={mismatch*agauss(0,sigvt,1)}
.endif

* series tail, the injection point in the divider
Ntail foot tail vss vss nmos_slvt l=20n nfin={768*starve} delvtrand={mismatch*agauss(0,sigvt,1)}

cw_pvirt pvirt vss {cwire}
cw_nvirt nvirt vss {cwire}
cw_foot foot vss {cwire}
.ends
