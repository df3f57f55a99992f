Hoalif full-scale tone: CG and follower currents at the swing peaks
.include ../spice/hoalif_channel.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1

* awake channel and its fixture
.include awake.spice
XFIX 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM hoalif_tb_fixture

* Wanted-sequence tone at 2 MHz, ramped in over 2 us so that it is zero at the
* operating point. 3 uA swings each output by about 0.2 V at every corner.
BII IIN IIP I = 3u * sin(2 * pi * 2e6 * time) * min(time / 2u, 1)
BIQ IQN IQP I = -3u * cos(2 * pi * 2e6 * time) * min(time / 2u, 1)

.control
set wr_singlescale
set wr_vecnames

* fall back on a 200 us pseudo-transient when Newton fails, long enough for
* the offset loops to settle; ngspice's default 10 us stops short of them
optran 1 1 1 50n 200u 0
op
let vcm_op = (v(oip) + v(oin) + v(oqp) + v(oqn)) / 4
echo "vcm_op = $&vcm_op"

save oip oin oqp oqn
save @m.xdut.xcore.xquad.xmip.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xquad.xmin.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xquad.xmqp.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xquad.xmqn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xload.xmfip.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xload.xmfin.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xload.xmfqp.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xload.xmfqn.msky130_fd_pr__nfet_01v8[id]
tran 5n 8u 0 5n

* measure over the last two cycles of the steady tone
meas tran out_max max v(oip) from = 7u to = 8u
meas tran out_min min v(oip) from = 7u to = 8u
meas tran cg_mean avg @m.xdut.xcore.xquad.xmip.msky130_fd_pr__nfet_01v8[id] from = 7u to = 8u
let cg = vector(4)
let follower = vector(4)
let k = 0
foreach name ip in qp qn
  meas tran cg_least min @m.xdut.xcore.xquad.xm{$name}.msky130_fd_pr__nfet_01v8[id] from = 7u to = 8u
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
