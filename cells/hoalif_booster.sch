v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Booster} -600 -520 0 0 0.5 0.5 {}
T {nrd and nrs are given the model default 0.14 / W, because the symbol default 0.29 / W doubles the series resistance.} -600 -460 0 0 0.2 0.2 {}
T {The resistors override the symbol format to leave out m=, because an m= on any res_high_po instance makes ngspice double the parasitic capacitance of every poly resistor in the deck.} -600 -430 0 0 0.2 0.2 {}
C {devices/iopin.sym} -500 -380 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -360 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -320 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -500 -300 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -500 -280 0 0 {name=p5 lab=PB}
C {devices/ipin.sym} -500 -260 0 0 {name=p6 lab=ENB}
C {devices/opin.sym} -380 -320 0 0 {name=p7 lab=OUT}

T {Tail} 300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -320 0 0 {name=MT W=100 L=1 nf=10 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -320 0 0 {name=l1 lab=PB}
C {devices/lab_pin.sym} 400 -350 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 400 -290 0 1 {name=l3 lab=TAIL}
N 400 -320 480 -320 {lab=VDD}
C {devices/lab_pin.sym} 480 -320 0 1 {name=l4 lab=VDD}
T {About 21 uA, mirrored 4:1 from the bias diode.
Wide so that it needs about 0.1 V.} 680 -340 0 0 0.2 0.2 {}

T {Input pair} 100 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MP W=300 L=1 nf=10 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l5 lab=INP}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l6 lab=TAIL}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l7 lab=DIO}
N 220 -120 300 -120 {lab=TAIL}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l8 lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 560 -120 0 1 {name=MN W=300 L=1 nf=10 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -120 0 1 {name=l9 lab=INN}
C {devices/lab_pin.sym} 540 -150 0 0 {name=l10 lab=TAIL}
C {devices/lab_pin.sym} 540 -90 0 0 {name=l11 lab=OUT}
N 540 -120 460 -120 {lab=TAIL}
C {devices/lab_pin.sym} 460 -120 0 0 {name=l12 lab=TAIL}
T {Wide for gm/Id near weak inversion and for the
low V_SG that the cold fs corner needs.
Wells tied to the tail.} 680 -140 0 0 0.2 0.2 {}

T {Mirror load} 100 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=MD W=16 L=4 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 140 0 0 {name=l13 lab=DIO}
C {devices/lab_pin.sym} 220 110 0 1 {name=l14 lab=DIO}
C {devices/lab_pin.sym} 220 170 0 1 {name=l15 lab=SD}
N 220 140 300 140 {lab=VSS}
C {devices/lab_pin.sym} 300 140 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 140 0 1 {name=MO W=16 L=4 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 140 0 1 {name=l17 lab=DIO}
C {devices/lab_pin.sym} 540 110 0 0 {name=l18 lab=OUT}
C {devices/lab_pin.sym} 540 170 0 0 {name=l19 lab=SO}
N 540 140 460 140 {lab=VSS}
C {devices/lab_pin.sym} 460 140 0 0 {name=l20 lab=VSS}
T {Long and degenerated so that its noise
stays below the pair's.} 680 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 300 2 0 {name=RD W=1.41 L=85.07 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 220 270 0 1 {name=l21 lab=SD}
C {devices/lab_pin.sym} 220 330 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 240 300 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 300 2 0 {name=RO W=1.41 L=85.07 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 540 270 0 1 {name=l24 lab=SO}
C {devices/lab_pin.sym} 540 330 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 560 300 0 1 {name=l26 lab=VSS}
T {About 20 kohm of degeneration, 0.2 V at 10 uA. W = 16 keeps the
diode low enough that the reference-side input device stays out of
triode at ss, 85 C and 1.62 V, where W = 8 left it 10 mV short.} 680 280 0 0 0.2 0.2 {}

T {Compensation} 1040 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1100 0 2 0 {name=RZ W=1.41 L=97.5 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l27 lab=OUT}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l28 lab=CZ}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l29 lab=VSS}
T {About 22.7 kohm, a lead zero
near 3.4 MHz with CC.} 1200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 140 0 0 {name=CC model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 110 0 0 {name=l30 lab=CZ}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l31 lab=VSS}
T {About 2.05 pF. Without lead capacitors across R_X the CG
sources carry less capacitance, so two boosters of a path
broken together keep 49 degrees at ff, -40 C. More gain at
2 MHz brings the CG current split closer to one at ss_hot.} 1200 120 0 0 0.2 0.2 {}

T {Power-down} 1440 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MPD W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l32 lab=ENB}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l34 lab=VSS}
N 1520 0 1600 0 {lab=VSS}
C {devices/lab_pin.sym} 1600 0 0 1 {name=l35 lab=VSS}
T {Pulls the CG gate off
in power-down.} 1440 60 0 0 0.2 0.2 {}
