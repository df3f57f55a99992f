Hoalif output swing: 1 dB level and third harmonic at 2 and 2.5 MHz
.include ../spice/hoalif_channel.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1 gmin=1e-10

* channel woken through HOLD, and its fixture
XDUT VDD 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD hoalif_channel
.include woken.spice
XFIX 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM hoalif_tb_fixture

* Wanted-sequence tone whose amplitude and frequency are set by two DC
* sources between runs. It ramps in over 1 us, so it is zero at the
* operating point.
VAMP AMP 0 0
VFREQ FREQ 0 2e6
BII IIN IIP I = v(amp) * sin(2 * pi * v(freq) * time) * min(time / 1u, 1)
BIQ IQN IQP I = -v(amp) * cos(2 * pi * v(freq) * time) * min(time / 1u, 1)

* small-signal drive for the gain at each tone, silent in the transient
II IIN IIP dc 0 ac 1 0
IQ IQN IQP dc 0 ac 1 -90

* replica probes of the CG devices, the followers and their sinks
.include probes.spice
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

.control
set wr_singlescale
set wr_vecnames

* single-ended gain at each tone, kept as text across the runs' plots
ac lin 1 2e6 2e6
let gain = abs(v(oip) - v(oin)) / 2
set gain_1 = "$&gain"
ac lin 1 2.5e6 2.5e6
let gain = abs(v(oip) - v(oin)) / 2
set gain_2 = "$&gain"

* Measure the last 2 us of each 6 us run, whole periods of both tones,
* from samples that start a little earlier
echo "t_start = 4e-6" > swing.ref
echo "t_stop = 6e-6" >> swing.ref
echo "freq_1 = 2e6" >> swing.ref
echo "freq_2 = 2.5e6" >> swing.ref

save oip oin
foreach k cgip cgin cgqp cgqn foip foin foqp foqn
  save @m.x{$k}.xm.msky130_fd_pr__nfet_01v8[id]
end
foreach k skip skin skqp skqn
  save @m.x{$k}.xm.msky130_fd_pr__nfet_01v8[vds] @m.x{$k}.xm.msky130_fd_pr__nfet_01v8[vdsat]
end

* step each tone through output levels in mV, single-ended peak
foreach band 1 2
  if $band = 1
    alter vfreq dc = 2e6
    set gain = $gain_1
  else
    alter vfreq dc = 2.5e6
    set gain = $gain_2
  end
  foreach level 20 50 80 100 120 140 160 180 200 220 250 300
    let amplitude = $level * 1e-3 / $gain
    alter vamp dc = $&amplitude
    set amplitude = "$&amplitude"
    tran 5n 6u 3.9u 5n
    let vdi = v(oip) - v(oin)
    wrdata swing_{$band}_{$level}.txt vdi

    * least CG and follower current, least sink V_DS - V_dsat
    let cg_least = 1
    let follower_least = 1
    let sink_least = 1
    foreach k ip in qp qn
      let cg = vecmin(@m.xcg{$k}.xm.msky130_fd_pr__nfet_01v8[id])
      let follower = vecmin(@m.xfo{$k}.xm.msky130_fd_pr__nfet_01v8[id])
      let sink = vecmin(@m.xsk{$k}.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xsk{$k}.xm.msky130_fd_pr__nfet_01v8[vdsat])
      let cg_least = min(cg_least, cg)
      let follower_least = min(follower_least, follower)
      let sink_least = min(sink_least, sink)
    end
    echo "input_{$band}_{$level} = $amplitude" >> swing.ref
    echo "cg_{$band}_{$level} = $&cg_least" >> swing.ref
    echo "follower_{$band}_{$level} = $&follower_least" >> swing.ref
    echo "sink_{$band}_{$level} = $&sink_least" >> swing.ref
  end
end
.endc
.end
