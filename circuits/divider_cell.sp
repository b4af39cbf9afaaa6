.subckt divider_cell clk modin p prescaled modulus vdd vss

* prescaler flop, prescaled = not (prescaled or modulus and p)
Nswallow_p swallow_top modulus vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nprogram_p swallow_top p vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nprescaled_data_p prescaled_top prescaled swallow_top vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nprescaled_clock_p prescaled_sample clk prescaled_top vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nprescaled_data_n prescaled_sample prescaled vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nprogram_n prescaled_sample p swallow_mid vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nswallow_n swallow_mid modulus vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}

Nprescaled_precharge_p prescaled_precharge clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nprescaled_evaluate_n prescaled_precharge prescaled_sample prescaled_evaluate_mid vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nprescaled_evaluate_clock_n prescaled_evaluate_mid clk vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}

Nprescaled_p prescaled prescaled_precharge vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nprescaled_clock_n prescaled clk prescaled_mid vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nprescaled_n prescaled_mid prescaled_precharge vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}

* modulus flop, modulus_bar = not (prescaled and modin)
* The slow inputs p and modin sit next to the sample nodes, so a switching gate below them cannot share charge onto a held node.
Nmodulus_data_p modulus_top prescaled vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nmodulus_in_p modulus_top modin vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nmodulus_clock_p modulus_sample clk modulus_top vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nmodulus_in_n modulus_sample modin modulus_stack vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nmodulus_data_n modulus_stack prescaled vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}

Nmodulus_precharge_p modulus_precharge clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nmodulus_evaluate_n modulus_precharge modulus_sample modulus_evaluate_mid vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
Nmodulus_evaluate_clock_n modulus_evaluate_mid clk vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}

Nmodulus_bar_p modulus_bar modulus_precharge vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nmodulus_bar_n modulus_bar modulus_precharge modulus_bar_mid vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nmodulus_bar_clock_n modulus_bar_mid clk vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}

* modulus output, also the divider output in the first cell
Nmodulus_p modulus modulus_bar vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
Nmodulus_n modulus modulus_bar vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}

cw_swallow_top swallow_top vss {cwire}
cw_prescaled_top prescaled_top vss {cwire}
cw_prescaled_sample prescaled_sample vss {cwire}
cw_swallow_mid swallow_mid vss {cwire}
cw_prescaled_precharge prescaled_precharge vss {cwire}
cw_prescaled_evaluate_mid prescaled_evaluate_mid vss {cwire}
cw_prescaled_mid prescaled_mid vss {cwire}
cw_modulus_top modulus_top vss {cwire}
cw_modulus_sample modulus_sample vss {cwire}
cw_modulus_stack modulus_stack vss {cwire}
cw_modulus_precharge modulus_precharge vss {cwire}
cw_modulus_evaluate_mid modulus_evaluate_mid vss {cwire}
cw_modulus_bar modulus_bar vss {cwire}
cw_modulus_bar_mid modulus_bar_mid vss {cwire}
.ends divider_cell
