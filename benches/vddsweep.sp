Hoalif saturation margins over the supply range
.include ../spice/hoalif_channel.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1 gmin=1e-10

* channel woken through HOLD, and its fixture
XDUT VDD 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD hoalif_channel
.include woken.spice
XFIX 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM hoalif_tb_fixture

.control
set wr_singlescale
set wr_vecnames

* save V_DS and V_dsat of every shunt, booster pair device and tail
foreach k ip in qp qn
  save @m.xdut.xcore.xo{$k}.xmsh.msky130_fd_pr__nfet_01v8[vds]
  save @m.xdut.xcore.xo{$k}.xmsh.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xdut.xcore.xb{$k}.xmt.msky130_fd_pr__pfet_01v8[vds]
  save @m.xdut.xcore.xb{$k}.xmt.msky130_fd_pr__pfet_01v8[vdsat]
  save @m.xdut.xcore.xb{$k}.xmp.msky130_fd_pr__pfet_01v8[vds]
  save @m.xdut.xcore.xb{$k}.xmp.msky130_fd_pr__pfet_01v8[vdsat]
  save @m.xdut.xcore.xb{$k}.xmn.msky130_fd_pr__pfet_01v8[vds]
  save @m.xdut.xcore.xb{$k}.xmn.msky130_fd_pr__pfet_01v8[vdsat]
end

* sweep the supply up from its low end
dc vdd 1.62 1.98 0.02

* write each margin as |V_DS| - |V_dsat|
foreach k ip in qp qn
  let shunt__{$k} = abs(@m.xdut.xcore.xo{$k}.xmsh.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xo{$k}.xmsh.msky130_fd_pr__nfet_01v8[vdsat])
  let tail__{$k} = abs(@m.xdut.xcore.xb{$k}.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xb{$k}.xmt.msky130_fd_pr__pfet_01v8[vdsat])
  let pair__{$k}ref = abs(@m.xdut.xcore.xb{$k}.xmp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xb{$k}.xmp.msky130_fd_pr__pfet_01v8[vdsat])
  let pair__{$k}src = abs(@m.xdut.xcore.xb{$k}.xmn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xb{$k}.xmn.msky130_fd_pr__pfet_01v8[vdsat])
end
wrdata margin_sweep.txt shunt__ip shunt__in shunt__qp shunt__qn tail__ip tail__in tail__qp tail__qn pair__ipref pair__ipsrc pair__inref pair__insrc pair__qpref pair__qpsrc pair__qnref pair__qnsrc
.endc
.end
