.subckt pump up upb dn dnb icp0 icp1 icp2 icp3 ibias out vdd vss

* input diode, bit 0 removes 2 of 13 fins
Ninput_diode ibias ibias vdd vdd pmos_lvt l=40n nfin=11 delvtrand={mismatch*agauss(0,sigvt,1)}
Ntrim0 trim0_drain ibias vdd vdd pmos_lvt l=40n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Ntrim0_switch ibias icp0 trim0_drain vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
cw_trim0_drain trim0_drain vss {cwire}

* first mirror, bit 1 adds 4 fins to 10
Nmirror_base nmirror ibias vdd vdd pmos_lvt l=40n nfin=10 delvtrand={mismatch*agauss(0,sigvt,1)}
Ntrim1 nmirror trim1_gate vdd vdd pmos_lvt l=40n nfin=4 delvtrand={mismatch*agauss(0,sigvt,1)}
Ntrim1_pass ibias icp1 trim1_gate vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Ntrim1_off trim1_gate icp1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
cw_trim1_gate trim1_gate vss {cwire}

* level shift to the second pmos mirror
Nnmirror_diode nmirror nmirror vss vss nmos_lvt l=40n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
Nnmirror_out pmirror nmirror vss vss nmos_lvt l=40n nfin=5 delvtrand={mismatch*agauss(0,sigvt,1)}
cw_nmirror nmirror vss {cwire}

* second pmos diode, bit 2 removes 13 of 27 fins
Npmirror_diode pmirror pmirror vdd vdd pmos_lvt l=40n nfin=14 delvtrand={mismatch*agauss(0,sigvt,1)}
Ntrim2 trim2_drain pmirror vdd vdd pmos_lvt l=40n nfin=13 delvtrand={mismatch*agauss(0,sigvt,1)}
Ntrim2_switch pmirror icp2 trim2_drain vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigvt,1)}
cdecouple_pmirror pmirror vdd {200e-15*cscale}
cw_pmirror pmirror vss {cwire}
cw_trim2_drain trim2_drain vss {cwire}

* bit 3 gate select, 105 fins beside 42
Ntrim3_pass pmirror icp3 trim3_gate vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Ntrim3_off trim3_gate icp3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
cdecouple_trim3 trim3_gate vdd {200e-15*cscale}
cw_trim3_gate trim3_gate vss {cwire}

* up source, steered to the output or to the dump node
Nup_base up_drain pmirror vdd vdd pmos_lvt l=40n nfin=42 delvtrand={mismatch*agauss(0,sigvt,1)}
Nup_trim3 up_drain trim3_gate vdd vdd pmos_lvt l=40n nfin=105 delvtrand={mismatch*agauss(0,sigvt,1)}
Nup_on out upb up_drain vdd pmos_slvt l=20n nfin=40 delvtrand={mismatch*agauss(0,sigvt,1)}
Nup_off dump up up_drain vdd pmos_slvt l=20n nfin=40 delvtrand={mismatch*agauss(0,sigvt,1)}
cw_up_drain up_drain vss {cwire}

* down sink, steered the same way
Ndown_sink down_drain down_bias vss vss nmos_lvt l=40n nfin=84 delvtrand={mismatch*agauss(0,sigvt,1)}
Ndown_on out dn down_drain vss nmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigvt,1)}
Ndown_off dump dnb down_drain vss nmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigvt,1)}
cw_down_drain down_drain vss {cwire}

* Idle up and down currents meet at the dump node, which settles where they
* are equal, so the dump node follows the output without a buffer. The
* capacitor holds it while both sources are switched to the output.
cdump dump vss {50e-15*cscale}
cw_dump dump vss {cwire}

* one-seventh replica with the up switch drop, held at the output voltage
Nreplica_base replica_drain pmirror vdd vdd pmos_lvt l=40n nfin=6 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreplica_trim3 replica_drain trim3_gate vdd vdd pmos_lvt l=40n nfin=15 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreplica_switch replica vss replica_drain vdd pmos_slvt l=20n nfin=6 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreplica_sink replica down_bias vss vss nmos_lvt l=40n nfin=12 delvtrand={mismatch*agauss(0,sigvt,1)}
cw_replica_drain replica_drain vss {cwire}
cw_replica replica vss {cwire}

* amplifier
Namp_in_replica amp_mirror replica amp_tail vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Namp_in_out down_bias out amp_tail vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Namp_tail amp_tail nmirror vss vss nmos_lvt l=40n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Namp_load_diode amp_mirror amp_mirror vdd vdd pmos_lvt l=40n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Namp_load down_bias amp_mirror vdd vdd pmos_lvt l=40n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
ccompensate down_bias vss {2e-12*cscale}
cw_amp_tail amp_tail vss {cwire}
cw_amp_mirror amp_mirror vss {cwire}
cw_down_bias down_bias vss {cwire}

.ends
