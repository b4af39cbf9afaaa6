.subckt ilfd vctrl vbn vbp b0 b1 b2 b3 b4 inj0 inj1 inj2 out vdd vss dummy_units=2

* ring at half starving fins, each tail injected from its own oscillator tap
xstage0 out node1 vctrl vbn vbp vdd vss inj0 ring_stage starve=0.5
xstage1 node1 node2 vctrl vbn vbp vdd vss inj1 ring_stage starve=0.5
xstage2 node2 out vctrl vbn vbp vdd vss inj2 ring_stage starve=0.5
* The banks are 2% smaller than the oscillator's, because the divider otherwise free-runs 1% to 2%
* below f_osc/2 at the slow bands, on the short side of its locking range.
xbank0 out b0 b1 b2 b3 b4 vdd vss band_bank size=0.98
xbank1 node1 b0 b1 b2 b3 b4 vdd vss band_bank size=0.98
xbank2 node2 b0 b1 b2 b3 b4 vdd vss band_bank size=0.98

* node load dummies, the same gates as the oscillator carries on every node, in two units each
Ndummy0 vss out vss vss nmos_slvt l=20n nfin={190*dummy_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(dummy_units)}
Ndummy1 vss node1 vss vss nmos_slvt l=20n nfin={192*dummy_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(dummy_units)}
Ndummy2 vss node2 vss vss nmos_slvt l=20n nfin={192*dummy_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(dummy_units)}
cw_node1 node1 vss {cwire}
cw_node2 node2 vss {cwire}

* The stages carry half the oscillator's inverter. The other half loads each node here as the
* oscillator's does, with its sources left on their own nodes so that it carries no stage current.
Nload_p0 node1 out load_p0 vdd pmos_slvt l=20n nfin=180 delvtrand={mismatch*agauss(0,sigvt,1)}
Nload_n0 node1 out load_n0 vss nmos_slvt l=20n nfin=144 delvtrand={mismatch*agauss(0,sigvt,1)}
Nload_p1 node2 node1 load_p1 vdd pmos_slvt l=20n nfin=180 delvtrand={mismatch*agauss(0,sigvt,1)}
Nload_n1 node2 node1 load_n1 vss nmos_slvt l=20n nfin=144 delvtrand={mismatch*agauss(0,sigvt,1)}
Nload_p2 out node2 load_p2 vdd pmos_slvt l=20n nfin=180 delvtrand={mismatch*agauss(0,sigvt,1)}
Nload_n2 out node2 load_n2 vss nmos_slvt l=20n nfin=144 delvtrand={mismatch*agauss(0,sigvt,1)}
cw_load_p0 load_p0 vss {cwire}
cw_load_n0 load_n0 vss {cwire}
cw_load_p1 load_p1 vss {cwire}
cw_load_n1 load_n1 vss {cwire}
cw_load_p2 load_p2 vss {cwire}
cw_load_n2 load_n2 vss {cwire}
.ends
