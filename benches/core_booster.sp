Hoalif booster gain on its CG gate
.option num_threads=1

* Bias as in the channel, with a 6 uA diode for the 4:1 tail mirror and the
* reference at the typical CG source level
VDD VDD 0 {vdd}
VENB ENB 0 0
VREF REF 0 0.37
IPB PB 0 6u
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=25 nf=5 ad=3.625 as=3.625 pd=30.8 ps=30.8

* The booster drives the IP device of the drawn quad, whose drain sits at VCM and
* whose source carries (VDD - VCM) / R_L. The other three devices are off.
.param rl = 150k
XB VDD 0 REF INN GATE PB ENB hoalif_booster
XQUAD DIP 0 0 0 GATE 0 0 0 SIP 0 0 0 0 hoalif_input_quad
VDIP DIP 0 1.0
ISIP SIP 0 {(vdd - 1.0) / rl}

* A series source closes the loop in DC and drives INN in AC. The gain is read
* between the booster's own pins, so the CG source's response does not enter it.
VDRIVE INN SIP dc 0 ac 1

.control
op
let source_error_mv = 1000 * (v(sip) - v(ref))
let gate_v = v(gate)
echo "source_error_mv = $&source_error_mv"
echo "gate_v = $&gate_v"
ac lin 1 2meg 2meg
let gain = abs(v(gate) / v(inn))
echo "gain_2mhz = $&gain"
.endc
.end
