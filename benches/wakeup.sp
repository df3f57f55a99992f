Hoalif wake-up through the sequencer
.include ../spice/hoalif_channel.spice
.include ../spice/hoalif_seq_drive.spice
.include harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1

* wake at 2.2 us, asleep again only after the record
.param wake_rise = 2.2u wake_fall = 1
.include sequenced.spice

* wanted 2 MHz tone, 0.4 uA; Q starts a quarter period late, so that
* neither tone is non-zero at the operating point
II IIN IIP dc 0 sin(0 0.4u 2meg 0 0 0)
IQ IQN IQP dc 0 sin(0 0.4u 2meg 125n 0 0)

* awake copy, woken through its own HOLD at the start of the record; its
* steady tone and common mode at the end are the final values
XREF VDD 0 RIP RIN RQP RQN ROIP ROIN ROQP ROQN RVCM RIREF REN RHOLD hoalif_channel
XRFIX 0 RIP RIN RQP RQN ROIP ROIN ROQP ROQN RVCM hoalif_tb_fixture
VRENI RENI 0 pwl(0 0 0.2u 0 0.201u {vdd})
VRHOLDI RHOLDI 0 pwl(0 {vdd} 6u {vdd} 6.001u 0)
XRBEN RENI 0 0 DVDD DVDD REN sky130_fd_sc_hd__buf_2
XRBHOLD RHOLDI 0 0 DVDD DVDD RHOLD sky130_fd_sc_hd__buf_2
IRREF VDD RIREF 5u
RRREF VDD RIREF 10meg
IRI RIN RIP dc 0 sin(0 0.4u 2meg 0 0 0)
IRQ RQN RQP dc 0 sin(0 0.4u 2meg 125n 0 0)

* bias held in HOLD with its own load top, whose PRE is the preset's target;
* the capacitor stands in for the four loop capacitors, which set the
* driver's dominant pole
XPSET VDD 0 PIREF REN PHOLD RVCM PREPLICA PPRE PNB PPB PNBO PVREP PPRE PENB PHOLDB PS PS PS PS hoalif_bias
XPTOP VDD 0 RVCM PPB REN PENB PFB PVTOP PFB PREPLICA hoalif_top
CPSET PPRE 0 16p
IPREF VDD PIREF 5u
RPREF VDD PIREF 10meg
VPHOLD PHOLD 0 {vdd}
VPS PS 0 0.3

* replica probes of the CG devices, whose drawn copies cannot be named
.include probes.spice
XCGIP OIP xdut.gip IIP 0 nfet_probe w=20 l=1 nf=2
XCGIN OIN xdut.gin IIN 0 nfet_probe w=20 l=1 nf=2
XCGQP OQP xdut.gqp IQP 0 nfet_probe w=20 l=1 nf=2
XCGQN OQN xdut.gqn IQN 0 nfet_probe w=20 l=1 nf=2

.control
set wr_singlescale
set wr_vecnames

* wake from power-down, no initial conditions
* The co-simulated sequencer runs once a session, so this deck runs no other analysis.
save vdd oip oin oqp oqn roip roin roqp roqn wake ready hold en xdut.xcore.holdi xdut.xcore.pre ppre
+ @m.xcgip.xm.msky130_fd_pr__nfet_01v8[id]
+ @m.xcgin.xm.msky130_fd_pr__nfet_01v8[id]
+ @m.xcgqp.xm.msky130_fd_pr__nfet_01v8[id]
+ @m.xcgqn.xm.msky130_fd_pr__nfet_01v8[id]
tran 5n 45u
let vdi = v(oip) - v(oin)
let vcm = (v(oip) + v(oin) + v(oqp) + v(oqn)) / 4
let vdr = v(roip) - v(roin)
let vcmr = (v(roip) + v(roin) + v(roqp) + v(roqn)) / 4
let wake = v(wake)
let ready = v(ready)
wrdata wakeup_tran.txt wake ready vdi vcm vdr vcmr en hold xdut.xcore.holdi
let supply = v(vdd)[0]
echo "vdd = $&supply" > wakeup_ref.txt
echo "itone = 0.4e-6" >> wakeup_ref.txt
echo "ftone = 2e6" >> wakeup_ref.txt
echo "vcm = 1.0" >> wakeup_ref.txt

* CG currents as the internal HOLD releases
let half_supply = v(vdd)[0] / 2
meas tran t_release when v(xdut.xcore.holdi) = $&half_supply fall = LAST
meas tran icg_ip find @m.xcgip.xm.msky130_fd_pr__nfet_01v8[id] at = $&t_release
meas tran icg_in find @m.xcgin.xm.msky130_fd_pr__nfet_01v8[id] at = $&t_release
meas tran icg_qp find @m.xcgqp.xm.msky130_fd_pr__nfet_01v8[id] at = $&t_release
meas tran icg_qn find @m.xcgqn.xm.msky130_fd_pr__nfet_01v8[id] at = $&t_release
let release_us = t_release * 1e6
let icg_ip_ua = icg_ip * 1e6
let icg_in_ua = icg_in * 1e6
let icg_qp_ua = icg_qp * 1e6
let icg_qn_ua = icg_qn * 1e6
echo "hold_release_us = $&release_us"
echo "icg_ip_ua = $&icg_ip_ua"
echo "icg_in_ua = $&icg_in_ua"
echo "icg_qp_ua = $&icg_qp_ua"
echo "icg_qn_ua = $&icg_qn_ua"

* PRE against its target just before the release, the common mode held,
* and the common mode 1 us after the release against the awake copy's
let t_held = t_release - 20n
let t_after = t_release + 1u
let t_final = 45u - 2u
let pre_error = v(xdut.xcore.pre) - v(ppre)
meas tran pre_error_held find pre_error at = $&t_held
meas tran cm_held find vcm at = $&t_held
meas tran cm_after find vcm at = $&t_after
meas tran cm_final avg vcmr from = $&t_final to = 45u
let pre_error_mv = pre_error_held * 1e3
let cm_hold_mv = (cm_held - 1.0) * 1e3
let cm_release_mv = (cm_after - cm_final) * 1e3
echo "pre_error_mv = $&pre_error_mv"
echo "cm_hold_mv = $&cm_hold_mv"
echo "cm_release_mv = $&cm_release_mv"
.endc
.end
