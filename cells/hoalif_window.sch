v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Window detector} -700 -660 0 0 0.5 0.5 {}
T {nrd and nrs are given the model default 0.14 / W, because the symbol default 0.29 / W doubles the series resistance.} -700 -600 0 0 0.2 0.2 {}
T {The resistors override the symbol format to leave out m=, because an m= on any res_high_po instance makes ngspice double the parasitic capacitance of every poly resistor in the deck.} -700 -570 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -520 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -500 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -480 0 0 {name=p3 lab=REF}
C {devices/ipin.sym} -600 -460 0 0 {name=p4 lab=VREP}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=PB}
C {devices/ipin.sym} -600 -420 0 0 {name=p6 lab=EN}
C {devices/ipin.sym} -600 -400 0 0 {name=p7 lab=ENB}
C {devices/ipin.sym} -600 -380 0 0 {name=p8 lab=HOLD}
C {devices/opin.sym} -480 -360 0 0 {name=p9 lab=HOLDI}

T {High comparator, fires 150 to 185 mV above VREP} -40 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MHT W=4 L=1 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=PB}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=THI}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {1 uA tail from the booster tail bias} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MHA W=8 L=1 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l5 lab=REF}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l6 lab=THI}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l7 lab=DHA}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l8 lab=THI}
T {REF side, weak inversion} 360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MHB W=8 L=1 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l9 lab=VREP}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l10 lab=SHB}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l11 lab=DHB}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l12 lab=THI}
T {VREP side} 660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -60 2 0 {name=RHB W=0.35 L=250 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 0 -90 0 1 {name=l13 lab=THI}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l14 lab=SHB}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l15 lab=VSS}
T {About 240 kohm in the VREP side: the pair
balances at REF = VREP + I R / 2, about 0.13 V, and
MHB's body effect adds about 0.03 V (core_window:
150 to 185 mV over the corners).} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=MHD W=2 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l16 lab=DHA}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l17 lab=DHA}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l19 lab=VSS}
T {mirror diode} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MHO W=2 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l20 lab=DHA}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l21 lab=DHB}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l23 lab=VSS}
T {mirror output, DHB rises above the threshold} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=SHO W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 180 0 0 {name=l24 lab=ENB}
C {devices/lab_pin.sym} 20 150 0 1 {name=l25 lab=DHB}
C {devices/lab_pin.sym} 20 210 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 20 180 0 1 {name=l27 lab=VSS}
T {No fault while EN is low.} 60 220 0 0 0.2 0.2 {}

T {Low comparator, fires 150 to 190 mV below VREP} 1160 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MLT W=4 L=1 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l28 lab=PB}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l30 lab=TLO}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l31 lab=VDD}
T {1 uA tail from the booster tail bias} 1260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MLA W=8 L=1 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l32 lab=REF}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l33 lab=SLA}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l34 lab=DLA}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l35 lab=TLO}
T {REF side} 1560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -300 2 0 {name=RLA W=0.35 L=250 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l36 lab=TLO}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l37 lab=SLA}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l38 lab=VSS}
T {About 240 kohm in the REF side: the pair
balances at REF = VREP - I R / 2, about 0.13 V, and
the body effect adds to it (core_window: 150 to
190 mV below VREP over the corners).} 1860 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=MLB W=8 L=1 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l39 lab=VREP}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l40 lab=TLO}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l41 lab=DLB}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l42 lab=TLO}
T {VREP side, weak inversion} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -60 0 0 {name=MLD W=2 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=l43 lab=DLB}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=l44 lab=DLB}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l46 lab=VSS}
T {mirror diode} 1560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -60 0 0 {name=MLO W=2 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -60 0 0 {name=l47 lab=DLB}
C {devices/lab_pin.sym} 1820 -90 0 1 {name=l48 lab=DLA}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1820 -60 0 1 {name=l50 lab=VSS}
T {mirror output, DLA rises below the threshold} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 180 0 0 {name=SLO W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l51 lab=ENB}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l52 lab=DLA}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l54 lab=VSS}
T {No fault while EN is low.} 1260 220 0 0 0.2 0.2 {}

T {Minimum hold} 2360 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MTC W=1 L=1 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l55 lab=PB}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l57 lab=TIM}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l58 lab=VDD}
T {About 0.6 uA into CT just after a fault: TIM
reaches the Schmitt trigger 4.3 to 5.3 us after the
last fault (core_window), which covers the preset
from either latched state.} 2460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -300 0 0 {name=CT model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -330 0 0 {name=l59 lab=TIM}
C {devices/lab_pin.sym} 2700 -270 0 0 {name=l60 lab=VSS}
T {About 2 pF.} 2760 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -300 0 0 {name=STH W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l61 lab=DHB}
C {devices/lab_pin.sym} 3020 -330 0 1 {name=l62 lab=TIM}
C {devices/lab_pin.sym} 3020 -270 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 3020 -300 0 1 {name=l64 lab=VSS}
T {Either fault empties CT.} 3060 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -60 0 0 {name=STL W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -60 0 0 {name=l65 lab=DLA}
C {devices/lab_pin.sym} 2420 -90 0 1 {name=l66 lab=TIM}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 2420 -60 0 1 {name=l68 lab=VSS}
T {Either fault empties CT.} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -60 0 0 {name=STE W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 -60 0 0 {name=l69 lab=EN}
C {devices/lab_pin.sym} 2720 -90 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l71 lab=TIM}
C {devices/lab_pin.sym} 2720 -60 0 1 {name=l72 lab=VDD}
T {No hold from the timer while EN is low.} 2760 -20 0 0 0.2 0.2 {}

T {Internal HOLD, the pin or the timer} 3560 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=MSA W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l73 lab=TIM}
C {devices/lab_pin.sym} 3620 -330 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 3620 -270 0 1 {name=l75 lab=SCP}
C {devices/lab_pin.sym} 3620 -300 0 1 {name=l76 lab=VDD}
T {Schmitt trigger, TIMB high while the timer runs} 3660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -300 0 0 {name=MSB W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3880 -300 0 0 {name=l77 lab=TIM}
C {devices/lab_pin.sym} 3920 -330 0 1 {name=l78 lab=SCP}
C {devices/lab_pin.sym} 3920 -270 0 1 {name=l79 lab=TIMB}
C {devices/lab_pin.sym} 3920 -300 0 1 {name=l80 lab=VDD}
T {Schmitt trigger} 3960 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -300 0 0 {name=MSC W=0.5 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 -300 0 0 {name=l81 lab=TIMB}
C {devices/lab_pin.sym} 4220 -330 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 4220 -270 0 1 {name=l83 lab=SCP}
C {devices/lab_pin.sym} 4220 -300 0 1 {name=l84 lab=VDD}
T {Schmitt feedback, so that the slow TIM edge
gives one clean HOLD edge and no state in between.} 4260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -60 0 0 {name=MSD W=0.5 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 -60 0 0 {name=l85 lab=TIM}
C {devices/lab_pin.sym} 3620 -90 0 1 {name=l86 lab=SCN}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 3620 -60 0 1 {name=l88 lab=VSS}
T {Schmitt trigger} 3660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -60 0 0 {name=MSE W=0.5 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3880 -60 0 0 {name=l89 lab=TIM}
C {devices/lab_pin.sym} 3920 -90 0 1 {name=l90 lab=TIMB}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l91 lab=SCN}
C {devices/lab_pin.sym} 3920 -60 0 1 {name=l92 lab=VSS}
T {Schmitt trigger} 3960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -60 0 0 {name=MSF W=0.5 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 -60 0 0 {name=l93 lab=TIMB}
C {devices/lab_pin.sym} 4220 -90 0 1 {name=l94 lab=SCN}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 4220 -60 0 1 {name=l96 lab=VSS}
T {Schmitt feedback} 4260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 180 0 0 {name=MNA W=2 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 180 0 0 {name=l97 lab=HOLD}
C {devices/lab_pin.sym} 3620 150 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 3620 210 0 1 {name=l99 lab=HNM}
C {devices/lab_pin.sym} 3620 180 0 1 {name=l100 lab=VDD}
T {NOR, series pull-up} 3660 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 180 0 0 {name=MNB W=2 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3880 180 0 0 {name=l101 lab=TIMB}
C {devices/lab_pin.sym} 3920 150 0 1 {name=l102 lab=HNM}
C {devices/lab_pin.sym} 3920 210 0 1 {name=l103 lab=HOLDN}
C {devices/lab_pin.sym} 3920 180 0 1 {name=l104 lab=VDD}
T {NOR, series pull-up} 3960 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 180 0 0 {name=MNC W=0.5 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 180 0 0 {name=l105 lab=HOLD}
C {devices/lab_pin.sym} 4220 150 0 1 {name=l106 lab=HOLDN}
C {devices/lab_pin.sym} 4220 210 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 4220 180 0 1 {name=l108 lab=VSS}
T {NOR pull-down} 4260 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 420 0 0 {name=MND W=0.5 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 420 0 0 {name=l109 lab=TIMB}
C {devices/lab_pin.sym} 3620 390 0 1 {name=l110 lab=HOLDN}
C {devices/lab_pin.sym} 3620 450 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 3620 420 0 1 {name=l112 lab=VSS}
T {NOR pull-down} 3660 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 420 0 0 {name=MIP W=4 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3880 420 0 0 {name=l113 lab=HOLDN}
C {devices/lab_pin.sym} 3920 390 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 3920 450 0 1 {name=l115 lab=HOLDI}
C {devices/lab_pin.sym} 3920 420 0 1 {name=l116 lab=VDD}
T {drives every HOLD switch} 3960 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 420 0 0 {name=MIN W=2 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 420 0 0 {name=l117 lab=HOLDN}
C {devices/lab_pin.sym} 4220 390 0 1 {name=l118 lab=HOLDI}
C {devices/lab_pin.sym} 4220 450 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 4220 420 0 1 {name=l120 lab=VSS}
T {drives every HOLD switch} 4260 460 0 0 0.2 0.2 {}
