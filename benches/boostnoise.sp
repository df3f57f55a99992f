Hoalif booster input-referred noise
.include ../spice/hoalif_channel.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1

* One booster, biased by the bias block as in the channel. The preset replica
* hangs from VDD here, because no load top is needed for the booster's bias.
VDD VDD 0 {vdd}
VDVDD DVDD 0 {vdd}
XBIAS VDD 0 IREF EN HOLD VCM VDD PRE NB PB NBO VREP PRE ENB HOLDB FEED FEED FEED FEED hoalif_bias
VFEED FEED 0 0.3
XLOGIC DVDD 0 EN HOLD hoalif_tb_static
IREFS VDD IREF 5u
RREF VDD IREF 10meg
VCMREF VCMSRC 0 1.0
RCM VCMSRC VCM 10k
XB VDD 0 VREP INN OUT PB ENB hoalif_booster

* The inverting input follows its DC servo, which a 1 F capacitor holds
* still in AC, so the noise input source alone drives it.
ESERVO SERVO 0 vol = 'v(VREP) + 0.01 * (v(HELD) - 0.9)'
RSERVO OUT HELD 1g
CSERVO HELD 0 1
VIN INN SERVO dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
noise v(out) vin lin 3 1.9meg 2.1meg
setplot noise1
let density = inoise_spectrum[1] * 1e9
echo "boost_noise_nv = $&density"
.endc
.end
