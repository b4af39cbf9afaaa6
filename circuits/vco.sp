.subckt vco vctrl vbn vbp b0 b1 b2 b3 b4 tap0 tap1 tap2 vdd vss

* ring
xstage0 tap0 tap1 vctrl vbn vbp vdd vss mean ring_stage
xstage1 tap1 tap2 vctrl vbn vbp vdd vss mean ring_stage
xstage2 tap2 tap0 vctrl vbn vbp vdd vss mean ring_stage
xbank0 tap0 b0 b1 b2 b3 b4 vdd vss band_bank
xbank1 tap1 b0 b1 b2 b3 b4 vdd vss band_bank
xbank2 tap2 b0 b1 b2 b3 b4 vdd vss band_bank

* series tails at the injection mean level, as in the divider
rmeanup vdd mean {20k*rscale}
rmeandown mean vss {20k*rscale}
cmean mean vss {100f*cscale}
cw_mean mean vss {cwire}

* tap load dummy: every tap drives one divider tail, tap1 the count_div2 input and tap2 the outbuf input
Ndummy_p vdd tap0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
Ndummy_n vss tap0 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}
.ends
