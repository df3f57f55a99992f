Hoalif loop stability and kicks
.include ../spice/hoalif_channel.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1 gmin=1e-10

* open channel with its loop probes, named as inside hoalif_channel
* Each break has a series voltage source and a shunt current source, both zero
* at DC, for the two-injection return ratio. A booster loop returns at its
* output B and goes forward into the CG gate G; an offset loop returns at the
* channel output O and goes forward into the sense input E.
.subckt hoalif_channel_probed VDD VSS IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD
XCORE VDD VSS IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD
+ GIP GIN GQP GQN BIP BIN BQP BQN EIP EIN EQP EQN hoalif_channel_open
VPBIP GIP BIP dc 0 ac 0
VPBIN GIN BIN dc 0 ac 0
VPBQP GQP BQP dc 0 ac 0
VPBQN GQN BQN dc 0 ac 0
IPBIP VSS BIP dc 0 ac 0
IPBIN VSS BIN dc 0 ac 0
IPBQP VSS BQP dc 0 ac 0
IPBQN VSS BQN dc 0 ac 0
VPEIP EIP OIP dc 0 ac 0
VPEIN EIN OIN dc 0 ac 0
VPEQP EQP OQP dc 0 ac 0
VPEQN EQN OQN dc 0 ac 0
IPEIP VSS OIP dc 0 ac 0
IPEIN VSS OIN dc 0 ac 0
IPEQP VSS OQP dc 0 ac 0
IPEQN VSS OQN dc 0 ac 0
.ends

* channel woken through HOLD, and its fixture
XDUT VDD 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD hoalif_channel_probed
.include woken.spice
XFIX 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM hoalif_tb_fixture

* 50 ns current kicks into the CG sources, set per run
IKIP 0 IIP dc 0 pulse(0 0 2u 1n 1n 50n 1)
IKIN 0 IIN dc 0 pulse(0 0 2u 1n 1n 50n 1)
IKQP 0 IQP dc 0 pulse(0 0 2u 1n 1n 50n 1)
IKQN 0 IQN dc 0 pulse(0 0 2u 1n 1n 50n 1)

.control
set wr_singlescale
set wr_vecnames

* Kick each of the four ring modes, small and large: the common mode, the I
* pair against the Q pair, and the wanted and image sequences, where the Q
* kick follows the I kick by a quarter of 2 MHz with either sign. A kick lasts
* 50 ns from 2 us; the large one swings the outputs by about 0.2 V, except in
* the image sequence, which the filter rejects. The small image kick is five
* times the others, so that its ring stays well above the solver's noise.
* Control-language vectors do not outlive a plot, so the settings are strings.
foreach size 1 2
  foreach mode 1 2 3 4
    if $size = 1
      set plus = 0.5u
      set minus = -0.5u
      set suffix = ""
    else
      set plus = 13u
      set minus = -13u
      set suffix = "_large"
    end
    if $size = 1
      if $mode = 4
        set plus = 2.5u
        set minus = -2.5u
      end
    end
    if $size = 2
      if $mode = 2
        set plus = 18u
        set minus = -18u
      end
    end
    set a_in = $plus
    set a_qp = $plus
    set a_qn = $plus
    set t_q = 2u
    set t_end = 2.052e-6
    if $mode = 1
      set name = all
    end
    if $mode = 2
      set name = iq
      set a_qp = $minus
      set a_qn = $minus
    end
    if $mode = 3
      set name = wanted
      set a_in = $minus
      set a_qn = $minus
      set t_q = 2.125u
      set t_end = 2.177e-6
    end
    if $mode = 4
      set name = image
      set a_in = $minus
      set a_qp = $minus
      set t_q = 2.125u
      set t_end = 2.177e-6
    end
    alter @ikip[pulse] = [ 0 $plus 2u 1n 1n 50n 1 ]
    alter @ikin[pulse] = [ 0 $a_in 2u 1n 1n 50n 1 ]
    alter @ikqp[pulse] = [ 0 $a_qp $t_q 1n 1n 50n 1 ]
    alter @ikqn[pulse] = [ 0 $a_qn $t_q 1n 1n 50n 1 ]
    tran 1n 9u
    if $mode = 1
      let x = (v(oip) + v(oin) + v(oqp) + v(oqn)) / 4
    end
    if $mode = 2
      let x = (v(oip) + v(oin) - v(oqp) - v(oqn)) / 4
    end
    if $mode = 3
      let x = (v(oip) - v(oin)) / 2
    end
    if $mode = 4
      let x = (v(oip) - v(oin)) / 2
    end
    set stem = kick_{$name}{$suffix}
    wrdata {$stem}.txt x
    echo "t_kick = 2e-6" > {$stem}.ref
    echo "t_end = $t_end" >> {$stem}.ref
  end
end

* each booster loop alone
foreach k ip in qp qn
  alter @v.xdut.vpb{$k}[acmag] = 1
  ac dec 50 10k 1g
  set voltage_run = $curplot
  let vret = v(xdut.b{$k})
  let vfwd = v(xdut.g{$k})
  alter @v.xdut.vpb{$k}[acmag] = 0
  alter @i.xdut.ipb{$k}[acmag] = 1
  ac dec 50 10k 1g
  let vret = {$voltage_run}.vret
  let vfwd = {$voltage_run}.vfwd
  let ifwd = -i(v.xdut.vpb{$k})
  let iret = 1 - ifwd
  alter @i.xdut.ipb{$k}[acmag] = 0
  wrdata loop_boost_{$k}.txt vret vfwd iret ifwd
end

* both boosters of each path together
foreach p i q
  alter @v.xdut.vpb{$p}p[acmag] = 1
  alter @v.xdut.vpb{$p}n[acmag] = 1
  ac dec 50 10k 1g
  set voltage_run = $curplot
  let vret = v(xdut.b{$p}p) + v(xdut.b{$p}n)
  let vfwd = v(xdut.g{$p}p) + v(xdut.g{$p}n)
  alter @v.xdut.vpb{$p}p[acmag] = 0
  alter @v.xdut.vpb{$p}n[acmag] = 0
  alter @i.xdut.ipb{$p}p[acmag] = 1
  alter @i.xdut.ipb{$p}n[acmag] = 1
  ac dec 50 10k 1g
  let vret = {$voltage_run}.vret
  let vfwd = {$voltage_run}.vfwd
  let ifwd = -(i(v.xdut.vpb{$p}p) + i(v.xdut.vpb{$p}n))
  let iret = 2 - ifwd
  alter @i.xdut.ipb{$p}p[acmag] = 0
  alter @i.xdut.ipb{$p}n[acmag] = 0
  wrdata loop_boost_{$p}pair.txt vret vfwd iret ifwd
end

* each offset loop alone, the others closed
foreach k ip in qp qn
  alter @v.xdut.vpe{$k}[acmag] = 1
  ac dec 50 100 100meg
  set voltage_run = $curplot
  let vret = v(o{$k})
  let vfwd = v(xdut.e{$k})
  alter @v.xdut.vpe{$k}[acmag] = 0
  alter @i.xdut.ipe{$k}[acmag] = 1
  ac dec 50 100 100meg
  let vret = {$voltage_run}.vret
  let vfwd = {$voltage_run}.vfwd
  let ifwd = -i(v.xdut.vpe{$k})
  let iret = 1 - ifwd
  alter @i.xdut.ipe{$k}[acmag] = 0
  wrdata loop_cm_{$k}.txt vret vfwd iret ifwd
end

* all four offset loops together, the common mode
foreach k ip in qp qn
  alter @v.xdut.vpe{$k}[acmag] = 1
end
ac dec 50 100 100meg
set voltage_run = $curplot
let vret = v(oip) + v(oin) + v(oqp) + v(oqn)
let vfwd = v(xdut.eip) + v(xdut.ein) + v(xdut.eqp) + v(xdut.eqn)
foreach k ip in qp qn
  alter @v.xdut.vpe{$k}[acmag] = 0
  alter @i.xdut.ipe{$k}[acmag] = 1
end
ac dec 50 100 100meg
let vret = {$voltage_run}.vret
let vfwd = {$voltage_run}.vfwd
let ifwd = -(i(v.xdut.vpeip) + i(v.xdut.vpein) + i(v.xdut.vpeqp) + i(v.xdut.vpeqn))
let iret = 4 - ifwd
wrdata loop_cm_common.txt vret vfwd iret ifwd
.endc
.end
