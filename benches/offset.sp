Hoalif centre gain with 5 mV in series with one source leg
.include ../spice/hoalif_channel.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1 gmin=1e-10

* start Newton near the working state, because the channel also has
* latched solutions (outputs at a rail with the boosters out of range)
.nodeset v(oip)=1.0 v(oin)=1.0 v(oqp)=1.0 v(oqn)=1.0
.nodeset v(iip)=0.3 v(iin)=0.3 v(iqp)=0.3 v(iqn)=0.3 v(xdut.xcore.ref)=0.3
.nodeset v(xdut.gip)=0.95 v(xdut.gin)=0.95 v(xdut.gqp)=0.95 v(xdut.gqn)=0.95

VDD VDD 0 {vdd}
VDVDD DVDD 0 {vdd}
XDUT VDD 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD hoalif_channel
XFIX 0 NIP NIN NQP NQN OIP OIN OQP OQN VCM hoalif_tb_fixture
XLOGIC DVDD 0 EN HOLD hoalif_tb_static
IREFS VDD IREF 5u
RREF VDD IREF 10meg
II NIN NIP dc 0 ac 1 0
IQ NQN NQP dc 0 ac 1 -90

* offset sources, one leg at a time
.param offset_ip = 0 offset_in = 0 offset_qp = 0 offset_qn = 0
VOSIP NIP IIP dc {offset_ip}
VOSIN NIN IIN dc {offset_in}
VOSQP NQP IQP dc {offset_qp}
VOSQN NQN IQN dc {offset_qn}

.control
set wr_singlescale
set wr_vecnames

* fall back on a 200 us pseudo-transient when Newton fails, long enough for
* the offset loops to settle; ngspice's default 10 us stops short of them
optran 1 1 1 50n 200u 0

* reference without offset
op
ac dec 400 1meg 4meg
let vdi = v(oip) - v(oin)
wrdata offset_zero.txt vdi

* each leg at both signs
* Each case is parsed afresh, because an operating point started from the
* previous case's solution can fail to converge.
foreach leg ip in qp qn
  alterparam offset_$leg = 5m
  reset
  op
  ac dec 400 1meg 4meg
  let vdi = v(oip) - v(oin)
  wrdata offset_{$leg}_pos.txt vdi
  alterparam offset_$leg = -5m
  reset
  op
  ac dec 400 1meg 4meg
  let vdi = v(oip) - v(oin)
  wrdata offset_{$leg}_neg.txt vdi
  alterparam offset_$leg = 0
end
.endc
.end
