Hoalif release from HOLD with 5 mV on one input leg
.include ../spice/hoalif_channel.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1

VDD VDD 0 {vdd}
VDVDD DVDD 0 {vdd}
XDUT VDD 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD hoalif_channel
XFIX 0 NIP IIN IQP IQN OIP OIN OQP OQN VCM hoalif_tb_fixture
IREFS VDD IREF 5u
RREF VDD IREF 10meg

* 5 mV in series with the IP leg
VOSIP NIP IIP dc 5m

* EN high throughout, HOLD released at 2 us, both through kit buffers
VENI ENI 0 {vdd}
VHOLDI HOLDI 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
XBEN ENI 0 0 DVDD DVDD EN sky130_fd_sc_hd__buf_2
XBHOLD HOLDI 0 0 DVDD DVDD HOLD sky130_fd_sc_hd__buf_2

.control
set wr_singlescale
set wr_vecnames
save oip oin oqp oqn hold
tran 10n 40u
let vdi = v(oip) - v(oin)
let vdq = v(oqp) - v(oqn)
let vcm = (v(oip) + v(oin) + v(oqp) + v(oqn)) / 4
wrdata settle_tran.txt vdi vdq vcm
let half_supply = v(hold)[0] / 2
meas tran t_release when v(hold) = $&half_supply fall = 1
echo "t_release = $&t_release" > settle.ref
echo "tolerance = 5e-3" >> settle.ref
.endc
.end
