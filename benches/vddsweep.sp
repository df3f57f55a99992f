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

* load-top pass device, CG devices, followers and their sinks (hoalif_top,
* hoalif_input_quad, hoalif_load)
XPASS xdut.xcore.vtop xdut.xcore.xtop.gate VDD VDD pfet_probe w=240 l=0.35 nf=24
XCGIP OIP xdut.gip IIP 0 nfet_probe w=20 l=1 nf=2
XCGIN OIN xdut.gin IIN 0 nfet_probe w=20 l=1 nf=2
XCGQP OQP xdut.gqp IQP 0 nfet_probe w=20 l=1 nf=2
XCGQN OQN xdut.gqn IQN 0 nfet_probe w=20 l=1 nf=2
XFOIP xdut.xcore.xload.dfip OIP xdut.xcore.xload.fip 0 nfet_probe w=20 l=1 nf=2
XFOIN xdut.xcore.xload.dfin OIN xdut.xcore.xload.fin 0 nfet_probe w=20 l=1 nf=2
XFOQP xdut.xcore.xload.dfqp OQP xdut.xcore.xload.fqp 0 nfet_probe w=20 l=1 nf=2
XFOQN xdut.xcore.xload.dfqn OQN xdut.xcore.xload.fqn 0 nfet_probe w=20 l=1 nf=2
XSKIP xdut.xcore.xload.fip xdut.xcore.nb xdut.xcore.xload.kip 0 nfet_probe w=20 l=2 nf=2
XSKIN xdut.xcore.xload.fin xdut.xcore.nb xdut.xcore.xload.kin 0 nfet_probe w=20 l=2 nf=2
XSKQP xdut.xcore.xload.fqp xdut.xcore.nb xdut.xcore.xload.kqp 0 nfet_probe w=20 l=2 nf=2
XSKQN xdut.xcore.xload.fqn xdut.xcore.nb xdut.xcore.xload.kqn 0 nfet_probe w=20 l=2 nf=2

* offset-loop mirror outputs (MPO), window-detector tails (MHT, MLT)
XOMIP xdut.xcore.xoip.gate xdut.xcore.xoip.dio xdut.xcore.xoip.msrc VDD pfet_probe w=8 l=8 nf=1
XOMIN xdut.xcore.xoin.gate xdut.xcore.xoin.dio xdut.xcore.xoin.msrc VDD pfet_probe w=8 l=8 nf=1
XOMQP xdut.xcore.xoqp.gate xdut.xcore.xoqp.dio xdut.xcore.xoqp.msrc VDD pfet_probe w=8 l=8 nf=1
XOMQN xdut.xcore.xoqn.gate xdut.xcore.xoqn.dio xdut.xcore.xoqn.msrc VDD pfet_probe w=8 l=8 nf=1
XWTHI xdut.xcore.xwin.thi xdut.xcore.pb VDD VDD pfet_probe w=4 l=1 nf=1
XWTLO xdut.xcore.xwin.tlo xdut.xcore.pb VDD VDD pfet_probe w=4 l=1 nf=1

* HOLD preset driver of hoalif_bias: output pair, input device and tails,
* which run only during HOLD
XPROQ xdut.xcore.pre xdut.xcore.xbias.oad xdut.xcore.xbias.oas VDD pfet_probe w=20 l=1 nf=2
XPROB xdut.xcore.pre VCM xdut.xcore.xbias.otb 0 nfet_probe w=8 l=1 nf=1
XPROA xdut.xcore.xbias.oad xdut.xcore.xbias.xr xdut.xcore.xbias.ota 0 nfet_probe w=8 l=1 nf=1
XPRTA xdut.xcore.xbias.ota xdut.xcore.nb xdut.xcore.xbias.ots 0 nfet_probe w=10 l=2 nf=1
XPRTB xdut.xcore.xbias.otb xdut.xcore.nb xdut.xcore.xbias.ots 0 nfet_probe w=10 l=2 nf=1

.control
set wr_singlescale
set wr_vecnames

* save V_DS and V_dsat of every probe
foreach probe ship shin shqp shqn tlip tlin tlqp tlqn prip prin prqp prqn psip psin psqp psqn pass cgip cgin cgqp cgqn foip foin foqp foqn skip skin skqp skqn omip omin omqp omqn wthi wtlo proq prob proa prta prtb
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
  let cg__{$k} = abs(@m.xcg{$k}.xm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcg{$k}.xm.msky130_fd_pr__nfet_01v8[vdsat])
  let follower__{$k} = abs(@m.xfo{$k}.xm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfo{$k}.xm.msky130_fd_pr__nfet_01v8[vdsat])
  let sink__{$k} = abs(@m.xsk{$k}.xm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsk{$k}.xm.msky130_fd_pr__nfet_01v8[vdsat])
  let mirror__{$k} = abs(@m.xom{$k}.xm.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xom{$k}.xm.msky130_fd_pr__pfet_01v8[vdsat])
end
let pass__top = abs(@m.xpass.xm.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpass.xm.msky130_fd_pr__pfet_01v8[vdsat])
let window__high = abs(@m.xwthi.xm.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xwthi.xm.msky130_fd_pr__pfet_01v8[vdsat])
let window__low = abs(@m.xwtlo.xm.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xwtlo.xm.msky130_fd_pr__pfet_01v8[vdsat])
wrdata margin_sweep.txt shunt__ip shunt__in shunt__qp shunt__qn tail__ip tail__in tail__qp tail__qn pair__ipref pair__ipsrc pair__inref pair__insrc pair__qpref pair__qpsrc pair__qnref pair__qnsrc cg__ip cg__in cg__qp cg__qn follower__ip follower__in follower__qp follower__qn sink__ip sink__in sink__qp sink__qn mirror__ip mirror__in mirror__qp mirror__qn pass__top window__high window__low

* sweep again in HOLD, where the preset driver runs
alter @vholdi[pwl] = [ 0 1.62 1 1.62 ]
dc vdd 1.62 1.98 0.02
let preset__outp = abs(@m.xproq.xm.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xproq.xm.msky130_fd_pr__pfet_01v8[vdsat])
let preset__outn = abs(@m.xprob.xm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprob.xm.msky130_fd_pr__nfet_01v8[vdsat])
let preset__in = abs(@m.xproa.xm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xproa.xm.msky130_fd_pr__nfet_01v8[vdsat])
let preset__taila = abs(@m.xprta.xm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprta.xm.msky130_fd_pr__nfet_01v8[vdsat])
let preset__tailb = abs(@m.xprtb.xm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprtb.xm.msky130_fd_pr__nfet_01v8[vdsat])
wrdata margin_hold.txt preset__outp preset__outn preset__in preset__taila preset__tailb
.endc
.end
