.subckt pump up upb dn dnb icp0 icp1 icp2 icp3 ibias out vdd vss
+ diode_base_first_units=233 diode_base_second_units=233 diode_bit0_units=117 diode_bit1_units=217
+ diode_both_units=32
+ up_base_units=400 up_bit2_units=346 up_bit3_units=397 up_both_units=343
+ replica_source_first_units=400 replica_source_second_units=400
+ down_base_units=400 down_bit2_units=346 down_bit3_units=397 down_both_units=343
+ replica_sink_first_units=400 replica_sink_second_units=400
+ amplifier_pair_units=32 amplifier_load_units=8
+ dump_pair_units=256 dump_load_units=256 dump_pull_up_units=512 dump_compensation=1p dump_zero_resistance=2k
+ fin_resistance=6.4meg

* Give every group a source switch of one fin per 25 device fins, so that the switch resistance
* scales with the group and each ratio stays a ratio of fins at every corner. The PMOS groups are
* rvt, because at about 10 nA a fin an lvt diode leaves saturation at ss.

* fine bit complements
Nicp0_bar_p icp0_bar icp0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nicp0_bar_n icp0_bar icp0 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nicp1_bar_p icp1_bar icp1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nicp1_bar_n icp1_bar icp1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
cw_icp0_bar icp0_bar vss {cwire}
cw_icp1_bar icp1_bar vss {cwire}

* Input diode. Bits 0 and 1 each switch off a segment, and a small segment comes back on when
* both are set, so that the three fine steps come out equal.
Ndiode_base_switch diode_base_rail vss vdd vdd pmos_rvt l=20n nfin=19 delvtrand={mismatch*agauss(0,sigvt,1)}
rdiode_base_first diode_base_rail diode_base_first_source {fin_resistance/diode_base_first_units*rscale}
Ndiode_base_first ibias ibias diode_base_first_source vdd pmos_rvt l=40n nfin={diode_base_first_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(diode_base_first_units)}
rdiode_base_second diode_base_rail diode_base_second_source {fin_resistance/diode_base_second_units*rscale}
Ndiode_base_second ibias ibias diode_base_second_source vdd pmos_rvt l=40n nfin={diode_base_second_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(diode_base_second_units)}
Ndiode_bit0_switch diode_bit0_rail icp0 vdd vdd pmos_rvt l=20n nfin=5 delvtrand={mismatch*agauss(0,sigvt,1)}
rdiode_bit0 diode_bit0_rail diode_bit0_source {fin_resistance/diode_bit0_units*rscale}
Ndiode_bit0 ibias ibias diode_bit0_source vdd pmos_rvt l=40n nfin={diode_bit0_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(diode_bit0_units)}
Ndiode_bit1_switch diode_bit1_rail icp1 vdd vdd pmos_rvt l=20n nfin=9 delvtrand={mismatch*agauss(0,sigvt,1)}
rdiode_bit1 diode_bit1_rail diode_bit1_source {fin_resistance/diode_bit1_units*rscale}
Ndiode_bit1 ibias ibias diode_bit1_source vdd pmos_rvt l=40n nfin={diode_bit1_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(diode_bit1_units)}
Ndiode_both_switch0 diode_both_middle icp0_bar vdd vdd pmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
Ndiode_both_switch1 diode_both_rail icp1_bar diode_both_middle vdd pmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
rdiode_both diode_both_rail diode_both_source {fin_resistance/diode_both_units*rscale}
Ndiode_both ibias ibias diode_both_source vdd pmos_rvt l=40n nfin={diode_both_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(diode_both_units)}
cw_diode_base_rail diode_base_rail vss {cwire}
cw_diode_base_first_source diode_base_first_source vss {cwire}
cw_diode_base_second_source diode_base_second_source vss {cwire}
cw_diode_bit0_rail diode_bit0_rail vss {cwire}
cw_diode_bit0_source diode_bit0_source vss {cwire}
cw_diode_bit1_rail diode_bit1_rail vss {cwire}
cw_diode_bit1_source diode_bit1_source vss {cwire}
cw_diode_both_middle diode_both_middle vss {cwire}
cw_diode_both_rail diode_both_rail vss {cwire}
cw_diode_both_source diode_both_source vss {cwire}

* coarse bit complements
Nicp2_bar_p icp2_bar icp2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nicp2_bar_n icp2_bar icp2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nicp3_bar_p icp3_bar icp3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nicp3_bar_n icp3_bar icp3 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
cw_icp2_bar icp2_bar vss {cwire}
cw_icp3_bar icp3_bar vss {cwire}

* up source segments, base always on, then bit 2, bit 3 and both
Nup_base_switch up_base_rail vss vdd vdd pmos_rvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigvt,1)}
rup_base up_base_rail up_base_source {fin_resistance/(4*up_base_units)*rscale}
Nup_base up_drain ibias up_base_source vdd pmos_rvt l=40n nfin={4*up_base_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(up_base_units)}
Nup_bit2_switch up_bit2_rail icp2_bar vdd vdd pmos_rvt l=20n nfin=55 delvtrand={mismatch*agauss(0,sigvt,1)}
rup_bit2 up_bit2_rail up_bit2_source {fin_resistance/(4*up_bit2_units)*rscale}
Nup_bit2 up_drain ibias up_bit2_source vdd pmos_rvt l=40n nfin={4*up_bit2_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(up_bit2_units)}
Nup_bit3_switch up_bit3_rail icp3_bar vdd vdd pmos_rvt l=20n nfin=159 delvtrand={mismatch*agauss(0,sigvt,1)}
rup_bit3 up_bit3_rail up_bit3_source {fin_resistance/(10*up_bit3_units)*rscale}
Nup_bit3 up_drain ibias up_bit3_source vdd pmos_rvt l=40n nfin={10*up_bit3_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(up_bit3_units)}
Nup_both_switch2 up_both_middle icp2_bar vdd vdd pmos_rvt l=20n nfin=274 delvtrand={mismatch*agauss(0,sigvt,1)}
Nup_both_switch3 up_both_rail icp3_bar up_both_middle vdd pmos_rvt l=20n nfin=274 delvtrand={mismatch*agauss(0,sigvt,1)}
rup_both up_both_rail up_both_source {fin_resistance/(10*up_both_units)*rscale}
Nup_both up_drain ibias up_both_source vdd pmos_rvt l=40n nfin={10*up_both_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(up_both_units)}
cw_up_base_rail up_base_rail vss {cwire}
cw_up_base_source up_base_source vss {cwire}
cw_up_bit2_rail up_bit2_rail vss {cwire}
cw_up_bit2_source up_bit2_source vss {cwire}
cw_up_bit3_rail up_bit3_rail vss {cwire}
cw_up_bit3_source up_bit3_source vss {cwire}
cw_up_both_middle up_both_middle vss {cwire}
cw_up_both_rail up_both_rail vss {cwire}
cw_up_both_source up_both_source vss {cwire}

* up steering to the output or to the dump node
Nup_on out upb up_drain vdd pmos_slvt l=20n nfin=40 delvtrand={mismatch*agauss(0,sigvt,1)}
Nup_off dump up up_drain vdd pmos_slvt l=20n nfin=40 delvtrand={mismatch*agauss(0,sigvt,1)}
cw_up_drain up_drain vss {cwire}

* down sink segments, the same fins as the up segments
Ndown_base_switch down_base_rail vdd vss vss nmos_rvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigvt,1)}
rdown_base down_base_rail down_base_source {fin_resistance/(4*down_base_units)*rscale}
Ndown_base down_drain down_bias down_base_source vss nmos_rvt l=40n nfin={4*down_base_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(down_base_units)}
Ndown_bit2_switch down_bit2_rail icp2 vss vss nmos_rvt l=20n nfin=55 delvtrand={mismatch*agauss(0,sigvt,1)}
rdown_bit2 down_bit2_rail down_bit2_source {fin_resistance/(4*down_bit2_units)*rscale}
Ndown_bit2 down_drain down_bias down_bit2_source vss nmos_rvt l=40n nfin={4*down_bit2_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(down_bit2_units)}
Ndown_bit3_switch down_bit3_rail icp3 vss vss nmos_rvt l=20n nfin=159 delvtrand={mismatch*agauss(0,sigvt,1)}
rdown_bit3 down_bit3_rail down_bit3_source {fin_resistance/(10*down_bit3_units)*rscale}
Ndown_bit3 down_drain down_bias down_bit3_source vss nmos_rvt l=40n nfin={10*down_bit3_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(down_bit3_units)}
Ndown_both_switch2 down_both_middle icp2 vss vss nmos_rvt l=20n nfin=274 delvtrand={mismatch*agauss(0,sigvt,1)}
Ndown_both_switch3 down_both_rail icp3 down_both_middle vss nmos_rvt l=20n nfin=274 delvtrand={mismatch*agauss(0,sigvt,1)}
rdown_both down_both_rail down_both_source {fin_resistance/(10*down_both_units)*rscale}
Ndown_both down_drain down_bias down_both_source vss nmos_rvt l=40n nfin={10*down_both_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(down_both_units)}
cw_down_base_rail down_base_rail vss {cwire}
cw_down_base_source down_base_source vss {cwire}
cw_down_bit2_rail down_bit2_rail vss {cwire}
cw_down_bit2_source down_bit2_source vss {cwire}
cw_down_bit3_rail down_bit3_rail vss {cwire}
cw_down_bit3_source down_bit3_source vss {cwire}
cw_down_both_middle down_both_middle vss {cwire}
cw_down_both_rail down_both_rail vss {cwire}
cw_down_both_source down_both_source vss {cwire}

* down steering
Ndown_on out dn down_drain vss nmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigvt,1)}
Ndown_off dump dnb down_drain vss nmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigvt,1)}
cw_down_drain down_drain vss {cwire}

* The degenerated sources leave dump with almost no pull of its own, so a follower holds it at
* the output voltage and 2 pF hold it through a pulse. Otherwise the sources' drains, about
* 10,000 fins on each side, share charge with out at every edge.
cdump dump vss {2e-12*cscale}
cw_dump dump vss {cwire}

* dump follower
* A second stage whose pull-up matches the load at twice its current puts the first stage's output at
* the load diode's level, so the follower has no systematic offset from unequal drain voltages. A
* one-stage follower held dump 3 mV above out at ss, which moved the static phase error by 15 ps.
Ndump_in_dump dump_mirror dump dump_tail vss nmos_slvt l=40n nfin={dump_pair_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(dump_pair_units)}
Ndump_in_out dump_stage1 out dump_tail vss nmos_slvt l=40n nfin={dump_pair_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(dump_pair_units)}
Ndump_tail dump_tail amplifier_bias vss vss nmos_lvt l=40n nfin=64 delvtrand={mismatch*agauss(0,sigvt,1)}
Ndump_load_diode dump_mirror dump_mirror vdd vdd pmos_lvt l=40n nfin={dump_load_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(dump_load_units)}
Ndump_load dump_stage1 dump_mirror vdd vdd pmos_lvt l=40n nfin={dump_load_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(dump_load_units)}
Ndump_pull_up dump dump_stage1 vdd vdd pmos_lvt l=40n nfin={dump_pull_up_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(dump_pull_up_units)}
Ndump_pull_down dump amplifier_bias vss vss nmos_lvt l=40n nfin=64 delvtrand={mismatch*agauss(0,sigvt,1)}
cdump_compensate dump_stage1 dump_zero {dump_compensation*cscale}
rdump_zero dump_zero dump {dump_zero_resistance*rscale}
cw_dump_stage1 dump_stage1 vss {cwire}
cw_dump_zero dump_zero vss {cwire}
cw_dump_tail dump_tail vss {cwire}
cw_dump_mirror dump_mirror vss {cwire}

* Replica of the base segments with both steering switch drops, held at the output voltage.
* The coarse bits thin its steering copies as they add segments, so that the copies drop what
* the main switches drop at every code and the replica follows the sources out of saturation.
Nreplica_source_switch replica_source_rail vss vdd vdd pmos_rvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigvt,1)}
rreplica_source_first replica_source_rail replica_source_first_source {fin_resistance/(2*replica_source_first_units)*rscale}
Nreplica_source_first replica_source_drain ibias replica_source_first_source vdd pmos_rvt l=40n nfin={2*replica_source_first_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(replica_source_first_units)}
rreplica_source_second replica_source_rail replica_source_second_source {fin_resistance/(2*replica_source_second_units)*rscale}
Nreplica_source_second replica_source_drain ibias replica_source_second_source vdd pmos_rvt l=40n nfin={2*replica_source_second_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(replica_source_second_units)}
Nreplica_up_switch replica vss replica_source_drain vdd pmos_slvt l=20n nfin=6 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreplica_up_bit2_low replica icp2 replica_source_drain vdd pmos_slvt l=20n nfin=5 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreplica_up_bit3_low replica icp3 replica_source_drain vdd pmos_slvt l=20n nfin=15 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreplica_up_neither3 replica_up_middle icp3 replica_source_drain vdd pmos_slvt l=20n nfin=28 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreplica_up_neither2 replica icp2 replica_up_middle vdd pmos_slvt l=20n nfin=28 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreplica_down_switch replica vdd replica_sink_drain vss nmos_slvt l=20n nfin=5 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreplica_down_bit2_low replica icp2_bar replica_sink_drain vss nmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreplica_down_bit3_low replica icp3_bar replica_sink_drain vss nmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreplica_down_neither3 replica_down_middle icp3_bar replica_sink_drain vss nmos_slvt l=20n nfin=22 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreplica_down_neither2 replica icp2_bar replica_down_middle vss nmos_slvt l=20n nfin=22 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreplica_sink_first replica_sink_drain down_bias replica_sink_first_source vss nmos_rvt l=40n nfin={2*replica_sink_first_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(replica_sink_first_units)}
rreplica_sink_first replica_sink_rail replica_sink_first_source {fin_resistance/(2*replica_sink_first_units)*rscale}
Nreplica_sink_second replica_sink_drain down_bias replica_sink_second_source vss nmos_rvt l=40n nfin={2*replica_sink_second_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(replica_sink_second_units)}
rreplica_sink_second replica_sink_rail replica_sink_second_source {fin_resistance/(2*replica_sink_second_units)*rscale}
Nreplica_sink_switch replica_sink_rail vdd vss vss nmos_rvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigvt,1)}
cw_replica_source_rail replica_source_rail vss {cwire}
cw_replica_source_first_source replica_source_first_source vss {cwire}
cw_replica_source_second_source replica_source_second_source vss {cwire}
cw_replica_source_drain replica_source_drain vss {cwire}
cw_replica replica vss {cwire}
cw_replica_sink_drain replica_sink_drain vss {cwire}
cw_replica_sink_first_source replica_sink_first_source vss {cwire}
cw_replica_sink_second_source replica_sink_second_source vss {cwire}
cw_replica_sink_rail replica_sink_rail vss {cwire}
cw_replica_up_middle replica_up_middle vss {cwire}
cw_replica_down_middle replica_down_middle vss {cwire}

* amplifier bias
Namplifier_feed amplifier_bias ibias amplifier_feed_source vdd pmos_lvt l=40n nfin=80 delvtrand={mismatch*agauss(0,sigvt,1)}
ramplifier_feed vdd amplifier_feed_source {fin_resistance/80*rscale}
Namplifier_bias amplifier_bias amplifier_bias vss vss nmos_lvt l=40n nfin=4 delvtrand={mismatch*agauss(0,sigvt,1)}
cw_amplifier_feed_source amplifier_feed_source vss {cwire}
cw_amplifier_bias amplifier_bias vss {cwire}

* amplifier, its output rises with the replica node
Namplifier_in_replica amplifier_mirror replica amplifier_tail vss nmos_slvt l=40n nfin={amplifier_pair_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(amplifier_pair_units)}
Namplifier_in_out amplifier_output out amplifier_tail vss nmos_slvt l=40n nfin={amplifier_pair_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(amplifier_pair_units)}
Namplifier_tail amplifier_tail amplifier_bias vss vss nmos_lvt l=40n nfin=8 delvtrand={mismatch*agauss(0,sigvt,1)}
Namplifier_load_diode amplifier_mirror amplifier_mirror vdd vdd pmos_lvt l=40n nfin={amplifier_load_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(amplifier_load_units)}
Namplifier_load amplifier_output amplifier_mirror vdd vdd pmos_lvt l=40n nfin={amplifier_load_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(amplifier_load_units)}
* The replica node integrates as well, so the compensation carries a resistor whose zero lies
* below the loop's crossover.
ccompensate amplifier_zero vss {2e-12*cscale}
rzero amplifier_output amplifier_zero {10k*rscale}
cw_amplifier_zero amplifier_zero vss {cwire}
cw_amplifier_tail amplifier_tail vss {cwire}
cw_amplifier_mirror amplifier_mirror vss {cwire}
cw_amplifier_output amplifier_output vss {cwire}

* The follower sets the sink gates one slvt gate drop below the amplifier output, so that the
* input pair keeps its drain above its source up to 0.70 vdd. It runs at ten times the amplifier
* feed and the sink gates carry 1 pF, so that the steering edges' kick on them dies within a nanosecond.
Nfollower vdd amplifier_output down_bias vss nmos_slvt l=40n nfin=40 delvtrand={mismatch*agauss(0,sigvt,1)}
Nfollower_sink down_bias amplifier_bias vss vss nmos_lvt l=40n nfin=40 delvtrand={mismatch*agauss(0,sigvt,1)}
cdecouple_down_bias down_bias vss {1e-12*cscale}
cw_down_bias down_bias vss {cwire}

.ends
