Hoalif noise figure against the 10 kohm sources
.include ../spice/hoalif_channel.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1 gmin=1e-10

* channel woken through HOLD, and its fixture
XDUT VDD 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD hoalif_channel
.include woken.spice
XFIX 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM hoalif_tb_fixture
II IIN IIP dc 0 ac 1 0
IQ IQN IQP dc 0 ac 0 0

.control
set wr_singlescale
set wr_vecnames

* output noise of the differential I output
noise v(oip,oin) ii dec 200 1meg 4meg
setplot noise1
wrdata noise_onoise.txt onoise_spectrum

* transimpedance from each path's source
ac dec 200 1meg 4meg
let vdi = v(oip) - v(oin)
wrdata noise_zii.txt vdi
alter ii ac = 0
alter iq ac = 1
ac dec 200 1meg 4meg
let vdi = v(oip) - v(oin)
wrdata noise_zqi.txt vdi
.endc
.end
