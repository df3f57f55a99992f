Hoalif offset loop crossover
.option num_threads=1

* Bias as in the channel, with 350 nA in the tail diode, HOLD low and the
* rotation inputs balanced at VCM
VDD VDD 0 {vdd}
VHOLD HOLD 0 0
VHOLDB HOLDB 0 {vdd}
VENB ENB 0 0
VPRE PRE 0 0.6
VCM VCM 0 1.0
IBIAS VDD NBO 350n
XNBO NBO NBO 0 0 sky130_fd_pr__nfet_01v8 L=20 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XLOOP VDD 0 SENSE VCM VCM VCM VCM LP SH NBO PRE HOLD HOLDB ENB hoalif_offset_loop

* The shunt sinks from the CG source level, and R_L from the regulated load top
* turns its current into the sensed output. The loop is broken by a series source between the ideal plant
* and the sense gate, where it reads the loop gain exactly.
.param rl = 70k vtop = 1.45
VSH SHDC SH 0
VS SHDC 0 0.37
BPLANT PLANT 0 v = {vtop} - rl * i(vsh)
VDRIVE SENSE PLANT dc 0 ac 1

.control
op
let shunt_ua = 1e6 * i(vsh)
let sense_error_mv = 1000 * (v(sense) - 1.0)
echo "shunt_ua = $&shunt_ua"
echo "sense_error_mv = $&sense_error_mv"
ac dec 100 1k 10meg
let loop = abs(v(plant) / v(sense))
meas ac crossover_hz when loop = 1 fall = 1
let crossover = crossover_hz / 1000
echo "crossover_khz = $&crossover"
.endc
.end
