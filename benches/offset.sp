Hoalif centre gain with 5 mV in series with one source leg
.include ../spice/hoalif_channel.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1 gmin=1e-10

* awake channel and its fixture
.include awake.spice
XFIX 0 NIP NIN NQP NQN OIP OIN OQP OQN VCM hoalif_tb_fixture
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
