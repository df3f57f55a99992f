Hoalif bias booster tail current
.option num_threads=1

* Supply and controls, awake with HOLD low
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VHOLD HOLD 0 0
IREFS VDD IREF 5u
RREF VDD IREF 10meg
VCMREF VCMSRC 0 1.0
RCM VCMSRC VCM 10k

* The load top's switched copy and the four CG sources are ideal sources here.
* REPGATE is tied to PRE as in the channel.
VTOP VTOP 0 1.45
VSRC SRC 0 0.35
XBIAS VDD 0 IREF EN HOLD VCM VTOP PRE NB PB NBO VREP PRE ENB HOLDB SRC SRC SRC SRC hoalif_bias

* PRE loaded by the four offset loops
XOIP VDD 0 VCM VCM VCM VCM VCM LIP SRC NBO PRE HOLD HOLDB ENB hoalif_offset_loop
XOIN VDD 0 VCM VCM VCM VCM VCM LIN SRC NBO PRE HOLD HOLDB ENB hoalif_offset_loop
XOQP VDD 0 VCM VCM VCM VCM VCM LQP SRC NBO PRE HOLD HOLDB ENB hoalif_offset_loop
XOQN VDD 0 VCM VCM VCM VCM VCM LQN SRC NBO PRE HOLD HOLDB ENB hoalif_offset_loop
CWPRE PRE 0 50f

* Replica of one booster tail, its drain near the pair's common source
XTAIL TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
VTAIL TAIL 0 0.8

.control
op
let pb_v = v(pb)
let nb_v = v(nb)
let tail_ua = 1e6 * i(vtail)
echo "pb_v = $&pb_v"
echo "nb_v = $&nb_v"
echo "tail_ua = $&tail_ua"
.endc
.end
