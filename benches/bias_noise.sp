noise of the bias lines vbn and vbp with the rings' gates as their load
.include corner.spice
.include leaves.spice
.include circuits/vco.sp
.include circuits/ilfd.sp
.param mismatch=0
.param band=4
.param vctrl_v=0.21
.param tap0_v=0
.param tap1_v=0.7
.param tap2_v=0.35
.param gain_vbn=1
.param gain_vbp=1

* band code bits
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
.param bit4={floor(band/16)}

vsupply vdd 0 {vdd}
vvco vddvco 0 {vdd}
vilfd vddilfd 0 {vdd}
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}
vb3 b3 0 {bit3*vdd}
vb4 b4 0 {bit4*vdd}

vhold_vctrl vctrl 0 {vctrl_v} ac 1

* bias, with the pump input diode as the ibias load
ven en 0 {vdd}
vcal cal 0 0
xbias en cal ibias vbn vbp v_lo v_mid v_hi vdd 0 bias
Npumpdiode ibias ibias vdd vdd pmos_lvt l=40n nfin=11 delvtrand={mismatch*agauss(0,sigvt,1)}

* both rings on the lines, the divider injected from the held taps
xvco vctrl vbn vbp b0 b1 b2 b3 b4 tap0 tap1 tap2 vddvco 0 vco
xilfd vctrl vbn vbp b0 b1 b2 b3 b4 tap0 tap2 tap1 half vddilfd 0 ilfd

* The oscillator's frequency deviation in GHz, from the two lines through its gains to them in GHz/V,
* so that the noise of the pair keeps their correlation.
efrequency_vbn frequency frequency_vbp vbn 0 {gain_vbn}
efrequency_vbp frequency_vbp 0 vbp 0 {gain_vbp}

* taps held at one frozen point of the cycle
vhold0 tap0 0 {tap0_v}
vhold1 tap1 0 {tap1_v}
vhold2 tap2 0 {tap2_v}

.options rshunt=1e10 noopiter
.control
noise v(vbn) vhold_vctrl dec 4 1e4 1e9
setplot previous
wrdata bias_vbn_noise.txt onoise_spectrum
destroy all
noise v(vbp) vhold_vctrl dec 4 1e4 1e9
setplot previous
wrdata bias_vbp_noise.txt onoise_spectrum
destroy all
noise v(frequency) vhold_vctrl dec 4 1e4 1e9
setplot previous
wrdata bias_frequency_noise.txt onoise_spectrum
quit
.endc
.end
