.subckt count_div2 in out vdd vss

* Two inverters square the tap before the flip-flop, because the tap swings short of both rails
* with slow edges, and at 110 C a fast clock device held that near its rail leaks a held node away
* within half a period. The first presents the four fins of the outbuf input.
Nbuffer_p clock_bar in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nbuffer_n clock_bar in vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nclock_p clock clock_bar vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nclock_n clock clock_bar vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}

* input latch, transparent while clock is low
Nlatch_data_p latch_top state vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nlatch_clock_p x clock latch_top vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nlatch_data_n x state vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}

* precharge stage
Nprecharge_p y clock vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nevaluate_data_n y x evaluate_mid vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nevaluate_clock_n evaluate_mid clock vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}

* output latch, holds while clock is low
Nstate_p state y vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nstate_clock_n state clock state_mid vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nstate_data_n state_mid y vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}

* output inverter
Nout_p out state vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nout_n out state vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}

cw_clock_bar clock_bar vss {cwire}
cw_clock clock vss {cwire}
cw_latch_top latch_top vss {cwire}
cw_x x vss {cwire}
cw_y y vss {cwire}
cw_evaluate_mid evaluate_mid vss {cwire}
cw_state state vss {cwire}
cw_state_mid state_mid vss {cwire}
.ends count_div2
