v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset loop, one output} -600 -600 0 0 0.5 0.5 {}
T {nrd and nrs are given the model default 0.14 / W, because the symbol default 0.29 / W doubles the series resistance.} -600 -540 0 0 0.2 0.2 {}
T {The resistors override the symbol format to leave out m=, because an m= on any res_high_po instance makes ngspice double the parasitic capacitance of every poly resistor in the deck.} -600 -510 0 0 0.2 0.2 {}
C {devices/iopin.sym} -500 -460 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -440 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -400 0 0 {name=p3 lab=SENSE}
C {devices/ipin.sym} -500 -380 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -500 -360 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -500 -340 0 0 {name=p6 lab=ROTP}
C {devices/ipin.sym} -500 -320 0 0 {name=p7 lab=ROTN}
C {devices/ipin.sym} -500 -300 0 0 {name=p8 lab=NBO}
C {devices/ipin.sym} -500 -280 0 0 {name=p9 lab=PRE}
C {devices/ipin.sym} -500 -260 0 0 {name=p10 lab=HOLD}
C {devices/ipin.sym} -500 -240 0 0 {name=p11 lab=HOLDB}
C {devices/ipin.sym} -500 -220 0 0 {name=p12 lab=ENB}
C {devices/opin.sym} -380 -400 0 0 {name=p13 lab=LP}
C {devices/opin.sym} -380 -380 0 0 {name=p14 lab=SH}

T {Mirror header} 140 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -480 0 0 {name=MEN W=2 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -480 0 0 {name=l200 lab=ENB}
C {devices/lab_pin.sym} 400 -510 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 400 -450 0 1 {name=l202 lab=MSRC}
C {devices/lab_pin.sym} 400 -480 0 1 {name=l203 lab=VDD}
T {Cuts the mirror off VDD while EN is low. With the shunt gate
pulled down, both pairs would otherwise pass microamps from
the mirror into the pull-down.} 480 -520 0 0 0.2 0.2 {}

T {Mirror load} 140 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPD W=1 L=4 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l1 lab=DIO}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l2 lab=MSRC}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l3 lab=DIO}
N 220 -300 300 -300 {lab=VDD}
C {devices/lab_pin.sym} 300 -300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 560 -300 0 1 {name=MPO W=1 L=4 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 1 {name=l5 lab=DIO}
C {devices/lab_pin.sym} 540 -330 0 0 {name=l6 lab=MSRC}
C {devices/lab_pin.sym} 540 -270 0 0 {name=l7 lab=GATE}
N 540 -300 460 -300 {lab=VDD}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l8 lab=VDD}
T {Mirror load of both pairs, W 1, L 4. At W 8, L 8
its 0.6 pF on DIO, charged at 35 nA a side, left the
common mode still moving at HOLD's release at ss_cold.} 680 -320 0 0 0.2 0.2 {}

T {Main pair, OUT against VCM} 140 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M1 W=4 L=16 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l9 lab=SENSE}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l10 lab=DIO}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l11 lab=TL1}
N 220 -100 300 -100 {lab=VSS}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 -100 0 1 {name=M2 W=4 L=16 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l13 lab=VCM}
C {devices/lab_pin.sym} 540 -130 0 0 {name=l14 lab=GATE}
C {devices/lab_pin.sym} 540 -70 0 0 {name=l15 lab=TL1}
N 540 -100 460 -100 {lab=VSS}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 380 60 0 0 {name=MT1 W=0.5 L=20 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 60 0 0 {name=l17 lab=NBO}
C {devices/lab_pin.sym} 400 30 0 1 {name=l18 lab=TL1}
C {devices/lab_pin.sym} 400 90 0 1 {name=l19 lab=VSS}
N 400 60 480 60 {lab=VSS}
C {devices/lab_pin.sym} 480 60 0 1 {name=l20 lab=VSS}
T {Main tail, mirrored at the current density of the
bias diode. W = 0.5, not 0.42: the kit's 0.42 by 20 um
nfet gives NaN at zero V_DS at ss and 85 C.} 560 40 0 0 0.2 0.2 {}
T {About 20 nA a side in weak inversion
for about 0.5 uS. 16 times the gate area of a W 1,
L 4 pair, which quarters the offset that each
output carries, at its W/L, because a wider pair's
lower V_GS left the output device in triode at sf,
-40 C and 1.62 V.} 140 140 0 0 0.2 0.2 {}

T {Rotation pair, twice the tail} 840 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M3 W=4 L=16 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l21 lab=ROTP}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l22 lab=DIO}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l23 lab=TL2}
N 920 -100 1000 -100 {lab=VSS}
C {devices/lab_pin.sym} 1000 -100 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -100 0 1 {name=M4 W=4 L=16 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -100 0 1 {name=l25 lab=ROTN}
C {devices/lab_pin.sym} 1240 -130 0 0 {name=l26 lab=GATE}
C {devices/lab_pin.sym} 1240 -70 0 0 {name=l27 lab=TL2}
N 1240 -100 1160 -100 {lab=VSS}
C {devices/lab_pin.sym} 1160 -100 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MT2A W=0.5 L=20 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 60 0 0 {name=l29 lab=NBO}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l30 lab=TL2}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l31 lab=VSS}
N 1020 60 1100 60 {lab=VSS}
C {devices/lab_pin.sym} 1100 60 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 60 0 0 {name=MT2B W=0.5 L=20 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 60 0 0 {name=l33 lab=NBO}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l34 lab=TL2}
C {devices/lab_pin.sym} 1280 90 0 1 {name=l35 lab=VSS}
N 1280 60 1360 60 {lab=VSS}
C {devices/lab_pin.sym} 1360 60 0 1 {name=l36 lab=VSS}
T {Rotation tail, two units of the main tail.} 960 140 0 0 0.2 0.2 {}
T {Twice the main tail current, so that
their gm is Q/2 of the main pair's.} 1380 -120 0 0 0.2 0.2 {}

T {Loop capacitor} 1640 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -100 0 0 {name=CL model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -130 0 0 {name=l37 lab=GATE}
C {devices/lab_pin.sym} 1700 -70 0 0 {name=l38 lab=VSS}
T {About 3.9 pF, sets f_u
near 80 kHz.} 1640 -30 0 0 0.2 0.2 {}

T {Preset and power-down} 1940 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=SPP W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l39 lab=HOLDB}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l40 lab=PRE}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l41 lab=GATE}
N 2020 -300 2100 -300 {lab=VDD}
C {devices/lab_pin.sym} 2100 -300 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=SPN W=2 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l43 lab=HOLD}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l44 lab=GATE}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l45 lab=PRE}
N 2020 -100 2100 -100 {lab=VSS}
C {devices/lab_pin.sym} 2100 -100 0 1 {name=l46 lab=VSS}
T {HOLD preset transmission gate. The NMOS is twice as wide
as the PMOS, because at 1.62 V and -40 C the PMOS barely
conducts at PRE and the gate must follow PRE within 0.3 us.} 2160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=SOFF W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l47 lab=ENB}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l48 lab=GATE}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l49 lab=VSS}
N 2020 100 2100 100 {lab=VSS}
C {devices/lab_pin.sym} 2100 100 0 1 {name=l50 lab=VSS}
T {Holds the shunt off while EN is low,
whatever HOLD is.} 2160 80 0 0 0.2 0.2 {}

T {Shunt with degeneration} 2440 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -100 0 0 {name=MSH W=32 L=2 nf=4 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l51 lab=GATE}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l52 lab=SH}
C {devices/lab_pin.sym} 2520 -70 0 1 {name=l53 lab=SDEG}
N 2520 -100 2600 -100 {lab=VSS}
C {devices/lab_pin.sym} 2600 -100 0 1 {name=l54 lab=VSS}
T {Shunt into the CG source. Wide, so that its V_dsat
stays under the V_DS that R_deg leaves at 1.98 V.} 2680 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 60 2 0 {name=RDEG W=1.41 L=50.9 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l55 lab=SDEG}
C {devices/lab_pin.sym} 2520 90 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 2540 60 0 1 {name=l57 lab=VSS}
T {About 12 kohm, 0.17 R_L, which keeps 50 mV of
shunt V_DS margin at ss and 1.98 V.} 2680 40 0 0 0.2 0.2 {}

T {Rotation low-pass of this output} 2940 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -100 2 0 {name=RLP W=0.35 L=550 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 3000 -130 0 1 {name=l58 lab=OUT}
C {devices/lab_pin.sym} 3000 -70 0 1 {name=l59 lab=LP}
C {devices/lab_pin.sym} 3020 -100 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 -100 0 0 {name=CLP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3160 -130 0 0 {name=l61 lab=LP}
C {devices/lab_pin.sym} 3160 -70 0 0 {name=l62 lab=VSS}
T {About 500 kohm and 1 pF, a 300 kHz low-pass
for the rotation input of the other path.} 2940 -10 0 0 0.2 0.2 {}
