Hoalif return from the latched states
.include ../spice/hoalif_channel.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1

VDD VDD 0 {vdd}
VDVDD DVDD 0 {vdd}

* channel driven to its outputs at VDD
XHI VDD 0 HIP HIN HQP HQN HOIP HOIN HOQP HOQN HVCM HIREF HEN HHOLD hoalif_channel
XHFIX 0 HIP HIN HQP HQN HOIP HOIN HOQP HOQN HVCM hoalif_tb_fixture
XHLOGIC DVDD 0 HEN HHOLD hoalif_tb_static
IHREF VDD HIREF 5u
RHREF VDD HIREF 10meg
IHI HIN HIP dc 0 sin(0 0.4u 2meg 0 0 0)
IHQ HQN HQP dc 0 sin(0 0.4u 2meg 125n 0 0)

* 10 uA into each CG source for 5 us turns the CG devices off and lifts
* the outputs to VDD, the upper latched state
IHKIP 0 HIP dc 0 pulse(0 10u 1u 10n 10n 5u 1)
IHKIN 0 HIN dc 0 pulse(0 10u 1u 10n 10n 5u 1)
IHKQP 0 HQP dc 0 pulse(0 10u 1u 10n 10n 5u 1)
IHKQN 0 HQN dc 0 pulse(0 10u 1u 10n 10n 5u 1)

* channel driven to its outputs near VSS
XLO VDD 0 LIP LIN LQP LQN LOIP LOIN LOQP LOQN LVCM LIREF LEN LHOLD hoalif_channel
XLFIX 0 LIP LIN LQP LQN LOIP LOIN LOQP LOQN LVCM hoalif_tb_fixture
XLLOGIC DVDD 0 LEN LHOLD hoalif_tb_static
ILREF VDD LIREF 5u
RLREF VDD LIREF 10meg
ILI LIN LIP dc 0 sin(0 0.4u 2meg 0 0 0)
ILQ LQN LQP dc 0 sin(0 0.4u 2meg 125n 0 0)

* 12 uA out of each CG source for 5 us pulls the outputs near VSS, the
* lower latched state
ILKIP LIP 0 dc 0 pulse(0 12u 1u 10n 10n 5u 1)
ILKIN LIN 0 dc 0 pulse(0 12u 1u 10n 10n 5u 1)
ILKQP LQP 0 dc 0 pulse(0 12u 1u 10n 10n 5u 1)
ILKQN LQN 0 dc 0 pulse(0 12u 1u 10n 10n 5u 1)

.control
set wr_singlescale
set wr_vecnames
save vdd hoip hoin hoqp hoqn loip loin loqp loqn xhi.xcore.holdi xlo.xcore.holdi

* EN is high and the HOLD pin low throughout; both pulses end at 6.02 us
tran 5n 45u
let vdh = v(hoip) - v(hoin)
let vch = (v(hoip) + v(hoin) + v(hoqp) + v(hoqn)) / 4
let vdl = v(loip) - v(loin)
let vcl = (v(loip) + v(loin) + v(loqp) + v(loqn)) / 4
wrdata recover_tran.txt vdh vch vdl vcl
* the mean held just before each channel's last internal HOLD ends
let half_supply = v(vdd)[0] / 2
meas tran t_high_release when v(xhi.xcore.holdi) = $&half_supply fall = LAST
meas tran t_low_release when v(xlo.xcore.holdi) = $&half_supply fall = LAST
let t_high_held = t_high_release - 20n
let t_low_held = t_low_release - 20n
meas tran cm_high_held find vch at = $&t_high_held
meas tran cm_low_held find vcl at = $&t_low_held
let cm_hold_high_mv = (cm_high_held - 1.0) * 1e3
let cm_hold_low_mv = (cm_low_held - 1.0) * 1e3
echo "cm_hold_high_mv = $&cm_hold_high_mv"
echo "cm_hold_low_mv = $&cm_hold_low_mv"

echo "t_start = 6.02e-6" > recover_ref.txt
echo "ftone = 2e6" >> recover_ref.txt
echo "vcm = 1.0" >> recover_ref.txt
.endc
.end
