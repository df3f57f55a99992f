Hoalif AC response: centre frequency, gain, image rejection
.include ../spice/hoalif_channel.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1 gmin=1e-10

* channel woken through HOLD, and its fixture
XDUT VDD 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD hoalif_channel
.include woken.spice
XFIX 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM hoalif_tb_fixture

* quadrature Norton drive, 1 A so that the output reads in ohm
II IIN IIP dc 0 ac 1 0
IQ IQN IQP dc 0 ac 1 -90

.control
set wr_singlescale
set wr_vecnames

* wanted sequence
ac dec 400 100k 20meg
let vdi = v(oip) - v(oin)
wrdata ac_wanted.txt vdi

* image sequence
alter iq acphase = 90
ac dec 400 100k 20meg
let vdi = v(oip) - v(oin)
wrdata ac_image.txt vdi
.endc
.end
