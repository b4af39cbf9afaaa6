.subckt ring_stage in out vctrl vbn vbp vdd vss tail starve=1
+ pmain_units=20 pinv_units=4 ninv_units=2 nmain_units=24 ncontrol_units=3

* Every part that sets an edge is a group of identical devices under the multiplier rule, one
* instance of the summed fins whose offset has the sigma of the group's mean. The units parameter
* of each group sets both, so that the oscillator and the divider average the same number of offsets.

* pull-up starving, main part, units of 6 fins
Npmain pvirt vbp vdd vdd pmos_slvt l=40n nfin={6*starve*pmain_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(pmain_units)}

* The divider's virtual rails carry the drain capacitance of the starving fins that they lack, so that
* both rings share the same charge between rail and output at the start of every edge.
cpfill pvirt vdd {4f*(1-starve)*cscale}
cnfill nvirt vss {3.2f*(1-starve)*cscale}

* inverter, wide so that the starving devices set the edge
* Its fins scale with starve, because the inverter sets part of each edge while its input is still
* moving, and a full inverter in the divider made it run fast at low headroom.
Npinv out in pvirt vdd pmos_slvt l=20n nfin={90*starve*pinv_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(pinv_units)}
Nninv out in nvirt vss nmos_slvt l=20n nfin={144*starve*ninv_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(ninv_units)}

* pull-down starving, main part, units of 4 fins
Nnmain nvirt vbn foot vss nmos_slvt l=40n nfin={4*starve*nmain_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(nmain_units)}

* pull-down control part, units of 6 fins
Nncontrol nvirt vctrl foot vss nmos_slvt l=20n nfin={6*starve*ncontrol_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(ncontrol_units)}

* series tail, the injection point in the divider
Ntail foot tail vss vss nmos_slvt l=20n nfin={768*starve} delvtrand={mismatch*agauss(0,sigvt,1)}

cw_pvirt pvirt vss {cwire}
cw_nvirt nvirt vss {cwire}
cw_foot foot vss {cwire}
.ends
