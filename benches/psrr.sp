Hoalif supply rejection: differential and common-mode output for a tone on VDD
.include ../spice/hoalif_channel.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1 gmin=1e-10

* channel woken through HOLD, and its fixture; no input drive
XDUT VDD 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD hoalif_channel
.include woken.spice
XFIX 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM hoalif_tb_fixture

.control
set wr_singlescale
set wr_vecnames

* 1 V on VDD alone: the sequencer's DVDD, VCM's source and IREF stay quiet,
* so the outputs read as gains from the analog supply
alter @vdd[acmag] = 1
ac dec 100 10k 10meg
let vdi = v(oip) - v(oin)
let vdq = v(oqp) - v(oqn)
let vcmo = (v(oip) + v(oin) + v(oqp) + v(oqn)) / 4
wrdata psrr.txt vdi vdq vcmo
.endc
.end
