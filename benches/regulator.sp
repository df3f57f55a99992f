Hoalif load-top regulator loop gain
.include ../spice/hoalif_channel.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1 gmin=1e-10

* start Newton near the working state, because the channel also has
* latched solutions (outputs at a rail with the boosters out of range)
.nodeset v(oip)=1.0 v(oin)=1.0 v(oqp)=1.0 v(oqn)=1.0
.nodeset v(iip)=0.3 v(iin)=0.3 v(iqp)=0.3 v(iqn)=0.3 v(xdut.ref)=0.3
.nodeset v(gip)=0.95 v(gin)=0.95 v(gqp)=0.95 v(gqn)=0.95

* channel with every loop closed but the regulator's, EN high and HOLD low
VDD VDD 0 {vdd}
VDVDD DVDD 0 {vdd}
XDUT VDD 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD
+ GIP GIN GQP GQN GIP GIN GQP GQN OIP OIN OQP OQN SENSE FB hoalif_channel_regulator
XLOGIC DVDD 0 EN HOLD hoalif_tb_static
IREFS VDD IREF 5u
RREF VDD IREF 10meg
XFIX 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM hoalif_tb_fixture

* Break the loop at the error amplifier's sense input. That input is a gate, so the
* voltage injection alone gives the return ratio.
VBREAK SENSE FB dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* fall back on a 200 us pseudo-transient when Newton fails, long enough for
* the offset loops to settle; ngspice's default 10 us stops short of them
optran 1 1 1 50n 200u 0
op
let vcm_op = (v(oip) + v(oin) + v(oqp) + v(oqn)) / 4
echo "vcm_op = $&vcm_op"
echo "vtop_v = $&v(xdut.vtop)"
let deviation = vector(4)
let deviation[0] = abs(v(oip) - 1.0)
let deviation[1] = abs(v(oin) - 1.0)
let deviation[2] = abs(v(oqp) - 1.0)
let deviation[3] = abs(v(oqn) - 1.0)
let out_error_mv = 1000 * vecmax(deviation)
echo "out_error_mv = $&out_error_mv"

* return ratio, zero degrees at low frequency for negative feedback
ac dec 50 10 300meg
let t = -v(fb) / v(sense)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac loop_gain_db find t_db at = 100
meas ac loop_phase_low_deg find t_deg at = 100
meas ac fu_hz when t_db = 0 cross = 1
meas ac phase_fu_deg find t_deg at = fu_hz
meas ac f180_hz when t_deg = -180 cross = 1
meas ac gain_180_db find t_db at = f180_hz
let pm_deg = 180 + phase_fu_deg
let fu_khz = fu_hz / 1000
let gm_db = -gain_180_db
echo "pm_deg = $&pm_deg"
echo "fu_khz = $&fu_khz"
echo "gm_db = $&gm_db"
.endc
.end
