bias compliance: pump reference current against the voltage of ibias
.include corner.spice
.include leaves.spice

.param mismatch=0
.param r_source=1k

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0
xbias en cal ibias vbn vbp v_lo v_mid v_hi vdd 0 bias

* ibias is driven through a source resistance, the current read at the source
vdrive drive 0 {0.5*vdd}
rsource drive ibias_source {r_source}
vsense_ibias ibias_source ibias 0

* rings' gate loads
Nring_pmos vdd vbp vdd vdd pmos_lvt l=40n nfin=864
Nring_nmos 0 vbn 0 0 nmos_lvt l=40n nfin=648

.options rshunt=1e10
.dc vdrive 0.25 0.7 0.001

* ends of the window at the ibias pin
.meas dc i_low find par('1e6*i(vsense_ibias)') when v(ibias)={0.42*vdd}
.meas dc i_high find par('1e6*i(vsense_ibias)') when v(ibias)={vdd-0.1}
.meas dc i_ideal param='1e6*0.35*vdd/(24.5k*rscale)'

* The spread is taken over drive voltages that reach a little beyond the window at both ends,
* because the drop across the source resistance moves with the corner's current (8 to 15 uA).
.meas dc i_max max par('1e6*i(vsense_ibias)') from={0.42*vdd+r_source*8u} to={vdd-0.1+r_source*15u}
.meas dc i_min min par('1e6*i(vsense_ibias)') from={0.42*vdd+r_source*8u} to={vdd-0.1+r_source*15u}
.meas dc hold_pct param='100*(i_max-i_min)/i_high'
.end
