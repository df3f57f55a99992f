Hoalif centre gain with 5 mV in series with one source leg
.include ../spice/hoalif_channel.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1 gmin=1e-10

* channel woken through HOLD, and its fixture
XDUT VDD 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD hoalif_channel
.include woken.spice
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

* reference without offset, at the woken operating point
ac dec 400 1meg 4meg
let vdi = v(oip) - v(oin)
wrdata offset_zero.txt vdi

* each leg at both signs
* Each case is parsed afresh, because an operating point started from the
* previous case's solution can fail to converge.
foreach leg ip in qp qn
  foreach case 1 2
    if $case = 1
      set sign = pos
      alterparam offset_$leg = 5m
    else
      set sign = neg
      alterparam offset_$leg = -5m
    end
    reset
    op
    let deviation = vector(4)
    let deviation[0] = v(oip) - v(vcm)
    let deviation[1] = v(oin) - v(vcm)
    let deviation[2] = v(oqp) - v(vcm)
    let deviation[3] = v(oqn) - v(vcm)
    let op_worst_mv = 1e3 * vecmax(abs(deviation))
    echo "op_worst_mv = $&op_worst_mv"
    ac dec 400 1meg 4meg
    let vdi = v(oip) - v(oin)
    wrdata offset_{$leg}_{$sign}.txt vdi
  end
  alterparam offset_$leg = 0
end
.endc
.end
