Hoalif load cross-resistor ratio
.option num_threads=1

* Followers on (HOLD low, EN high), their sinks from a diode at the IREF
* current as in the bias block, and the load top at its regulated level
VDD VDD 0 {vdd}
VHOLD HOLD 0 0
VHOLDB HOLDB 0 {vdd}
VENB ENB 0 0
VREP VREP 0 0.37
VTOP VTOP 0 1.45
INB VDD NB 5u
XNB NB NB 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLOAD VDD 0 OIP OIN OQP OQN SIP SIN SQP SQN REF VREP HOLD HOLDB NB ENB VTOP hoalif_load

* Each output is held at VCM and each CG source at its level by a source
* whose current is that of the resistor feeding it
VOIP OIP 0 1.0
VOIN OIN 0 1.0
VOQP OQP 0 1.0
VOQN OQN 0 1.0
VSIP SIP 0 0.35
VSIN SIN 0 0.35
VSQP SQP 0 0.35
VSQN SQN 0 0.35

.control
op

* R_L into each output, R_X from each follower into the next CG source
let rl_ip = (v(vtop) - v(oip)) / i(voip)
let rl_in = (v(vtop) - v(oin)) / i(voin)
let rl_qp = (v(vtop) - v(oqp)) / i(voqp)
let rl_qn = (v(vtop) - v(oqn)) / i(voqn)
let rx_ip = (v(xload.fip) - v(sqp)) / i(vsqp)
let rx_in = (v(xload.fin) - v(sqn)) / i(vsqn)
let rx_qp = (v(xload.fqp) - v(sin)) / i(vsin)
let rx_qn = (v(xload.fqn) - v(sip)) / i(vsip)

* print each path's ratio under one name, so that every path is judged
foreach k ip in qp qn
  let ratio = rx_{$k} / rl_{$k}
  let rl = rl_{$k} / 1000
  let rx = rx_{$k} / 1000
  echo "rl_{$k}_kohm = $&rl"
  echo "rx_{$k}_kohm = $&rx"
  echo "rx_over_rl = $&ratio"
end
.endc
.end
