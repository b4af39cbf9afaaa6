VCO device noise at frozen points of the cycle
.include corner.spice
.include leaves.spice
.include circuits/vco.sp
.param mismatch=0
.param band=4
.param vctrl_v=0.21
.param vbn_v=0.3
.param vbp_v=0.4

* band code bits
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
.param bit4={floor(band/16)}

vsupply vdd 0 {vdd}
vvco vddvco 0 {vdd}
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}
vb3 b3 0 {bit3*vdd}
vb4 b4 0 {bit4*vdd}

* The bias and control lines are held stiff, because their noise reaches every stage at once and is
* taken separately through the oscillator's sensitivity to each line.
vhold_vctrl vctrl 0 {vctrl_v} ac 1
vhold_vbn vbn 0 {vbn_v}
vhold_vbp vbp 0 {vbp_v}

* The oscillator alone. The ILFD, count_div2 and outbuf load only the held taps and lines, and they
* are left out because their operating points at a frozen point are not defined. The ILFD's own ring
* has no stable one, and count_div2's dynamic nodes have no DC path, so that at ff an operating point
* failed with them and a noise run read the shunt resistance of a floating node.
xvco vctrl vbn vbp b0 b1 b2 b3 b4 tap0 tap1 tap2 vddvco 0 vco

* Each tap is held at its voltage of the frozen point, and the current through its source, read as a
* voltage by a noiseless transresistance of 1 ohm, is the tap's short-circuit noise current.
vhold0 tap0 0 0
vhold1 tap1 0 0
vhold2 tap2 0 0
hsense0 sense0 0 vhold0 1
hsense1 sense1 0 vhold1 1
hsense2 sense2 0 vhold2 1

* The frozen points are given by the script, which writes the control block before the end.
.options rshunt=1e10 noopiter
.end
