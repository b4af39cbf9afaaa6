.subckt bias en cal ibias vbn vbp v_lo v_mid v_hi vdd vss
+ low_ref_units=96 low_sense_units=96 low_diode_units=32 low_load_units=32
+ low_tail_units=16 low_out_units=32 low_source_units=8
+ pdiode_units=32
+ high_ref_units=96 high_sense_units=96 high_diode_units=32 high_load_units=32
+ high_tail_units=16 high_out_units=32 high_source_units=8
+ ndiode_units=32
+ pump_ref_units=128 pump_sense_units=128 pump_diode_units=48 pump_load_units=48
+ pump_tail_units=16 pump_out_units=48 pump_source_units=8

* enable inverse
Nenable_bar_p en_bar en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nenable_bar_n en_bar en vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}

* reference ladder, taps at 0.20, 0.35 and 0.75 of vdd
rladder_top vdd vref_high {100k*rscale}
rladder_upper vref_high vref_pump {160k*rscale}
rladder_lower vref_pump vref_low {60k*rscale}
rladder_bottom vref_low ladder_foot {80k*rscale}
Nladder_foot ladder_foot en vss vss nmos_slvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigvt,1)}
cref_high vref_high vss {50f*cscale}
cref_pump vref_pump vss {50f*cscale}
cref_low vref_low vss {50f*cscale}

* forcing ladder, on only while cal is high
rforce_top vdd v_hi {672*rscale}
rforce_hi v_hi v_mid {128*rscale}
rforce_lo v_mid v_lo {128*rscale}
rforce_bottom v_lo force_foot {653*rscale}
Nforce_foot force_foot cal vss vss nmos_slvt l=20n nfin=256 delvtrand={mismatch*agauss(0,sigvt,1)}

* amplifier bias currents
Nampbias ampbias ampbias vdd vdd pmos_lvt l=40n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
rampbias ampbias ampfoot {50k*rscale}
Nnbias_source nbias ampbias vdd vdd pmos_lvt l=40n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nnbias nbias nbias ampfoot vss nmos_lvt l=40n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nampfoot ampfoot en vss vss nmos_slvt l=20n nfin=48 delvtrand={mismatch*agauss(0,sigvt,1)}

* Each side of an input pair, each mirror load and each second stage is a stack of rows of single-fin
* units, and every row is one group under the multiplier rule. The rows lengthen the devices, so a few
* hundred units a side run at a higher current density than they would in one row.

* vbp loop, 0.20 vdd across rsense_low
Nlow_tail low_tail ampbias vdd vdd pmos_lvt l=40n nfin={low_tail_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(low_tail_units)}

* input pair
Nlow_ref_1 low_ref_1 vref_low low_tail vdd pmos_rvt l=40n nfin={low_ref_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(low_ref_units)}
Nlow_ref_2 low_ref_2 vref_low low_ref_1 vdd pmos_rvt l=40n nfin={low_ref_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(low_ref_units)}
Nlow_ref_3 low_stage1 vref_low low_ref_2 vdd pmos_rvt l=40n nfin={low_ref_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(low_ref_units)}
Nlow_sense_1 low_sense_1 sense_low low_tail vdd pmos_rvt l=40n nfin={low_sense_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(low_sense_units)}
Nlow_sense_2 low_sense_2 sense_low low_sense_1 vdd pmos_rvt l=40n nfin={low_sense_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(low_sense_units)}
Nlow_sense_3 low_mirror sense_low low_sense_2 vdd pmos_rvt l=40n nfin={low_sense_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(low_sense_units)}

* mirror loads
Nlow_diode_1 low_diode_1 low_mirror low_diode_source vss nmos_slvt l=40n nfin={low_diode_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(low_diode_units)}
Nlow_diode_2 low_mirror low_mirror low_diode_1 vss nmos_slvt l=40n nfin={low_diode_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(low_diode_units)}
Nlow_load_1 low_load_1 low_mirror low_load_source vss nmos_slvt l=40n nfin={low_load_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(low_load_units)}
Nlow_load_2 low_stage1 low_mirror low_load_1 vss nmos_slvt l=40n nfin={low_load_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(low_load_units)}
rlow_diode low_diode_source ampfoot {2k*rscale}
rlow_load low_load_source ampfoot {2k*rscale}

* second stage
* The output device copies the load stack at the load's current, so that both outputs of the first
* stage sit at the same voltage when the loop is balanced. The resistor in series with the compensation
* capacitor is needed because the pair's transconductance now exceeds the second stage's, and without
* it every loop oscillated through the capacitor's feedthrough.
Nlow_out_1 low_out_1 low_stage1 low_out_source vss nmos_slvt l=40n nfin={low_out_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(low_out_units)}
Nlow_out_2 low_gate low_stage1 low_out_1 vss nmos_slvt l=40n nfin={low_out_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(low_out_units)}
rlow_out low_out_source ampfoot {2k*rscale}
Nlow_source low_gate ampbias vdd vdd pmos_lvt l=40n nfin={low_source_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(low_source_units)}
clow_compensate low_gate low_zero {200f*cscale}
rlow_zero low_zero low_stage1 {8k*rscale}

* force device
Nlow_gate_off low_gate en_bar vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nlow_force pdiode low_gate sense_low vss nmos_lvt l=20n nfin=256 delvtrand={mismatch*agauss(0,sigvt,1)}
rsense_low sense_low vss {637*rscale}

* vbp diode, at the current density of the rings' pull-up main parts
Npdiode pdiode pdiode vdd vdd pmos_lvt l=40n nfin={pdiode_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(pdiode_units)}

* vbn loop, 0.25 vdd across rsense_high
Nhigh_tail high_tail nbias ampfoot vss nmos_lvt l=40n nfin={high_tail_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(high_tail_units)}

* input pair
Nhigh_ref_1 high_ref_1 vref_high high_tail vss nmos_lvt l=40n nfin={high_ref_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(high_ref_units)}
Nhigh_ref_2 high_ref_2 vref_high high_ref_1 vss nmos_lvt l=40n nfin={high_ref_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(high_ref_units)}
Nhigh_ref_3 high_stage1 vref_high high_ref_2 vss nmos_lvt l=40n nfin={high_ref_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(high_ref_units)}
Nhigh_sense_1 high_sense_1 sense_high high_tail vss nmos_lvt l=40n nfin={high_sense_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(high_sense_units)}
Nhigh_sense_2 high_sense_2 sense_high high_sense_1 vss nmos_lvt l=40n nfin={high_sense_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(high_sense_units)}
Nhigh_sense_3 high_mirror sense_high high_sense_2 vss nmos_lvt l=40n nfin={high_sense_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(high_sense_units)}

* mirror loads
Nhigh_diode_1 high_diode_1 high_mirror high_diode_source vdd pmos_slvt l=40n nfin={high_diode_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(high_diode_units)}
Nhigh_diode_2 high_mirror high_mirror high_diode_1 vdd pmos_slvt l=40n nfin={high_diode_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(high_diode_units)}
Nhigh_load_1 high_load_1 high_mirror high_load_source vdd pmos_slvt l=40n nfin={high_load_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(high_load_units)}
Nhigh_load_2 high_stage1 high_mirror high_load_1 vdd pmos_slvt l=40n nfin={high_load_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(high_load_units)}
rhigh_diode vdd high_diode_source {4k*rscale}
rhigh_load vdd high_load_source {4k*rscale}

* second stage
Nhigh_out_1 high_out_1 high_stage1 high_out_source vdd pmos_slvt l=40n nfin={high_out_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(high_out_units)}
Nhigh_out_2 high_gate high_stage1 high_out_1 vdd pmos_slvt l=40n nfin={high_out_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(high_out_units)}
rhigh_out vdd high_out_source {4k*rscale}
Nhigh_source high_gate nbias ampfoot vss nmos_lvt l=40n nfin={high_source_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(high_source_units)}
chigh_compensate high_gate high_zero {200f*cscale}
rhigh_zero high_zero high_stage1 {8k*rscale}

* force device
* The drop across rsense_high, the vbn diode and this device share the supply, so the drop is 0.25 vdd
* and the device is wide enough to keep the loop's gain with under 40 mV across it at ss with low
* resistors. It is lvt so that its gate sits near the second stage's balanced level at 110 C.
Nhigh_gate_off high_gate en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nhigh_force ndiode high_gate sense_high vdd pmos_lvt l=20n nfin=512 delvtrand={mismatch*agauss(0,sigvt,1)}
rsense_high vdd sense_high {658.3*rscale}

* vbn diode, at the current density of the rings' pull-down main parts
Nndiode ndiode ndiode vss vss nmos_lvt l=40n nfin={ndiode_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(ndiode_units)}

* pump reference loop, 0.35 vdd across rsense_pump
Npump_tail pump_tail ampbias vdd vdd pmos_lvt l=40n nfin={pump_tail_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(pump_tail_units)}

* input pair
Npump_ref_1 pump_ref_1 vref_pump pump_tail vdd pmos_lvt l=40n nfin={pump_ref_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(pump_ref_units)}
Npump_ref_2 pump_ref_2 vref_pump pump_ref_1 vdd pmos_lvt l=40n nfin={pump_ref_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(pump_ref_units)}
Npump_ref_3 pump_stage1 vref_pump pump_ref_2 vdd pmos_lvt l=40n nfin={pump_ref_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(pump_ref_units)}
Npump_sense_1 pump_sense_1 sense_pump pump_tail vdd pmos_lvt l=40n nfin={pump_sense_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(pump_sense_units)}
Npump_sense_2 pump_sense_2 sense_pump pump_sense_1 vdd pmos_lvt l=40n nfin={pump_sense_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(pump_sense_units)}
Npump_sense_3 pump_mirror sense_pump pump_sense_2 vdd pmos_lvt l=40n nfin={pump_sense_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(pump_sense_units)}

* mirror loads
Npump_diode_1 pump_diode_1 pump_mirror pump_diode_source vss nmos_slvt l=40n nfin={pump_diode_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(pump_diode_units)}
Npump_diode_2 pump_mirror pump_mirror pump_diode_1 vss nmos_slvt l=40n nfin={pump_diode_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(pump_diode_units)}
Npump_load_1 pump_load_1 pump_mirror pump_load_source vss nmos_slvt l=40n nfin={pump_load_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(pump_load_units)}
Npump_load_2 pump_stage1 pump_mirror pump_load_1 vss nmos_slvt l=40n nfin={pump_load_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(pump_load_units)}
rpump_diode pump_diode_source ampfoot {4k*rscale}
rpump_load pump_load_source ampfoot {4k*rscale}

* second stage
Npump_out_1 pump_out_1 pump_stage1 pump_out_source vss nmos_slvt l=40n nfin={pump_out_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(pump_out_units)}
Npump_out_2 pump_gate pump_stage1 pump_out_1 vss nmos_slvt l=40n nfin={pump_out_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(pump_out_units)}
rpump_out pump_out_source ampfoot {4k*rscale}
Npump_source pump_gate ampbias vdd vdd pmos_lvt l=40n nfin={pump_source_units} delvtrand={mismatch*agauss(0,sigvt,1)/sqrt(pump_source_units)}
cpump_compensate pump_gate pump_zero {200f*cscale}
rpump_zero pump_zero pump_stage1 {8k*rscale}

* force device
Npump_gate_off pump_gate en_bar vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Npump_force ibias pump_gate sense_pump vss nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigvt,1)}
rsense_pump sense_pump vss {24.5k*rscale}

* noise filters
* The resistors stay at 100 kOhm because the rings' gate leakage flows through them, and a larger value
* would let the lines drift for microseconds after the fast start.
rfilter_n ndiode vbn {100k*rscale}
cfilter_n vbn vss {10p*cscale}
rfilter_p pdiode vbp {100k*rscale}
cfilter_p vbp vdd {10p*cscale}

* fast start delay
* The delay capacitor is emptied by en_bar, so that a short drop of en restarts the whole fast start.
rstart_delay en start_delay {200k*rscale}
cstart_delay start_delay vss {1p*cscale}
Nstart_reset start_delay en_bar vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nstart_bar_p start_bar start_delay vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nstart_bar_n start_bar start_delay vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nstart_done_p start_done start_bar vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nstart_done_n start_done start_bar vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}

* filter bypass, closed while en is low and through the fast start
* Each bypass is a transmission gate, because a line sits near the middle of the supply, where
* either device alone is close to its threshold.
Nbypass_vbn_n ndiode start_bar vbn vss nmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigvt,1)}
Nbypass_vbn_p ndiode start_done vbn vdd pmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigvt,1)}
Nbypass_vbp_n pdiode start_bar vbp vss nmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigvt,1)}
Nbypass_vbp_p pdiode start_done vbp vdd pmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigvt,1)}

* off state
* The pulls sit on the diodes and reach the lines through the bypass, so that their leakage never
* flows through the filter resistors.
Nvbn_off ndiode en_bar vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nvbp_off pdiode en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}

cw_en_bar en_bar vss {cwire}
cw_vref_high vref_high vss {cwire}
cw_vref_pump vref_pump vss {cwire}
cw_vref_low vref_low vss {cwire}
cw_ladder_foot ladder_foot vss {cwire}
cw_force_foot force_foot vss {cwire}
cw_ampbias ampbias vss {cwire}
cw_nbias nbias vss {cwire}
cw_ampfoot ampfoot vss {cwire}
cw_low_tail low_tail vss {cwire}
cw_low_zero low_zero vss {cwire}
cw_low_ref_1 low_ref_1 vss {cwire}
cw_low_ref_2 low_ref_2 vss {cwire}
cw_low_sense_1 low_sense_1 vss {cwire}
cw_low_sense_2 low_sense_2 vss {cwire}
cw_low_diode_1 low_diode_1 vss {cwire}
cw_low_load_1 low_load_1 vss {cwire}
cw_low_out_1 low_out_1 vss {cwire}
cw_low_stage1 low_stage1 vss {cwire}
cw_low_mirror low_mirror vss {cwire}
cw_low_diode_source low_diode_source vss {cwire}
cw_low_load_source low_load_source vss {cwire}
cw_low_out_source low_out_source vss {cwire}
cw_low_gate low_gate vss {cwire}
cw_sense_low sense_low vss {cwire}
cw_pdiode pdiode vss {cwire}
cw_pump_tail pump_tail vss {cwire}
cw_pump_zero pump_zero vss {cwire}
cw_pump_ref_1 pump_ref_1 vss {cwire}
cw_pump_ref_2 pump_ref_2 vss {cwire}
cw_pump_sense_1 pump_sense_1 vss {cwire}
cw_pump_sense_2 pump_sense_2 vss {cwire}
cw_pump_diode_1 pump_diode_1 vss {cwire}
cw_pump_load_1 pump_load_1 vss {cwire}
cw_pump_out_1 pump_out_1 vss {cwire}
cw_pump_stage1 pump_stage1 vss {cwire}
cw_pump_mirror pump_mirror vss {cwire}
cw_pump_diode_source pump_diode_source vss {cwire}
cw_pump_load_source pump_load_source vss {cwire}
cw_pump_out_source pump_out_source vss {cwire}
cw_pump_gate pump_gate vss {cwire}
cw_sense_pump sense_pump vss {cwire}
cw_high_tail high_tail vss {cwire}
cw_high_zero high_zero vss {cwire}
cw_high_ref_1 high_ref_1 vss {cwire}
cw_high_ref_2 high_ref_2 vss {cwire}
cw_high_sense_1 high_sense_1 vss {cwire}
cw_high_sense_2 high_sense_2 vss {cwire}
cw_high_diode_1 high_diode_1 vss {cwire}
cw_high_load_1 high_load_1 vss {cwire}
cw_high_out_1 high_out_1 vss {cwire}
cw_high_stage1 high_stage1 vss {cwire}
cw_high_mirror high_mirror vss {cwire}
cw_high_diode_source high_diode_source vss {cwire}
cw_high_load_source high_load_source vss {cwire}
cw_high_out_source high_out_source vss {cwire}
cw_high_gate high_gate vss {cwire}
cw_sense_high sense_high vss {cwire}
cw_ndiode ndiode vss {cwire}
cw_start_delay start_delay vss {cwire}
cw_start_bar start_bar vss {cwire}
cw_start_done start_done vss {cwire}
.ends
