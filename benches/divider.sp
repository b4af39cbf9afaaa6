divider bench: start from the documented state, ratios 8 to 12, highest input frequency, power
.include corner.spice
.include leaves.spice
.include circuits/divider.sp
.param mismatch=0
.param fin=3e9
.param ratio=4
.param edge=40p
.param start_delay=0
.csparam vdd={vdd}
.options method=trap rshunt=1e10

* supplies
Vdut vdd_dut 0 {vdd}
Vdd vdd 0 {vdd}

* ILFD-like drive, low at t = 0 with falling edges centred on whole input periods
Vsource source 0 PULSE(0 {vdd} {0.5/fin-0.5*edge} {edge} {edge} {0.5/fin-edge} {1/fin})
Rsource source in 1k

* ratio bits as static CMOS levels
Vratio0 ratio0_source 0 {vdd*(ratio-2*floor(ratio/2))}
Vratio1 ratio1_source 0 {vdd*(floor(ratio/2)-2*floor(ratio/4))}
Vratio2 ratio2_source 0 {vdd*floor(ratio/4)}
Rratio0 ratio0_source ratio0 1k
Rratio1 ratio1_source ratio1 1k
Rratio2 ratio2_source ratio2 1k

Xdut in ratio0 ratio1 ratio2 fdiv vdd_dut 0 divider

* PFD feedback input, two minimum gates and wire
Nfb_first_p fb_first fdiv vdd vdd pmos_lvt l=20n nfin=1
Nfb_first_n fb_first fdiv 0 0 nmos_lvt l=20n nfin=1
Nfb_second_p fb_second fdiv vdd vdd pmos_lvt l=20n nfin=1
Nfb_second_n fb_second fdiv 0 0 nmos_lvt l=20n nfin=1
Cfb_wire fdiv 0 0.5f

* state just after an output rising edge, with in low
.ic v(xdut.clock)={vdd}
.ic v(xdut.prescaled0)=0 v(xdut.prescaled1)=0 v(xdut.prescaled2)=0
.ic v(fdiv)={vdd} v(xdut.modulus1)={vdd} v(xdut.modulus2)={vdd}
.ic v(xdut.xcell0.modulus_bar)=0 v(xdut.xcell1.modulus_bar)=0 v(xdut.xcell2.modulus_bar)=0
.ic v(xdut.xcell0.prescaled_sample)=0 v(xdut.xcell0.modulus_sample)=0
.ic v(xdut.xcell1.prescaled_sample)={vdd} v(xdut.xcell1.modulus_sample)={vdd}
.ic v(xdut.xcell2.prescaled_sample)={vdd} v(xdut.xcell2.modulus_sample)={vdd}
.ic v(xdut.xcell0.prescaled_precharge)={vdd} v(xdut.xcell0.modulus_precharge)={vdd}
.ic v(xdut.xcell1.prescaled_precharge)={vdd} v(xdut.xcell1.modulus_precharge)={vdd}
.ic v(xdut.xcell2.prescaled_precharge)={vdd} v(xdut.xcell2.modulus_precharge)={vdd}

.control
set step = 1e-12

* nominal run at 6 GHz output, ratio 4
alterparam ratio = 4
alterparam fin = 3e9
reset
tran 0.1e-12 14n 0 1e-12
linearize v(fdiv) i(vdut)
let count = length(v(fdiv))
let index = vector(count - 1)
let above = v(fdiv) gt (0.5 * vdd)
let rises = (above[1,count-1] - above[0,count-2]) gt 0
let first_edge_cycles = vecmin(rises * index + (1 - rises) * 1e9) * 0.1e-12 * 3e9
let first = floor(6 / (3e9 * 0.1e-12))
let last = floor(42 / (3e9 * 0.1e-12))
let power_6g = -mean(i(vdut)[first,last]) * vdd

* edge times of the second output pulse, from 10% and 90% crossings
let after = index gt floor(13.5 / (3e9 * 0.1e-12))
let low_up = after * (v(fdiv)[1,count-1] gt (0.1 * vdd))
let high_up = after * (v(fdiv)[1,count-1] gt (0.9 * vdd))
let rise_start = vecmin(low_up * index + (1 - low_up) * 1e9)
let rise_end = vecmin(high_up * index + (1 - high_up) * 1e9)
let fdiv_rise = (rise_end - rise_start) * 0.1e-12
let later = index gt rise_end
let high_down = later * (v(fdiv)[1,count-1] lt (0.9 * vdd))
let low_down = later * (v(fdiv)[1,count-1] lt (0.1 * vdd))
let fall_start = vecmin(high_down * index + (1 - high_down) * 1e9)
let fall_end = vecmin(low_down * index + (1 - low_down) * 1e9)
let fdiv_fall = (fall_end - fall_start) * 0.1e-12
print first_edge_cycles
print fdiv_rise
print fdiv_fall
print power_6g
destroy all

* trials: the output must cross 20% and 80% of vdd rising exactly three times in 3 M input cycles,
* and the first rising edge from the documented state must come M input cycles after t = 0
let fmax = 1e12
foreach r 0 1 2 3 4
  alterparam ratio = $r
  let modulus = 8 + $r
  let passing = 1
  let fmax_ratio = 0
  foreach f 1.9e9 3.2e9 3.8e9 4.5e9 5.2e9 6e9
    alterparam fin = $f
    reset
    let stop = (3.5 * modulus + 1) / $f
    tran $step $&stop 0 2e-12
    linearize v(fdiv)
    let count = length(v(fdiv))
    let first = floor(0.5 * modulus / ($f * $step))
    let last = floor(3.5 * modulus / ($f * $step))
    let low_cross = v(fdiv)[first,last] gt (0.2 * vdd)
    let high_cross = v(fdiv)[first,last] gt (0.8 * vdd)
    let window = length(low_cross)
    let low_rises = floor(mean((low_cross[1,window-1] - low_cross[0,window-2]) gt 0) * (window - 1) + 0.5)
    let high_rises = floor(mean((high_cross[1,window-1] - high_cross[0,window-2]) gt 0) * (window - 1) + 0.5)
    let above = v(fdiv) gt (0.5 * vdd)
    let rises = (above[1,count-1] - above[0,count-2]) gt 0
    let index = vector(count - 1)
    let first_edge = vecmin(rises * index + (1 - rises) * 1e9) * $step * $f
    echo trial ratio $r input $f Hz rising edges $&low_rises $&high_rises first edge after $&first_edge cycles
    let trial_pass = (low_rises eq 3) * (high_rises eq 3) * (first_edge ge modulus) * (first_edge lt modulus + 1) * passing
    if trial_pass > 0.5
      let fmax_ratio = $f
    else
      let passing = 0
    end
    destroy all
  end
  echo fmax_ratio$r = $&fmax_ratio
  if fmax_ratio < fmax
    let fmax = fmax_ratio
  end
end

echo
print fmax
.endc
.end
