* Hoalif channel held awake by static logic

* start Newton near the working state, because the channel also has
* latched solutions (outputs at a rail with the boosters out of range)
.nodeset v(oip)=1.0 v(oin)=1.0 v(oqp)=1.0 v(oqn)=1.0
.nodeset v(iip)=0.3 v(iin)=0.3 v(iqp)=0.3 v(iqn)=0.3 v(xdut.xcore.ref)=0.3
.nodeset v(xdut.gip)=0.95 v(xdut.gin)=0.95 v(xdut.gqp)=0.95 v(xdut.gqn)=0.95

* supplies, channel, EN high and HOLD low, reference current
VDD VDD 0 {vdd}
VDVDD DVDD 0 {vdd}
XDUT VDD 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD hoalif_channel
XLOGIC DVDD 0 EN HOLD hoalif_tb_static
IREFS VDD IREF 5u
RREF VDD IREF 10meg
