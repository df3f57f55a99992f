v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Regulated load top} -700 -660 0 0 0.5 0.5 {}
T {nrd and nrs are given the model default 0.14 / W, because the symbol default 0.29 / W doubles the series resistance.} -700 -600 0 0 0.2 0.2 {}
T {The resistors override the symbol format to leave out m=, because an m= on any res_high_po instance makes ngspice double the parasitic capacitance of every poly resistor in the deck.} -700 -570 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -520 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -500 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -460 0 0 {name=p3 lab=VCM}
C {devices/ipin.sym} -600 -440 0 0 {name=p4 lab=PB}
C {devices/ipin.sym} -600 -420 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=ENB}
C {devices/ipin.sym} -600 -380 0 0 {name=p7 lab=SENSE}
C {devices/opin.sym} -480 -460 0 0 {name=p8 lab=VTOP}
C {devices/opin.sym} -480 -440 0 0 {name=p9 lab=FB}
C {devices/opin.sym} -480 -420 0 0 {name=p10 lab=REPLICA}
T {SENSE is tied to FB in the channel. It is a port of its own so that a testbench can break the loop.} -700 -340 0 0 0.2 0.2 {}

T {Error amplifier} -40 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MAP W=4 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l1 lab=SENSE}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l2 lab=MIRROR}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l3 lab=TAIL}
N 20 -160 100 -160 {lab=VSS}
C {devices/lab_pin.sym} 100 -160 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 1 {name=MAN W=4 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l5 lab=VCM}
C {devices/lab_pin.sym} 280 -190 0 0 {name=l6 lab=GATE}
C {devices/lab_pin.sym} 280 -130 0 0 {name=l7 lab=TAIL}
N 280 -160 200 -160 {lab=VSS}
C {devices/lab_pin.sym} 200 -160 0 0 {name=l8 lab=VSS}
T {Input pair at 0.4 uA a side, long for a low offset.
The feedback input drives the diode side, so a
rising VTOP turns the pass device down.} 380 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MAL W=2 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l9 lab=MIRROR}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l10 lab=HEAD}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l11 lab=MIRROR}
N 20 -300 100 -300 {lab=VDD}
C {devices/lab_pin.sym} 100 -300 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 1 {name=MAM W=2 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l13 lab=MIRROR}
C {devices/lab_pin.sym} 280 -330 0 0 {name=l14 lab=HEAD}
C {devices/lab_pin.sym} 280 -270 0 0 {name=l15 lab=GATE}
N 280 -300 200 -300 {lab=VDD}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l16 lab=VDD}
T {Mirror load, long for matching.} 380 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -440 0 0 {name=MAH W=4 L=0.5 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 130 -440 0 0 {name=l17 lab=ENB}
C {devices/lab_pin.sym} 170 -470 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 170 -410 0 1 {name=l19 lab=HEAD}
N 170 -440 250 -440 {lab=VDD}
C {devices/lab_pin.sym} 250 -440 0 1 {name=l20 lab=VDD}
T {Cuts the amplifier off VDD while EN is low. With the pass
gate pulled down, the pair would otherwise pass about
20 uA from the mirror into the pull-down.} 230 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 -20 0 0 {name=MAT W=2 L=4 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 130 -20 0 0 {name=l21 lab=BIAS}
C {devices/lab_pin.sym} 170 -50 0 1 {name=l22 lab=TAIL}
C {devices/lab_pin.sym} 170 10 0 1 {name=l23 lab=VSS}
N 170 -20 250 -20 {lab=VSS}
C {devices/lab_pin.sym} 250 -20 0 1 {name=l24 lab=VSS}
T {Tail, a copy of the bias diode MTD, about 0.75 uA.} 230 -40 0 0 0.2 0.2 {}
T {Pass device} 840 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MPASS W=240 L=0.35 nf=24 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l25 lab=GATE}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l27 lab=VTOP}
N 920 -300 1000 -300 {lab=VDD}
C {devices/lab_pin.sym} 1000 -300 0 1 {name=l28 lab=VDD}
T {Wide and short, so that with VTOP at 1.49 V at 1.62 V
and 85 C (about 35 uA, near weak inversion) it keeps
50 mV above V_dsat. W 80 at L 0.5 kept 25 mV.} 1000 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -120 2 0 {name=RMIL W=1.41 L=20 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 900 -150 0 1 {name=l29 lab=GATE}
C {devices/lab_pin.sym} 900 -90 0 1 {name=l30 lab=MILLER}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 20 0 0 {name=CMIL model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -10 0 0 {name=l32 lab=MILLER}
C {devices/lab_pin.sym} 900 50 0 0 {name=l33 lab=VTOP}
T {Miller capacitor, 1.25 pF with 4.7 kohm. It sets
the crossover near 1 MHz, far above the 80 kHz
of the offset loops that it sits in series with.} 1000 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=SPASS W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 160 0 0 {name=l34 lab=ENB}
C {devices/lab_pin.sym} 920 130 0 1 {name=l35 lab=GATE}
C {devices/lab_pin.sym} 920 190 0 1 {name=l36 lab=VSS}
N 920 160 1000 160 {lab=VSS}
C {devices/lab_pin.sym} 1000 160 0 1 {name=l37 lab=VSS}
T {Turns the pass device fully on while EN is low,
so that the outputs rest at VDD as before.} 1000 140 0 0 0.2 0.2 {}
T {Replica of the load top} 1640 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1700 -360 2 0 {name=RREP1 W=1.41 L=343 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 1700 -390 0 1 {name=l38 lab=VTOP}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=l39 lab=REP1}
C {devices/lab_pin.sym} 1720 -360 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 -260 2 0 {name=RREP2 W=1.41 L=343 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 1700 -290 0 1 {name=l41 lab=REP1}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l42 lab=REP2}
C {devices/lab_pin.sym} 1720 -260 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 -160 2 0 {name=RREP3 W=1.41 L=343 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 1700 -190 0 1 {name=l44 lab=REP2}
C {devices/lab_pin.sym} 1700 -130 0 1 {name=l45 lab=REP3}
C {devices/lab_pin.sym} 1720 -160 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 -60 2 0 {name=RREP4 W=1.41 L=343 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 1700 -90 0 1 {name=l47 lab=REP3}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l48 lab=FB}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l49 lab=VSS}
T {Four segments of 80 kohm. VTOP - VCM is their
current times 320 kohm, so it follows only
resistor ratios.} 1780 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -160 2 0 {name=RFIX W=0.35 L=3760 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 2100 -190 0 1 {name=l50 lab=FB}
C {devices/lab_pin.sym} 2100 -130 0 1 {name=l51 lab=FIXED}
C {devices/lab_pin.sym} 2120 -160 0 1 {name=l52 lab=VSS}
T {About 3.8 Mohm. VCM across it gives the fixed part
of VTOP - VCM, about 85 mV. Narrow to save area,
which costs about 3 % of ratio tracking.} 2180 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=SFIX W=1 L=0.5 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l53 lab=EN}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l54 lab=FIXED}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l55 lab=VSS}
N 2120 0 2200 0 {lab=VSS}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l56 lab=VSS}
T {Opens the fixed part while EN is low, when
VTOP sits at VDD. Long, for its leakage at 85 C.} 2180 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 160 0 0 {name=SREP W=20 L=0.5 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 160 0 0 {name=l57 lab=ENB}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l58 lab=VTOP}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l59 lab=REPLICA}
N 2120 160 2200 160 {lab=VDD}
C {devices/lab_pin.sym} 2200 160 0 1 {name=l60 lab=VDD}
T {Feeds the preset replica R_L in the bias block, and opens
while EN is low, when that replica is held at VSS. Wide, so
that its 0.6 kohm costs the replica under 1 % of its current.} 2180 140 0 0 0.2 0.2 {}
T {Temperature part} 2640 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=MTS W=3.125 L=1 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l61 lab=PB}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l63 lab=BIAS}
N 2720 -300 2800 -300 {lab=VDD}
C {devices/lab_pin.sym} 2800 -300 0 1 {name=l64 lab=VDD}
T {0.75 uA from the booster tail bias into the
diode MTD, which also sets the amplifier tail.} 2800 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -160 0 0 {name=MTD W=2 L=4 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 -160 0 0 {name=l65 lab=BIAS}
C {devices/lab_pin.sym} 2720 -190 0 1 {name=l66 lab=BIAS}
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l67 lab=VSS}
N 2720 -160 2800 -160 {lab=VSS}
C {devices/lab_pin.sym} 2800 -160 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -160 0 1 {name=MTO W=16 L=4 nf=8 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -160 0 1 {name=l69 lab=BIAS}
C {devices/lab_pin.sym} 2980 -190 0 0 {name=l70 lab=FB}
C {devices/lab_pin.sym} 2980 -130 0 0 {name=l71 lab=DEGEN}
N 2980 -160 2900 -160 {lab=VSS}
C {devices/lab_pin.sym} 2900 -160 0 0 {name=l72 lab=VSS}
T {Eight fingers of MTD in weak inversion. Their
delta V_GS across RTMP makes a current that
rises with temperature, and RREP turns it into
about 0.36 V of VTOP - VCM at 27 C.} 3080 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 0 2 0 {name=RTMP W=1.41 L=320 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 3000 -30 0 1 {name=l73 lab=DEGEN}
C {devices/lab_pin.sym} 3000 30 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l75 lab=VSS}
T {About 75 kohm, the same width as RREP so that
the ratio tracks.} 3080 -20 0 0 0.2 0.2 {}
