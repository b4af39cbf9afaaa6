.subckt count_div2 in out vdd vss

* input latch, transparent while in is low
Nlatch_data_p latch_top state vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nlatch_clock_p x in latch_top vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nlatch_data_n x state vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}

* precharge stage
Nprecharge_p y in vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nevaluate_data_n y x evaluate_mid vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nevaluate_clock_n evaluate_mid in vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}

* output latch, holds while in is low
* The clock device is rvt, because the tap's low level sits about 50 mV above ground and at 110 C an
* lvt device there leaked the held state away within half a period.
Nstate_p state y vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nstate_clock_n state in state_mid vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nstate_data_n state_mid y vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}

* output inverter
Nout_p out state vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nout_n out state vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}

cw_latch_top latch_top vss {cwire}
cw_x x vss {cwire}
cw_y y vss {cwire}
cw_evaluate_mid evaluate_mid vss {cwire}
cw_state state vss {cwire}
cw_state_mid state_mid vss {cwire}
.ends count_div2
