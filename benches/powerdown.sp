Hoalif power-down current after a wake
.include ../spice/hoalif_channel.spice
.include ../spice/hoalif_seq_drive.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1

* awake from 2.2 us to 10 us, EN low from about 12 us
.param wake_rise = 2.2u wake_fall = 10u
.include sequenced.spice

.control
set wr_singlescale
set wr_vecnames
save vdd en i(vdd) i(vrefsup)
tran 10n 34.5u
let idd = -i(vdd)
let iref = -i(vrefsup)
wrdata supply_tran.txt idd iref
.endc
.end
