count_div2 bench: highest dividing input frequency, pause recovery and power
.include corner.spice
.include leaves.spice
.param mismatch=0
.param fin=6e9
.param edge=30p
.param pause=0
.csparam vdd={vdd}
.options method=trap rshunt=1e10

* supplies
Vdut vdd_dut 0 {vdd}
Vdd vdd 0 {vdd}

* frequency trials
Vsource source 0 PULSE(0 {vdd*(1-pause)} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
Rsource source in 1k
Xdut in out vdd_dut 0 count_div2
Nload_p load out vdd vdd pmos_lvt l=20n nfin=1
Nload_n load out 0 0 nmos_lvt l=20n nfin=1
Cload out 0 0.3f

* pause recovery at 2 GHz: eight cycles, held high 50 ns, eight cycles, held low 50 ns, eight cycles
Vburst_first burst_a 0 PULSE(0 {vdd*pause} 0 {edge} {edge} {250p-edge} 500p 8)
Vhold_high burst_b burst_a PULSE(0 {vdd*pause} 4n {edge} {edge} {50n-edge} 1 1)
Vburst_second burst_c burst_b PULSE(0 {vdd*pause} 54.5n {edge} {edge} {250p-edge} 500p 8)
Vburst_third burst_d burst_c PULSE(0 {vdd*pause} 108.5n {edge} {edge} {250p-edge} 500p 8)
Rburst burst_d pause_in 1k
Xpause pause_in pause_out vdd 0 count_div2
Npause_load_p pause_load pause_out vdd vdd pmos_lvt l=20n nfin=1
Npause_load_n pause_load pause_out 0 0 nmos_lvt l=20n nfin=1
Cpause_load pause_out 0 0.3f

.control
set step = 0.5e-12
let fmax = 0
let passing = 1
let power_6g = 0

* an output passes when it crosses both 20% and 80% of vdd exactly ten times rising in twenty input cycles
foreach f 2e9 4e9 6e9 7e9 7.8e9 8.5e9 9e9 10e9 11e9 12e9 13e9 14e9
  alterparam fin = $f
  reset
  let stop = 32 / $f
  tran $step $&stop 0 1e-12
  linearize v(in) v(out) i(vdut)
  let first = floor(10 / ($f * $step))
  let last = floor(30 / ($f * $step))
  let low_cross = v(out)[first,last] gt (0.2 * vdd)
  let high_cross = v(out)[first,last] gt (0.8 * vdd)
  let count = length(low_cross)
  let low_rises = floor(mean((low_cross[1,count-1] - low_cross[0,count-2]) gt 0) * (count - 1) + 0.5)
  let high_rises = floor(mean((high_cross[1,count-1] - high_cross[0,count-2]) gt 0) * (count - 1) + 0.5)
  echo trial $f Hz rising edges $&low_rises $&high_rises
  let trial_pass = (low_rises eq 10) * (high_rises eq 10) * passing
  if trial_pass > 0.5
    let fmax = $f
  else
    let passing = 0
  end
  if $f = 6e9
    let power_6g = -mean(i(vdut)[first,last]) * vdd
  end
  destroy all
end

* pause recovery, two output edges expected in four input cycles after each pause
alterparam pause = 1
reset
tran $step 113n 0 1e-12
linearize v(pause_out)
let first_high = floor(56.5e-9 / $step)
let last_high = floor(58.5e-9 / $step)
let first_low = floor(110.5e-9 / $step)
let last_low = floor(112.5e-9 / $step)
let after_high = v(pause_out)[first_high,last_high] gt (0.5 * vdd)
let after_low = v(pause_out)[first_low,last_low] gt (0.5 * vdd)
let count = length(after_high)
let rises_after_high = floor(mean((after_high[1,count-1] - after_high[0,count-2]) gt 0) * (count - 1) + 0.5)
let rises_after_low = floor(mean((after_low[1,count-1] - after_low[0,count-2]) gt 0) * (count - 1) + 0.5)

echo
print fmax
print power_6g
print rises_after_high
print rises_after_low
.endc
.end
