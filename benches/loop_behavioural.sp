behavioural loop at N = 24 around the transistor detector, pump and filter
.include corner.spice
.include leaves.spice
.param mismatch=0
.param fref=250e6 ratio=24 fcenter=6e9 kvco=2.5e9 vcenter=0.35
.param step_cycles=125 step_time={step_cycles*4n} step_size=100p
.options method=trap

vsupply vdd 0 {vdd}

* reference, 25 ps edges behind 1 kOhm, delayed by step_size after step_cycles
vref_first ref_first 0 pulse(0 {vdd} 0.9875n 25p 25p 1.975n 4n {step_cycles})
vref_second ref_source ref_first pulse(0 {vdd} {0.9875n+step_cycles*4n+step_size} 25p 25p 1.975n 4n)
rref ref_source ref 1k

* oscillator as excess phase in cycles beyond fcenter
bexcess 0 excess i={kvco*(v(vctrl)-vcenter)}
cexcess excess 0 1
bvco vco 0 v={vdd/2*(1+tanh(4*sin(2*pi*(fcenter*time+v(excess)))))}

* divide by ratio on the same phase, edges as the reference
bfb_source fb_source 0 v={vdd/2*(1+tanh(56*sin(2*pi*(fref*(time-1n)+v(excess)/ratio))))}
rfb fb_source fb 1k

* fb minus ref edge time, ps
bphase_error phase_error 0 v={1e12*(-v(excess)/fcenter-step_size*u(time-step_time))}

* detector enabled after the operating point
vpfd_en pfd_en 0 pwl(0 0 2.5n 0 2.525n {vdd})
xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd

* pump at code 7, fed by the bias block
ven en 0 {vdd}
vcal cal 0 0
xbias en cal ibias vbn vbp v_lo v_mid v_hi vdd 0 bias
vicp0 icp0 0 {vdd}
vicp1 icp1 0 {vdd}
vicp2 icp2 0 {vdd}
vicp3 icp3 0 0
xpump up upb dn dnb icp0 icp1 icp2 icp3 ibias cp vdd 0 pump

* filter with forcing off
vforce_lo force_lo 0 0
vforce_mid force_mid 0 0
vforce_hi force_hi 0 0
xfilter cp vctrl force_lo force_mid force_hi v_lo v_mid v_hi 0 loop_filter

* control inputs of the oscillator and divider, estimated
cvco_load vctrl 0 10f

* preset near lock
.ic v(excess)=0 v(cp)={vcenter} v(vctrl)={vcenter} v(xfilter.c1_top)={vcenter}

.tran 1p 1000n 0 5p

.control
set noaskquit
run

* settled state before the step
meas tran vctrl_settled avg v(vctrl) from=400n to=500n
meas tran ripple_pp pp v(vctrl) from=480n to=496n
meas tran phase_at_100n find v(phase_error) at=100n
meas tran phase_at_300n find v(phase_error) at=300n
meas tran phase_before_step find v(phase_error) at=499n

* static error, mean fb minus ref edge time over the settled window
meas tran static_phase_error avg v(phase_error) from=300n to=500n

* response to the step
meas tran peak_low min v(phase_error) from=500n to=1000n
meas tran peak_high max v(phase_error) from=500n to=1000n
meas tran phase_at_end find v(phase_error) at=999n
let limit_low = static_phase_error - 1
let limit_high = static_phase_error + 1
let leave_low = 0
let leave_high = 0
meas tran leave_low when v(phase_error)=$&limit_low cross=LAST
meas tran leave_high when v(phase_error)=$&limit_high cross=LAST
let settle_ns = 1e9*(leave_low-500n)
if leave_high > leave_low
  let settle_ns = 1e9*(leave_high-500n)
end

echo vctrl_settled_v $&vctrl_settled
echo ripple_pp_v $&ripple_pp
echo phase_ps at 100 ns $&phase_at_100n at 300 ns $&phase_at_300n before step $&phase_before_step
echo static_phase_error_ps $&static_phase_error
echo peak_phase_error_ps $&peak_low overshoot $&peak_high at end $&phase_at_end

* A run that ends outside the band has not settled, whatever the last crossing.
if abs(phase_at_end - static_phase_error) > 1
  echo settle_within_1ps_ns not reached by 1000 ns
else
  echo settle_within_1ps_ns $&settle_ns
end
.endc
.end
