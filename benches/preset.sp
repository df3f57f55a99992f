Hoalif HOLD preset driver loop gain
.option num_threads=1

* bias held in HOLD, its PRE loaded by the four offset loops as in the channel
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VHOLD HOLD 0 {vdd}
VCMREF VCMSRC 0 1.0
RCM VCMSRC VCM 10k
IREFS VDD IREF 5u
RREF VDD IREF 10meg
VSRC SRC 0 0.3
XBIAS VDD 0 IREF EN HOLD VCM REPLICA REPGATE NB PB NBO VREP PRE ENB HOLDB SRC SRC SRC SRC hoalif_bias
XOIP VDD 0 VCM VCM VCM VCM VCM LIP SRC NBO PRE HOLD HOLDB ENB hoalif_offset_loop
XOIN VDD 0 VCM VCM VCM VCM VCM LIN SRC NBO PRE HOLD HOLDB ENB hoalif_offset_loop
XOQP VDD 0 VCM VCM VCM VCM VCM LQP SRC NBO PRE HOLD HOLDB ENB hoalif_offset_loop
XOQN VDD 0 VCM VCM VCM VCM VCM LQN SRC NBO PRE HOLD HOLDB ENB hoalif_offset_loop
CWPRE PRE 0 50f

* load-top regulator, whose switched copy feeds the replica R_L
XTOP VDD 0 VCM PB EN ENB FB VTOP FB REPLICA hoalif_top

* loop break between the driver's output PRE and the replica shunt's gate,
* a series voltage source and a shunt current source, both zero at DC
VPB REPGATE PRE dc 0 ac 0
IPB 0 PRE dc 0 ac 0

.control
op
let xr_error_mv = (v(xbias.xr) - v(vcm)) * 1e3
echo "xr_error_mv = $&xr_error_mv"

* voltage injection, then current injection; the return ratio
* t = (tv tc - 1) / (tv + tc + 2) holds for any load on either side
alter vpb ac = 1
ac dec 50 1k 1g
set voltage_run = $curplot
let vret = v(pre)
let vfwd = v(repgate)
alter vpb ac = 0
alter ipb ac = 1
ac dec 50 1k 1g
let vret = {$voltage_run}.vret
let vfwd = {$voltage_run}.vfwd
let ifwd = -i(vpb)
let iret = 1 - ifwd
let tv = -vret / vfwd
let tc = iret / ifwd
let t = (tv * tc - 1) / (tv + tc + 2)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)

* margin at the first crossing; a second crossing above it voids the margin
meas ac dc_gain_db find t_db at = 1k
meas ac ugf when t_db = 0 fall = 1
meas ac phase_at_ugf find t_deg at = ugf
let after_ugf = 2 * ugf
meas ac late_gain_db max t_db from = $&after_ugf to = 1g
let pm_deg = 180 + phase_at_ugf
if late_gain_db > 0
  let pm_deg = 0
end
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
