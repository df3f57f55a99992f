Hoalif saturation margins over the supply range
.include ../spice/hoalif_channel.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1 gmin=1e-10

* channel woken through HOLD, and its fixture
XDUT VDD 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD hoalif_channel
.include woken.spice
XFIX 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM hoalif_tb_fixture

.include probes.spice

* shunts (MSH of hoalif_offset_loop), booster tails (MT) and pairs (MP, MN of
* hoalif_booster); keep the sizes equal to the cells'
.param shunt_w = 32 shunt_l = 2 shunt_nf = 4
.param tail_w = 100 tail_l = 1 tail_nf = 10
.param pair_w = 300 pair_l = 1 pair_nf = 10
XSHIP IIP xdut.xcore.xoip.gate xdut.xcore.xoip.sdeg 0 nfet_probe w={shunt_w} l={shunt_l} nf={shunt_nf}
XSHIN IIN xdut.xcore.xoin.gate xdut.xcore.xoin.sdeg 0 nfet_probe w={shunt_w} l={shunt_l} nf={shunt_nf}
XSHQP IQP xdut.xcore.xoqp.gate xdut.xcore.xoqp.sdeg 0 nfet_probe w={shunt_w} l={shunt_l} nf={shunt_nf}
XSHQN IQN xdut.xcore.xoqn.gate xdut.xcore.xoqn.sdeg 0 nfet_probe w={shunt_w} l={shunt_l} nf={shunt_nf}
XTLIP xdut.xcore.xbip.tail xdut.xcore.pb VDD VDD pfet_probe w={tail_w} l={tail_l} nf={tail_nf}
XTLIN xdut.xcore.xbin.tail xdut.xcore.pb VDD VDD pfet_probe w={tail_w} l={tail_l} nf={tail_nf}
XTLQP xdut.xcore.xbqp.tail xdut.xcore.pb VDD VDD pfet_probe w={tail_w} l={tail_l} nf={tail_nf}
XTLQN xdut.xcore.xbqn.tail xdut.xcore.pb VDD VDD pfet_probe w={tail_w} l={tail_l} nf={tail_nf}
XPRIP xdut.xcore.xbip.dio xdut.xcore.ref xdut.xcore.xbip.tail xdut.xcore.xbip.tail pfet_probe w={pair_w} l={pair_l} nf={pair_nf}
XPRIN xdut.xcore.xbin.dio xdut.xcore.ref xdut.xcore.xbin.tail xdut.xcore.xbin.tail pfet_probe w={pair_w} l={pair_l} nf={pair_nf}
XPRQP xdut.xcore.xbqp.dio xdut.xcore.ref xdut.xcore.xbqp.tail xdut.xcore.xbqp.tail pfet_probe w={pair_w} l={pair_l} nf={pair_nf}
XPRQN xdut.xcore.xbqn.dio xdut.xcore.ref xdut.xcore.xbqn.tail xdut.xcore.xbqn.tail pfet_probe w={pair_w} l={pair_l} nf={pair_nf}
XPSIP xdut.gip IIP xdut.xcore.xbip.tail xdut.xcore.xbip.tail pfet_probe w={pair_w} l={pair_l} nf={pair_nf}
XPSIN xdut.gin IIN xdut.xcore.xbin.tail xdut.xcore.xbin.tail pfet_probe w={pair_w} l={pair_l} nf={pair_nf}
XPSQP xdut.gqp IQP xdut.xcore.xbqp.tail xdut.xcore.xbqp.tail pfet_probe w={pair_w} l={pair_l} nf={pair_nf}
XPSQN xdut.gqn IQN xdut.xcore.xbqn.tail xdut.xcore.xbqn.tail pfet_probe w={pair_w} l={pair_l} nf={pair_nf}

.control
set wr_singlescale
set wr_vecnames

* save V_DS and V_dsat of every probe
foreach probe ship shin shqp shqn tlip tlin tlqp tlqn prip prin prqp prqn psip psin psqp psqn
  save @m.x{$probe}.xm.msky130_fd_pr__nfet_01v8[vds] @m.x{$probe}.xm.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.x{$probe}.xm.msky130_fd_pr__pfet_01v8[vds] @m.x{$probe}.xm.msky130_fd_pr__pfet_01v8[vdsat]
end

* sweep the supply up from its low end
dc vdd 1.62 1.98 0.02

* write each margin as |V_DS| - |V_dsat|
foreach k ip in qp qn
  let shunt__{$k} = abs(@m.xsh{$k}.xm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsh{$k}.xm.msky130_fd_pr__nfet_01v8[vdsat])
  let tail__{$k} = abs(@m.xtl{$k}.xm.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtl{$k}.xm.msky130_fd_pr__pfet_01v8[vdsat])
  let pair__{$k}ref = abs(@m.xpr{$k}.xm.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpr{$k}.xm.msky130_fd_pr__pfet_01v8[vdsat])
  let pair__{$k}src = abs(@m.xps{$k}.xm.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xps{$k}.xm.msky130_fd_pr__pfet_01v8[vdsat])
end
wrdata margin_sweep.txt shunt__ip shunt__in shunt__qp shunt__qn tail__ip tail__in tail__qp tail__qn pair__ipref pair__ipsrc pair__inref pair__insrc pair__qpref pair__qpsrc pair__qnref pair__qnsrc
.endc
.end
