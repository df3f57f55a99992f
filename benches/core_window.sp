Hoalif window detector trip points and hold time
.option num_threads=1

* Bias as in the channel: EN high, HOLD low, VREP at its working level at tt,
* and PB from the booster tail diode fed like the bias block from IREF
.param vrep = 0.28
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VENB ENB 0 0
VHOLD HOLD 0 0
VVREP VREP 0 {vrep}
IREF VDD NB 5u
RREF VDD NB 10meg
XNB NB NB 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB PB NB 0 0 sky130_fd_pr__nfet_01v8 L=2 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=25 nf=5 ad=3.625 as=3.625 pd=30.8 ps=30.8

* REF ramps at 1 mV/us from VREP up by 0.25 V, down to 0.25 V below VREP and
* back, then steps 0.25 V out of the window for 20 us, above and then below
VREF REF 0 pwl(0 {vrep} 20u {vrep} 270u {vrep + 0.25} 770u {vrep - 0.25} 1020u {vrep}
+ 1100u {vrep} 1100.01u {vrep + 0.25} 1120u {vrep + 0.25} 1120.01u {vrep}
+ 1160u {vrep} 1160.01u {vrep - 0.25} 1180u {vrep - 0.25} 1180.01u {vrep})
XWIN VDD 0 REF VREP PB EN ENB HOLD HOLDI hoalif_window

* HOLDI as a fraction of the supply
BLEVEL LEVEL 0 v = v(holdi) / v(vdd)

.control
save ref vrep level
tran 20n 1220u

* trip points, where HOLDI rises on the ramp
meas tran vrep_v find v(vrep) at = 10u
meas tran upper_s when v(level) = 0.5 rise = 1 td = 20u
meas tran lower_s when v(level) = 0.5 rise = 2 td = 20u
meas tran ref_upper_v find v(ref) at = upper_s
meas tran ref_lower_v find v(ref) at = lower_s

* HOLDI's edges after each step
meas tran rise_high_s when v(level) = 0.5 rise = 1 td = 1100u
meas tran fall_high_s when v(level) = 0.5 fall = 1 td = 1120u
meas tran rise_low_s when v(level) = 0.5 rise = 1 td = 1160u
meas tran fall_low_s when v(level) = 0.5 fall = 1 td = 1180u

let upper_mv = 1000 * (ref_upper_v - vrep_v)
let lower_mv = 1000 * (vrep_v - ref_lower_v)
let delay_high_us = 1e6 * (rise_high_s - 1100u)
let hold_high_us = 1e6 * (fall_high_s - 1120u)
let delay_low_us = 1e6 * (rise_low_s - 1160u)
let hold_low_us = 1e6 * (fall_low_s - 1180u)
echo "upper_trip_mv = $&upper_mv"
echo "lower_trip_mv = $&lower_mv"
echo "hold_delay_high_us = $&delay_high_us"
echo "hold_time_high_us = $&hold_high_us"
echo "hold_delay_low_us = $&delay_low_us"
echo "hold_time_low_us = $&hold_low_us"
.endc
.end
