Hoalif full-scale tone: CG and follower currents at the swing peaks
.include ../spice/hoalif_channel.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1

* channel woken through HOLD, and its fixture
XDUT VDD 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD hoalif_channel
.include woken.spice
XFIX 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM hoalif_tb_fixture

* Wanted-sequence tone at 2 MHz, ramped in over 2 us so that it is zero at the
* operating point. 3 uA swings each output by about 0.2 V at every corner.
BII IIN IIP I = {3u * (1 - asleep)} * sin(2 * pi * 2e6 * time) * min(time / 2u, 1)
BIQ IQN IQP I = {-3u * (1 - asleep)} * cos(2 * pi * 2e6 * time) * min(time / 2u, 1)

* replica probes of the CG devices, whose drawn copies cannot be named
.include probes.spice
XCGIP OIP xdut.gip IIP 0 nfet_probe w=20 l=1 nf=2
XCGIN OIN xdut.gin IIN 0 nfet_probe w=20 l=1 nf=2
XCGQP OQP xdut.gqp IQP 0 nfet_probe w=20 l=1 nf=2
XCGQN OQN xdut.gqn IQN 0 nfet_probe w=20 l=1 nf=2

.control
set wr_singlescale
set wr_vecnames

save oip oin oqp oqn
save @m.xcgip.xm.msky130_fd_pr__nfet_01v8[id]
save @m.xcgin.xm.msky130_fd_pr__nfet_01v8[id]
save @m.xcgqp.xm.msky130_fd_pr__nfet_01v8[id]
save @m.xcgqn.xm.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xload.xmfip.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xload.xmfin.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xload.xmfqp.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xload.xmfqn.msky130_fd_pr__nfet_01v8[id]
tran 5n 8u 0 5n

* measure over the last two cycles of the steady tone
meas tran out_max max v(oip) from = 7u to = 8u
meas tran out_min min v(oip) from = 7u to = 8u
meas tran cg_mean avg @m.xcgip.xm.msky130_fd_pr__nfet_01v8[id] from = 7u to = 8u
let cg = vector(4)
let follower = vector(4)
let k = 0
foreach name ip in qp qn
  meas tran cg_least min @m.xcg{$name}.xm.msky130_fd_pr__nfet_01v8[id] from = 7u to = 8u
  meas tran follower_least min @m.xdut.xcore.xload.xmf{$name}.msky130_fd_pr__nfet_01v8[id] from = 7u to = 8u
  let cg[k] = cg_least
  let follower[k] = follower_least
  let k = k + 1
end
let out_swing_mv = 500 * (out_max - out_min)
let cg_min_ua = 1e6 * vecmin(cg)
let cg_mean_ua = 1e6 * cg_mean
let follower_min_ua = 1e6 * vecmin(follower)
echo "out_swing_mv = $&out_swing_mv"
echo "cg_min_ua = $&cg_min_ua"
echo "cg_mean_ua = $&cg_mean_ua"
echo "follower_min_ua = $&follower_min_ua"
.endc
.end
