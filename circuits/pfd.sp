.subckt pfd ref fb en up upb dn dnb vdd vss

* reference side, dynamic edge latch
Nref_arm_pull ref_arm ref vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nref_arm_reset ref_arm reset vss vss nmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,sigvt,1)}
Nref_latch_pull ref_latch ref_arm vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
Nref_latch_clock ref_latch ref ref_stack vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nref_latch_arm ref_stack ref_arm vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
cw_ref_arm ref_arm vss {cwire}
cw_ref_latch ref_latch vss {cwire}
cw_ref_stack ref_stack vss {cwire}

* feedback side, the same latch
Nfb_arm_pull fb_arm fb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigvt,1)}
Nfb_arm_reset fb_arm reset vss vss nmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,sigvt,1)}
Nfb_latch_pull fb_latch fb_arm vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
Nfb_latch_clock fb_latch fb fb_stack vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Nfb_latch_arm fb_stack fb_arm vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
cw_fb_arm fb_arm vss {cwire}
cw_fb_latch fb_latch vss {cwire}
cw_fb_stack fb_stack vss {cwire}

* reset when both latches fired or en is low
Nreset_pull_en reset_early en vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreset_pull_ref reset_early ref_latch reset_series vdd pmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreset_pull_fb reset_series fb_latch vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreset_drop_en reset_early en reset_foot vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreset_drop_ref reset_foot ref_latch vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreset_drop_fb reset_foot fb_latch vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
cw_reset_early reset_early vss {cwire}
cw_reset_series reset_series vss {cwire}
cw_reset_foot reset_foot vss {cwire}

* reset delay, sets the overlap of up and dn
Nreset_delay_p reset_delay_b reset_early vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreset_delay_n reset_delay_b reset_early vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreset_drive_p reset reset_delay_b vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,sigvt,1)}
Nreset_drive_n reset reset_delay_b vss vss nmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,sigvt,1)}
cdelay reset_delay_b vss {11e-15*cscale}
cw_reset_delay_b reset_delay_b vss {cwire}
cw_reset reset vss {cwire}

* output drivers for the pump switches
* Each side drives its on switch one stage before its dump switch, so that the on switch closes
* before the dump switch opens and opens before it closes. The up side's dump switch used to open
* first, and the source current stored on its drain then reached the output as extra up charge.
Nup_pre_p up_pre ref_latch vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigvt,1)}
Nup_pre_n up_pre ref_latch vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
Nupb_p upb up_pre vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigvt,1)}
Nupb_n upb up_pre vss vss nmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,sigvt,1)}
Nup_p up upb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigvt,1)}
Nup_n up upb vss vss nmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,sigvt,1)}
Ndn_first_p dn_first fb_latch vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigvt,1)}
Ndn_first_n dn_first fb_latch vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
Ndn_second_p dn_second dn_first vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigvt,1)}
Ndn_second_n dn_second dn_first vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
Ndn_p dn dn_second vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigvt,1)}
Ndn_n dn dn_second vss vss nmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,sigvt,1)}
Ndnb_p dnb dn vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigvt,1)}
Ndnb_n dnb dn vss vss nmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,sigvt,1)}
cw_up_pre up_pre vss {cwire}
cw_dn_first dn_first vss {cwire}
cw_dn_second dn_second vss {cwire}

.ends
