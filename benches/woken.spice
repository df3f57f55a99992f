* Hoalif channel woken from power-down through HOLD

* The channel also has latched DC states, so the operating point of an
* AC-type bench is started from the end of a wake-up transient: each node
* below is seeded from that transient, then EN is held high and HOLD low.
* Newton must converge from the seeds, because gmin and source stepping can
* land in a latched state, so the seeds cover every loop's slow nodes.
.param asleep = 1
.param seed0 = 0 seed1 = 0 seed2 = 0 seed3 = 0 seed4 = 0 seed5 = 0 seed6 = 0 seed7 = 0 seed8 = 0
+ seed9 = 0 seed10 = 0 seed11 = 0 seed12 = 0 seed13 = 0 seed14 = 0 seed15 = 0 seed16 = 0 seed17 = 0
+ seed18 = 0 seed19 = 0 seed20 = 0 seed21 = 0 seed22 = 0 seed23 = 0 seed24 = 0 seed25 = 0 seed26 = 0
+ seed27 = 0 seed28 = 0 seed29 = 0 seed30 = 0 seed31 = 0 seed32 = 0 seed33 = 0 seed34 = 0 seed35 = 0
+ seed36 = 0 seed37 = 0 seed38 = 0
+ seed39 = 0 seed40 = 0 seed41 = 0 seed42 = 0 seed43 = 0 seed44 = 0 seed45 = 0 seed46 = 0 seed47 = 0
+ seed48 = 0 seed49 = 0 seed50 = 0 seed51 = 0 seed52 = 0 seed53 = 0 seed54 = 0 seed55 = 0
.nodeset v(oip) = {seed0} v(oin) = {seed1} v(oqp) = {seed2} v(oqn) = {seed3} v(iip) = {seed4}
+ v(iin) = {seed5} v(iqp) = {seed6} v(iqn) = {seed7} v(xdut.gip) = {seed8} v(xdut.gin) = {seed9}
+ v(xdut.gqp) = {seed10} v(xdut.gqn) = {seed11} v(xdut.xcore.ref) = {seed12}
+ v(xdut.xcore.pb) = {seed13} v(xdut.xcore.nb) = {seed14} v(xdut.xcore.nbo) = {seed15}
+ v(xdut.xcore.pre) = {seed16} v(xdut.xcore.vrep) = {seed17} v(xdut.xcore.lip) = {seed18}
+ v(xdut.xcore.lin) = {seed19} v(xdut.xcore.lqp) = {seed20} v(xdut.xcore.lqn) = {seed21}
+ v(xdut.xcore.xoip.gate) = {seed22} v(xdut.xcore.xoin.gate) = {seed23}
+ v(xdut.xcore.xoqp.gate) = {seed24} v(xdut.xcore.xoqn.gate) = {seed25}
+ v(xdut.xcore.xload.fip) = {seed26} v(xdut.xcore.xload.fin) = {seed27}
+ v(xdut.xcore.xload.fqp) = {seed28} v(xdut.xcore.xload.fqn) = {seed29}
+ v(xdut.xcore.xload.mean) = {seed30} v(xdut.xcore.xbip.tail) = {seed31}
+ v(xdut.xcore.xbin.tail) = {seed32} v(xdut.xcore.xbqp.tail) = {seed33}
+ v(xdut.xcore.xbqn.tail) = {seed34} v(xdut.xcore.xbip.dio) = {seed35}
+ v(xdut.xcore.xbin.dio) = {seed36} v(xdut.xcore.xbqp.dio) = {seed37}
+ v(xdut.xcore.xbqn.dio) = {seed38}
+ v(xdut.xcore.vtop) = {seed39} v(xdut.xcore.replica) = {seed40}
+ v(xdut.xcore.holdi) = {seed41} v(xdut.xcore.holdb) = {seed42} v(xdut.xcore.xwin.tim) = {seed43}
+ v(xdut.xcore.xwin.timb) = {seed44} v(xdut.xcore.xwin.holdn) = {seed45}
+ v(xdut.xcore.xwin.thi) = {seed46} v(xdut.xcore.xwin.tlo) = {seed47}
+ v(xdut.xcore.xwin.scn) = {seed48} v(xdut.xcore.xwin.scp) = {seed49}
+ v(xdut.xcore.xtop.gate) = {seed50} v(xdut.xcore.xtop.bias) = {seed51}
+ v(xdut.xcore.xtop.mirror) = {seed52} v(xdut.xcore.xtop.tail) = {seed53}
+ v(xdut.xcore.xtop.miller) = {seed54} v(xdut.xcore.xtop.fixed) = {seed55}

* R_L replicas, because the drawn load renumbers its resistors: each is a
* res_high_po of R_L's size between copies of VTOP and its output, and carries
* that R_L's current, which is the CG current. Keep the size equal to the cell's.
ERLTOP rl_top 0 xdut.xcore.vtop 0 1
ERLIP rl_ip 0 oip 0 1
ERLIN rl_in 0 oin 0 1
ERLQP rl_qp 0 oqp 0 1
ERLQN rl_qn 0 oqn 0 1
XRLIP rl_top rl_ip 0 sky130_fd_pr__res_high_po W=0.35 L=69.6
XRLIN rl_top rl_in 0 sky130_fd_pr__res_high_po W=0.35 L=69.6
XRLQP rl_top rl_qp 0 sky130_fd_pr__res_high_po W=0.35 L=69.6
XRLQN rl_top rl_qn 0 sky130_fd_pr__res_high_po W=0.35 L=69.6

* supplies, EN and HOLD through kit buffers, reference current
VDD VDD 0 {vdd}
VDVDD DVDD 0 {vdd}
VENI ENI 0 pwl(0 {vdd * (1 - asleep)} 1u {vdd * (1 - asleep)} 1.001u {vdd})
VHOLDI HOLDI 0 pwl(0 {vdd * asleep} 7u {vdd * asleep} 7.001u 0)
XBEN ENI 0 0 DVDD DVDD EN sky130_fd_sc_hd__buf_2
XBHOLD HOLDI 0 0 DVDD DVDD HOLD sky130_fd_sc_hd__buf_2
IREFS VDD IREF 5u
RREF VDD IREF 10meg

.control
* wake the channel as the sequencer does: EN at 1 us, HOLD released at 7 us
tran 20n 40u

* seed the operating point from the woken state
let index = 0
foreach node oip oin oqp oqn iip iin iqp iqn xdut.gip xdut.gin xdut.gqp xdut.gqn xdut.xcore.ref xdut.xcore.pb xdut.xcore.nb xdut.xcore.nbo xdut.xcore.pre xdut.xcore.vrep xdut.xcore.lip xdut.xcore.lin xdut.xcore.lqp xdut.xcore.lqn xdut.xcore.xoip.gate xdut.xcore.xoin.gate xdut.xcore.xoqp.gate xdut.xcore.xoqn.gate xdut.xcore.xload.fip xdut.xcore.xload.fin xdut.xcore.xload.fqp xdut.xcore.xload.fqn xdut.xcore.xload.mean xdut.xcore.xbip.tail xdut.xcore.xbin.tail xdut.xcore.xbqp.tail xdut.xcore.xbqn.tail xdut.xcore.xbip.dio xdut.xcore.xbin.dio xdut.xcore.xbqp.dio xdut.xcore.xbqn.dio xdut.xcore.vtop xdut.xcore.replica xdut.xcore.holdi xdut.xcore.holdb xdut.xcore.xwin.tim xdut.xcore.xwin.timb xdut.xcore.xwin.holdn xdut.xcore.xwin.thi xdut.xcore.xwin.tlo xdut.xcore.xwin.scn xdut.xcore.xwin.scp xdut.xcore.xtop.gate xdut.xcore.xtop.bias xdut.xcore.xtop.mirror xdut.xcore.xtop.tail xdut.xcore.xtop.miller xdut.xcore.xtop.fixed
  let final = v($node)[length(v($node)) - 1]
  set seed = "seed$&index"
  alterparam $seed = $&final
  let index = index + 1
end
alterparam asleep = 0
reset

* fall back on a 200 us pseudo-transient when Newton fails, long enough for
* the offset loops to settle; ngspice's default 10 us stops short of them
optran 1 1 1 50n 200u 0
op

* print the outputs against VCM and the CG currents, which are the R_L currents
let deviation = vector(4)
let deviation[0] = v(oip) - v(vcm)
let deviation[1] = v(oin) - v(vcm)
let deviation[2] = v(oqp) - v(vcm)
let deviation[3] = v(oqn) - v(vcm)
let op_cm = (v(oip) + v(oin) + v(oqp) + v(oqn)) / 4
let op_worst_mv = 1e3 * vecmax(abs(deviation))
echo "vcm_op = $&op_cm"
echo "op_worst_mv = $&op_worst_mv"

* the CG sources' DC level, which the mixer's outputs sit at
let sources = vector(4)
let sources[0] = v(iip)
let sources[1] = v(iin)
let sources[2] = v(iqp)
let sources[3] = v(iqn)
let cg_source_min_v = vecmin(sources)
let cg_source_max_v = vecmax(sources)
echo "cg_source_min_v = $&cg_source_min_v"
echo "cg_source_max_v = $&cg_source_max_v"
foreach k ip in qp qn
  let current = 1e6 * @r.xrl{$k}.rbody[i]
  echo "icg_{$k}_ua = $&current"
end
.endc
