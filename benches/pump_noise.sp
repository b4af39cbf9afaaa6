pump output noise current with up and down both on, as in the detector's reset pulse
.include corner.spice
.include leaves.spice

.param mismatch=0
.param icp=0
.param vout=0.35

vsupply vdd 0 {vdd} ac 1

* reference current from the bias block
vbias_en bias_en 0 {vdd}
vbias_cal cal 0 0
xbias bias_en cal ibias vbn vbp v_lo v_mid v_hi vdd 0 bias

* trim code and switch drives, each behind the output resistance of a logic driver
vsource_icp0 source_icp0 0 {vdd*(floor(icp/1)-2*floor(icp/2))}
vsource_icp1 source_icp1 0 {vdd*(floor(icp/2)-2*floor(icp/4))}
vsource_icp2 source_icp2 0 {vdd*(floor(icp/4)-2*floor(icp/8))}
vsource_icp3 source_icp3 0 {vdd*(floor(icp/8)-2*floor(icp/16))}
rdriver_icp0 source_icp0 icp0 1k
rdriver_icp1 source_icp1 icp1 1k
rdriver_icp2 source_icp2 icp2 1k
rdriver_icp3 source_icp3 icp3 1k
vsource_up source_up 0 {vdd}
vsource_upb source_upb 0 0
vsource_dn source_dn 0 {vdd}
vsource_dnb source_dnb 0 0
rdriver_up source_up up 1k
rdriver_upb source_upb upb 1k
rdriver_dn source_dn dn 1k
rdriver_dnb source_dnb dnb 1k

* one pump, its output held at the lock point's control voltage, the current through the hold read as
* a voltage by a noiseless transresistance of 1 ohm
xpump up upb dn dnb icp0 icp1 icp2 icp3 ibias out vdd 0 pump
vout out 0 {vout}
hsense sense 0 vout 1

* noopiter starts each operating point in gmin stepping, as the pump_codes deck does
.options rshunt=1e10 noopiter
.control
noise v(sense) vsupply dec 4 1e4 1e9
setplot previous
wrdata pump_noise.txt onoise_spectrum
quit
.endc
.end
