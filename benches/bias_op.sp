bias operating point: gm/Id of every group of the bias block
.include corner.spice
.include leaves.spice

.param mismatch=0

* the bias block alone on vdd_bias, so that its current is read apart
vsupply vdd 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0
xbias en cal ibias vbn vbp v_lo v_mid v_hi vdd_bias 0 bias

* the idle pump at code 7 sinks nothing and takes the reference at its own diode
vsense_ibias ibias pump_ibias 0
vout out 0 {0.5*vdd}
xpump 0 vdd 0 vdd vdd vdd vdd 0 pump_ibias out vdd 0 pump

* one stage's main parts as the rings' load on vbn and vbp
vring_n ring_n 0 {0.5*vdd}
vring_p ring_p 0 {0.5*vdd}
Nring_nmos ring_n vbn 0 0 nmos_lvt l=40n nfin=144
Nring_pmos ring_p vbp vdd vdd pmos_lvt l=40n nfin=192

.options rshunt=1e10
.control
op
let gm_over_id = @n.xbias.nlow_tail[gm]/abs(@n.xbias.nlow_tail[ids])
echo gm_over_id Nlow_tail $&gm_over_id
let gm_over_id = @n.xbias.nlow_ref_1[gm]/abs(@n.xbias.nlow_ref_1[ids])
echo gm_over_id Nlow_ref_1 $&gm_over_id
let gm_over_id = @n.xbias.nlow_ref_2[gm]/abs(@n.xbias.nlow_ref_2[ids])
echo gm_over_id Nlow_ref_2 $&gm_over_id
let gm_over_id = @n.xbias.nlow_ref_3[gm]/abs(@n.xbias.nlow_ref_3[ids])
echo gm_over_id Nlow_ref_3 $&gm_over_id
let gm_over_id = @n.xbias.nlow_sense_1[gm]/abs(@n.xbias.nlow_sense_1[ids])
echo gm_over_id Nlow_sense_1 $&gm_over_id
let gm_over_id = @n.xbias.nlow_sense_2[gm]/abs(@n.xbias.nlow_sense_2[ids])
echo gm_over_id Nlow_sense_2 $&gm_over_id
let gm_over_id = @n.xbias.nlow_sense_3[gm]/abs(@n.xbias.nlow_sense_3[ids])
echo gm_over_id Nlow_sense_3 $&gm_over_id
let gm_over_id = @n.xbias.nlow_diode_1[gm]/abs(@n.xbias.nlow_diode_1[ids])
echo gm_over_id Nlow_diode_1 $&gm_over_id
let gm_over_id = @n.xbias.nlow_diode_2[gm]/abs(@n.xbias.nlow_diode_2[ids])
echo gm_over_id Nlow_diode_2 $&gm_over_id
let gm_over_id = @n.xbias.nlow_load_1[gm]/abs(@n.xbias.nlow_load_1[ids])
echo gm_over_id Nlow_load_1 $&gm_over_id
let gm_over_id = @n.xbias.nlow_load_2[gm]/abs(@n.xbias.nlow_load_2[ids])
echo gm_over_id Nlow_load_2 $&gm_over_id
let gm_over_id = @n.xbias.nlow_out_1[gm]/abs(@n.xbias.nlow_out_1[ids])
echo gm_over_id Nlow_out_1 $&gm_over_id
let gm_over_id = @n.xbias.nlow_out_2[gm]/abs(@n.xbias.nlow_out_2[ids])
echo gm_over_id Nlow_out_2 $&gm_over_id
let gm_over_id = @n.xbias.nlow_source[gm]/abs(@n.xbias.nlow_source[ids])
echo gm_over_id Nlow_source $&gm_over_id
let gm_over_id = @n.xbias.npdiode[gm]/abs(@n.xbias.npdiode[ids])
echo gm_over_id Npdiode $&gm_over_id
let gm_over_id = @n.xbias.nhigh_tail[gm]/abs(@n.xbias.nhigh_tail[ids])
echo gm_over_id Nhigh_tail $&gm_over_id
let gm_over_id = @n.xbias.nhigh_ref_1[gm]/abs(@n.xbias.nhigh_ref_1[ids])
echo gm_over_id Nhigh_ref_1 $&gm_over_id
let gm_over_id = @n.xbias.nhigh_ref_2[gm]/abs(@n.xbias.nhigh_ref_2[ids])
echo gm_over_id Nhigh_ref_2 $&gm_over_id
let gm_over_id = @n.xbias.nhigh_ref_3[gm]/abs(@n.xbias.nhigh_ref_3[ids])
echo gm_over_id Nhigh_ref_3 $&gm_over_id
let gm_over_id = @n.xbias.nhigh_sense_1[gm]/abs(@n.xbias.nhigh_sense_1[ids])
echo gm_over_id Nhigh_sense_1 $&gm_over_id
let gm_over_id = @n.xbias.nhigh_sense_2[gm]/abs(@n.xbias.nhigh_sense_2[ids])
echo gm_over_id Nhigh_sense_2 $&gm_over_id
let gm_over_id = @n.xbias.nhigh_sense_3[gm]/abs(@n.xbias.nhigh_sense_3[ids])
echo gm_over_id Nhigh_sense_3 $&gm_over_id
let gm_over_id = @n.xbias.nhigh_diode_1[gm]/abs(@n.xbias.nhigh_diode_1[ids])
echo gm_over_id Nhigh_diode_1 $&gm_over_id
let gm_over_id = @n.xbias.nhigh_diode_2[gm]/abs(@n.xbias.nhigh_diode_2[ids])
echo gm_over_id Nhigh_diode_2 $&gm_over_id
let gm_over_id = @n.xbias.nhigh_load_1[gm]/abs(@n.xbias.nhigh_load_1[ids])
echo gm_over_id Nhigh_load_1 $&gm_over_id
let gm_over_id = @n.xbias.nhigh_load_2[gm]/abs(@n.xbias.nhigh_load_2[ids])
echo gm_over_id Nhigh_load_2 $&gm_over_id
let gm_over_id = @n.xbias.nhigh_out_1[gm]/abs(@n.xbias.nhigh_out_1[ids])
echo gm_over_id Nhigh_out_1 $&gm_over_id
let gm_over_id = @n.xbias.nhigh_out_2[gm]/abs(@n.xbias.nhigh_out_2[ids])
echo gm_over_id Nhigh_out_2 $&gm_over_id
let gm_over_id = @n.xbias.nhigh_source[gm]/abs(@n.xbias.nhigh_source[ids])
echo gm_over_id Nhigh_source $&gm_over_id
let gm_over_id = @n.xbias.nndiode[gm]/abs(@n.xbias.nndiode[ids])
echo gm_over_id Nndiode $&gm_over_id
let gm_over_id = @n.xbias.npump_tail[gm]/abs(@n.xbias.npump_tail[ids])
echo gm_over_id Npump_tail $&gm_over_id
let gm_over_id = @n.xbias.npump_ref_1[gm]/abs(@n.xbias.npump_ref_1[ids])
echo gm_over_id Npump_ref_1 $&gm_over_id
let gm_over_id = @n.xbias.npump_ref_2[gm]/abs(@n.xbias.npump_ref_2[ids])
echo gm_over_id Npump_ref_2 $&gm_over_id
let gm_over_id = @n.xbias.npump_ref_3[gm]/abs(@n.xbias.npump_ref_3[ids])
echo gm_over_id Npump_ref_3 $&gm_over_id
let gm_over_id = @n.xbias.npump_sense_1[gm]/abs(@n.xbias.npump_sense_1[ids])
echo gm_over_id Npump_sense_1 $&gm_over_id
let gm_over_id = @n.xbias.npump_sense_2[gm]/abs(@n.xbias.npump_sense_2[ids])
echo gm_over_id Npump_sense_2 $&gm_over_id
let gm_over_id = @n.xbias.npump_sense_3[gm]/abs(@n.xbias.npump_sense_3[ids])
echo gm_over_id Npump_sense_3 $&gm_over_id
let gm_over_id = @n.xbias.npump_diode_1[gm]/abs(@n.xbias.npump_diode_1[ids])
echo gm_over_id Npump_diode_1 $&gm_over_id
let gm_over_id = @n.xbias.npump_diode_2[gm]/abs(@n.xbias.npump_diode_2[ids])
echo gm_over_id Npump_diode_2 $&gm_over_id
let gm_over_id = @n.xbias.npump_load_1[gm]/abs(@n.xbias.npump_load_1[ids])
echo gm_over_id Npump_load_1 $&gm_over_id
let gm_over_id = @n.xbias.npump_load_2[gm]/abs(@n.xbias.npump_load_2[ids])
echo gm_over_id Npump_load_2 $&gm_over_id
let gm_over_id = @n.xbias.npump_out_1[gm]/abs(@n.xbias.npump_out_1[ids])
echo gm_over_id Npump_out_1 $&gm_over_id
let gm_over_id = @n.xbias.npump_out_2[gm]/abs(@n.xbias.npump_out_2[ids])
echo gm_over_id Npump_out_2 $&gm_over_id
let gm_over_id = @n.xbias.npump_source[gm]/abs(@n.xbias.npump_source[ids])
echo gm_over_id Npump_source $&gm_over_id
let ring_n_current = -1e6*@vring_n[i]
echo ring_n_ua $&ring_n_current
let ring_p_current = 1e6*@vring_p[i]
echo ring_p_ua $&ring_p_current
let reference_current = -1e6*@vsense_ibias[i]
echo pump_reference_ua $&reference_current
let supply_current = -1e6*@vsupply_bias[i]
echo bias_supply_ua $&supply_current
.endc
.end
