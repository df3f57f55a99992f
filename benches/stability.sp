Hoalif loop stability and kicks
.include ../spice/hoalif_channel.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1 gmin=1e-10

VDD VDD 0 {vdd}
VDVDD DVDD 0 {vdd}
XDUT VDD 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD
+ GIP GIN GQP GQN BIP BIN BQP BQN EIP EIN EQP EQN hoalif_core
XFIX 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM hoalif_tb_fixture
XLOGIC DVDD 0 EN HOLD hoalif_tb_static
IREFS VDD IREF 5u
RREF VDD IREF 10meg

* A break is closed until its inductor and injection capacitor are altered
* to open it: then the inductor holds the DC point and the test source drives
* the far side alone.
.subckt loop_break A B T
LBREAK A B 1p
CINJ B T 1e-18
.ends

* booster loops, booster output to CG gate
XKBIP BIP GIP TBIP loop_break
XKBIN BIN GIN TBIN loop_break
XKBQP BQP GQP TBQP loop_break
XKBQN BQN GQN TBQN loop_break
VTBIP TBIP 0 dc 0 ac 0
VTBIN TBIN 0 dc 0 ac 0
VTBQP TBQP 0 dc 0 ac 0
VTBQN TBQN 0 dc 0 ac 0

* offset loops, output to sense input
XKEIP OIP EIP TEIP loop_break
XKEIN OIN EIN TEIN loop_break
XKEQP OQP EQP TEQP loop_break
XKEQN OQN EQN TEQN loop_break
VTEIP TEIP 0 dc 0 ac 0
VTEIN TEIN 0 dc 0 ac 0
VTEQP TEQP 0 dc 0 ac 0
VTEQN TEQN 0 dc 0 ac 0

* 25 fC current kicks into the CG sources
IKIP 0 IIP dc 0 pulse(0 0.5u 2u 1n 1n 50n 1)
IKIN 0 IIN dc 0 pulse(0 0.5u 2u 1n 1n 50n 1)
IKQP 0 IQP dc 0 pulse(0 0.5u 2u 1n 1n 50n 1)
IKQN 0 IQN dc 0 pulse(0 0.5u 2u 1n 1n 50n 1)

.control
set wr_singlescale
set wr_vecnames

* fall back on a 200 us pseudo-transient when Newton fails, long enough for
* the offset loops to settle; ngspice's default 10 us stops short of them
optran 1 1 1 50n 200u 0

* all four CG sources kicked together
tran 1n 8u
let x = (v(oip) + v(oin) + v(oqp) + v(oqn)) / 4
wrdata kick_all.txt x
let x = (v(iip) + v(iin) + v(iqp) + v(iqn)) / 4
wrdata kick_all_source.txt x
echo "t_kick = 2e-6" > kick_all.ref
echo "t_end = 2.052e-6" >> kick_all.ref
echo "t_kick = 2e-6" > kick_all_source.ref
echo "t_end = 2.052e-6" >> kick_all_source.ref

* the I pair kicked against the Q pair
alter @ikqp[pulse] = [ 0 -0.5u 2u 1n 1n 50n 1 ]
alter @ikqn[pulse] = [ 0 -0.5u 2u 1n 1n 50n 1 ]
tran 1n 8u
let x = (v(oip) + v(oin) - v(oqp) - v(oqn)) / 4
wrdata kick_iq.txt x
let x = (v(iip) + v(iin) - v(iqp) - v(iqn)) / 4
wrdata kick_iq_source.txt x
echo "t_kick = 2e-6" > kick_iq.ref
echo "t_end = 2.052e-6" >> kick_iq.ref
echo "t_kick = 2e-6" > kick_iq_source.ref
echo "t_end = 2.052e-6" >> kick_iq_source.ref

* each booster loop alone
foreach k ip in qp qn
  alter l.xkb{$k}.lbreak = 1e6
  alter c.xkb{$k}.cinj = 1
  alter vtb{$k} ac = 1
  ac dec 50 10k 1g
  let t = -v(b{$k}) / v(g{$k})
  wrdata loop_boost_{$k}.txt t
  alter vtb{$k} ac = 0
  alter c.xkb{$k}.cinj = 1e-18
  alter l.xkb{$k}.lbreak = 1p
end

* both boosters of a path together
foreach pair i q
  alter l.xkb{$pair}p.lbreak = 1e6
  alter l.xkb{$pair}n.lbreak = 1e6
  alter c.xkb{$pair}p.cinj = 1
  alter c.xkb{$pair}n.cinj = 1
  alter vtb{$pair}p ac = 1
  alter vtb{$pair}n ac = 1
  ac dec 50 10k 1g
  let t = -(v(b{$pair}p) + v(b{$pair}n)) / (v(g{$pair}p) + v(g{$pair}n))
  wrdata loop_boost_{$pair}pair.txt t
  alter vtb{$pair}p ac = 0
  alter vtb{$pair}n ac = 0
  alter c.xkb{$pair}p.cinj = 1e-18
  alter c.xkb{$pair}n.cinj = 1e-18
  alter l.xkb{$pair}p.lbreak = 1p
  alter l.xkb{$pair}n.lbreak = 1p
end

* each offset loop alone, the others closed
foreach k ip in qp qn
  alter l.xke{$k}.lbreak = 1e6
  alter c.xke{$k}.cinj = 1
  alter vte{$k} ac = 1
  ac dec 50 100 100meg
  let t = -v(o{$k}) / v(e{$k})
  wrdata loop_cm_{$k}.txt t
  alter vte{$k} ac = 0
  alter c.xke{$k}.cinj = 1e-18
  alter l.xke{$k}.lbreak = 1p
end

* all four offset loops together, the common mode
foreach k ip in qp qn
  alter l.xke{$k}.lbreak = 1e6
  alter c.xke{$k}.cinj = 1
  alter vte{$k} ac = 1
end
ac dec 50 100 100meg
let t = -(v(oip) + v(oin) + v(oqp) + v(oqn)) / (v(eip) + v(ein) + v(eqp) + v(eqn))
wrdata loop_cm_common.txt t
.endc
.end
