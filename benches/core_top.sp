Hoalif load top level at its nominal load
.option num_threads=1

* Bias as in the channel: EN high, VCM through the 10 kohm of its pin, and
* PB from the booster tail diode, fed like the bias block from IREF with the
* channel benches' 10 Mohm. The top's level moves 1.4 mV for each 1 % of PB
* current, so a plain 6 uA diode reads about 6 mV low at ff_cold.
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VENB ENB 0 0
IREF VDD NB 5u
RREF VDD NB 10meg
XNB NB NB 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB PB NB 0 0 sky130_fd_pr__nfet_01v8 L=2 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=25 nf=5 ad=3.625 as=3.625 pd=30.8 ps=30.8
VCMS CMS 0 1.0
RCM CMS VCM 10k

* The four R_L into outputs at VCM, as one 17.5 kohm sink, and the preset
* replica's R_L from the switched copy
.param rl = 70k
VOUT OUT 0 1.0
RLOAD VTOP OUT {rl / 4}
RREPLICA REPLICA OUT {rl}
XTOP VDD 0 VCM PB EN ENB FB VTOP FB REPLICA hoalif_top

.control
op
let top_mv = 1000 * (v(vtop) - v(vcm))
let pass_mv = 1000 * (v(vdd) - v(vtop))
let load_ua = 1e6 * (v(vtop) - v(out)) / 17.5k
echo "top_mv = $&top_mv"
echo "pass_headroom_mv = $&pass_mv"
echo "load_ua = $&load_ua"
.endc
.end
