Hoalif load-top regulator loop gain
.include ../spice/hoalif_channel.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1 gmin=1e-10

* channel with every loop closed but the regulator's, woken through HOLD
* The loop is broken at the error amplifier's sense input. That input is a
* gate, so the voltage injection alone gives the return ratio.
.subckt hoalif_regulator_probed VDD VSS IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD
XCORE VDD VSS IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD
+ GIP GIN GQP GQN GIP GIN GQP GQN OIP OIN OQP OQN SENSE FB hoalif_channel_regulator
VBREAK SENSE FB dc 0 ac 1
.ends
XDUT VDD 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD hoalif_regulator_probed
.include woken.spice
XFIX 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM hoalif_tb_fixture

.control
set wr_singlescale
set wr_vecnames

echo "vtop_v = $&v(xdut.xcore.vtop)"

* return ratio, zero degrees at low frequency for negative feedback
ac dec 50 10 300meg
let t = -v(xdut.fb) / v(xdut.sense)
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
