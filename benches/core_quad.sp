Hoalif input quad transconductance into its drains
.option num_threads=1

* Each CG device carries the current of its load, (VDD - VCM) / R_L with R_L = 150 kohm,
* from a sink that a 1 F capacitor holds still in AC, with its drain held at VCM.
.param rl = 150k
VDD VDD 0 {vdd}
VGATE GATE 0 dc 1.0 ac 1
XQUAD DIP DIN DQP DQN GATE GATE GATE GATE SIP SIN SQP SQN 0 hoalif_input_quad
VIP VCM DIP 0
VIN VCM DIN 0
VQP VCM DQP 0
VQN VCM DQN 0
VCM VCM 0 1.0
ISIP SIP 0 {(vdd - 1.0) / rl}
ISIN SIN 0 {(vdd - 1.0) / rl}
ISQP SQP 0 {(vdd - 1.0) / rl}
ISQN SQN 0 {(vdd - 1.0) / rl}
CSIP SIP 0 1
CSIN SIN 0 1
CSQP SQP 0 1
CSQN SQN 0 1

.control
op
let source_mv = 1000 * (v(sip) + v(sin) + v(sqp) + v(sqn)) / 4
echo "source_mv = $&source_mv"
ac lin 1 2meg 2meg
let gm_ip = 1e6 * abs(i(vip))
let gm_in = 1e6 * abs(i(vin))
let gm_qp = 1e6 * abs(i(vqp))
let gm_qn = 1e6 * abs(i(vqn))
let gm_max = max(max(gm_ip, gm_in), max(gm_qp, gm_qn))
let gm_min = min(min(gm_ip, gm_in), min(gm_qp, gm_qn))
let gm_spread = 100 * (gm_max - gm_min) / gm_min
echo "gm_ip_us = $&gm_ip"
echo "gm_in_us = $&gm_in"
echo "gm_qp_us = $&gm_qp"
echo "gm_qn_us = $&gm_qn"
echo "gm_min_us = $&gm_min"
echo "gm_spread_pct = $&gm_spread"
.endc
.end
