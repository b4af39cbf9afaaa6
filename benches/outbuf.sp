outbuf bench: edges and power into 20 fF
.include corner.spice
.include leaves.spice
.param mismatch=0
.param fin=6e9
.param edge=30p
.param cload=20f
.csparam vdd={vdd}
.csparam fin={fin}
.options method=trap rshunt=1e10

* supplies
Vdut vdd_dut 0 {vdd}

* ring-like drive behind 1 kOhm
Vsource source 0 PULSE(0 {vdd} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
Rsource source in 1k
Xdut in out vdd_dut 0 outbuf
Cload out 0 {cload}

.tran 0.5p 3n 0 1p

.control
run
let low_level = 0.1 * vdd
let mid_level = 0.5 * vdd
let high_level = 0.9 * vdd
let window_start = 10 / fin
let window_stop = 16 / fin
meas tran rise_time trig v(out) val=$&low_level rise=10 targ v(out) val=$&high_level rise=10
meas tran fall_time trig v(out) val=$&high_level fall=10 targ v(out) val=$&low_level fall=10
meas tran delay_rise trig v(in) val=$&mid_level fall=10 targ v(out) val=$&mid_level rise=10
meas tran supply_current avg i(vdut) from=$&window_start to=$&window_stop
let power = -supply_current * vdd
echo
print rise_time
print fall_time
print delay_rise
print power
.endc
.end
