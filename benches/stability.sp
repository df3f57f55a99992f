Hoalif loop stability and kicks
.include ../spice/hoalif_channel.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1 gmin=1e-10

* start Newton near the working state, because the channel also has
* latched solutions (outputs at a rail with the boosters out of range)
.nodeset v(oip)=1.0 v(oin)=1.0 v(oqp)=1.0 v(oqn)=1.0
.nodeset v(iip)=0.3 v(iin)=0.3 v(iqp)=0.3 v(iqn)=0.3 v(xdut.ref)=0.3
.nodeset v(gip)=0.95 v(gin)=0.95 v(gqp)=0.95 v(gqn)=0.95

VDD VDD 0 {vdd}
VDVDD DVDD 0 {vdd}
XDUT VDD 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD
+ GIP GIN GQP GQN BIP BIN BQP BQN EIP EIN EQP EQN hoalif_channel_open
XFIX 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM hoalif_tb_fixture
XLOGIC DVDD 0 EN HOLD hoalif_tb_static
IREFS VDD IREF 5u
RREF VDD IREF 10meg

* loop probes: a series voltage source and a shunt current source at each
* break, both zero at DC, for the two-injection return ratio
VPBIP GIP BIP dc 0 ac 0
VPBIN GIN BIN dc 0 ac 0
VPBQP GQP BQP dc 0 ac 0
VPBQN GQN BQN dc 0 ac 0
IPBIP 0 BIP dc 0 ac 0
IPBIN 0 BIN dc 0 ac 0
IPBQP 0 BQP dc 0 ac 0
IPBQN 0 BQN dc 0 ac 0
VPEIP EIP OIP dc 0 ac 0
VPEIN EIN OIN dc 0 ac 0
VPEQP EQP OQP dc 0 ac 0
VPEQN EQN OQN dc 0 ac 0
IPEIP 0 OIP dc 0 ac 0
IPEIN 0 OIN dc 0 ac 0
IPEQP 0 OQP dc 0 ac 0
IPEQN 0 OQN dc 0 ac 0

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

* Each break is measured twice: the series source drives it while the
* return and forward voltages are taken, then the shunt source drives it while
* the currents into each side are taken. The post script combines them. A
* booster loop returns at its output B and goes forward into the CG gate G;
* an offset loop returns at the channel output O and goes forward into E.

* each booster loop alone
foreach k ip in qp qn
  alter vpb{$k} ac = 1
  ac dec 50 10k 1g
  set voltage_run = $curplot
  let vret = v(b{$k})
  let vfwd = v(g{$k})
  alter vpb{$k} ac = 0
  alter ipb{$k} ac = 1
  ac dec 50 10k 1g
  let vret = {$voltage_run}.vret
  let vfwd = {$voltage_run}.vfwd
  let ifwd = -i(vpb{$k})
  let iret = 1 - ifwd
  alter ipb{$k} ac = 0
  wrdata loop_boost_{$k}.txt vret vfwd iret ifwd
end

* both boosters of each path together
foreach p i q
  alter vpb{$p}p ac = 1
  alter vpb{$p}n ac = 1
  ac dec 50 10k 1g
  set voltage_run = $curplot
  let vret = v(b{$p}p) + v(b{$p}n)
  let vfwd = v(g{$p}p) + v(g{$p}n)
  alter vpb{$p}p ac = 0
  alter vpb{$p}n ac = 0
  alter ipb{$p}p ac = 1
  alter ipb{$p}n ac = 1
  ac dec 50 10k 1g
  let vret = {$voltage_run}.vret
  let vfwd = {$voltage_run}.vfwd
  let ifwd = -(i(vpb{$p}p) + i(vpb{$p}n))
  let iret = 2 - ifwd
  alter ipb{$p}p ac = 0
  alter ipb{$p}n ac = 0
  wrdata loop_boost_{$p}pair.txt vret vfwd iret ifwd
end

* each offset loop alone, the others closed
foreach k ip in qp qn
  alter vpe{$k} ac = 1
  ac dec 50 100 100meg
  set voltage_run = $curplot
  let vret = v(o{$k})
  let vfwd = v(e{$k})
  alter vpe{$k} ac = 0
  alter ipe{$k} ac = 1
  ac dec 50 100 100meg
  let vret = {$voltage_run}.vret
  let vfwd = {$voltage_run}.vfwd
  let ifwd = -i(vpe{$k})
  let iret = 1 - ifwd
  alter ipe{$k} ac = 0
  wrdata loop_cm_{$k}.txt vret vfwd iret ifwd
end

* all four offset loops together, the common mode
foreach k ip in qp qn
  alter vpe{$k} ac = 1
end
ac dec 50 100 100meg
set voltage_run = $curplot
let vret = v(oip) + v(oin) + v(oqp) + v(oqn)
let vfwd = v(eip) + v(ein) + v(eqp) + v(eqn)
foreach k ip in qp qn
  alter vpe{$k} ac = 0
  alter ipe{$k} ac = 1
end
ac dec 50 100 100meg
let vret = {$voltage_run}.vret
let vfwd = {$voltage_run}.vfwd
let ifwd = -(i(vpeip) + i(vpein) + i(vpeqp) + i(vpeqn))
let iret = 4 - ifwd
wrdata loop_cm_common.txt vret vfwd iret ifwd
.endc
.end
