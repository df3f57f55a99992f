v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} -700 -660 0 0 0.5 0.5 {}
T {nrd and nrs are given the model default 0.14 / W, because the symbol default 0.29 / W doubles the series resistance.} -700 -600 0 0 0.2 0.2 {}
T {The resistors override the symbol format to leave out m=, because an m= on any res_high_po instance makes ngspice double the parasitic capacitance of every poly resistor in the deck.} -700 -570 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -520 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -500 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -460 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -600 -440 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -600 -420 0 0 {name=p5 lab=HOLD}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=VCM}
C {devices/opin.sym} -480 -460 0 0 {name=p7 lab=NB}
C {devices/opin.sym} -480 -440 0 0 {name=p8 lab=PB}
C {devices/opin.sym} -480 -420 0 0 {name=p9 lab=NBO}
C {devices/opin.sym} -480 -400 0 0 {name=p10 lab=VREP}
C {devices/opin.sym} -480 -380 0 0 {name=p11 lab=PRE}
C {devices/opin.sym} -480 -360 0 0 {name=p12 lab=ENB}
C {devices/opin.sym} -480 -340 0 0 {name=p13 lab=HOLDB}
C {devices/ipin.sym} -600 -380 0 0 {name=p14 lab=VTOP}

T {Control inverters} -40 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=IEP W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=EN}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=ENB}
N 20 -300 100 -300 {lab=VDD}
C {devices/lab_pin.sym} 100 -300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=IEN W=0.5 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l5 lab=EN}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l6 lab=ENB}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l7 lab=VSS}
N 20 -160 100 -160 {lab=VSS}
C {devices/lab_pin.sym} 100 -160 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=IHP W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l9 lab=HOLD}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l11 lab=HOLDB}
N 320 -300 400 -300 {lab=VDD}
C {devices/lab_pin.sym} 400 -300 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=IHN W=0.5 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l13 lab=HOLD}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l14 lab=HOLDB}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l15 lab=VSS}
N 320 -160 400 -160 {lab=VSS}
C {devices/lab_pin.sym} 400 -160 0 1 {name=l16 lab=VSS}
T {EN and HOLD inverters, minimum size.} -40 -90 0 0 0.2 0.2 {}

T {Reference diode, 5 uA} 640 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -160 0 0 {name=M0 W=10 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l17 lab=IREF}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l18 lab=IREF}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l19 lab=VSS}
N 720 -160 800 -160 {lab=VSS}
C {devices/lab_pin.sym} 800 -160 0 1 {name=l20 lab=VSS}
T {IREF diode, 5 uA.} 640 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 0 {name=SW0 W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l21 lab=ENB}
C {devices/lab_pin.sym} 1020 -190 0 1 {name=l22 lab=IREF}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l23 lab=VSS}
N 1020 -160 1100 -160 {lab=VSS}
C {devices/lab_pin.sym} 1100 -160 0 1 {name=l24 lab=VSS}
T {Pulls the reference off
while EN is low.} 940 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=SNB W=2 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l25 lab=EN}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l26 lab=IREF}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l27 lab=NB}
N 1320 -300 1400 -300 {lab=VSS}
C {devices/lab_pin.sym} 1400 -300 0 1 {name=l28 lab=VSS}
T {NB pass switch.} 1460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -160 0 0 {name=SNB0 W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -160 0 0 {name=l29 lab=ENB}
C {devices/lab_pin.sym} 1320 -190 0 1 {name=l30 lab=NB}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l31 lab=VSS}
N 1320 -160 1400 -160 {lab=VSS}
C {devices/lab_pin.sym} 1400 -160 0 1 {name=l32 lab=VSS}
T {NB pull-down
while EN is low.} 1240 -90 0 0 0.2 0.2 {}

T {Booster tail bias, 6 uA into a quarter-size diode} 1740 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MB2 W=25 L=1 nf=5 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l33 lab=PB}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l35 lab=PB}
N 1820 -300 1900 -300 {lab=VDD}
C {devices/lab_pin.sym} 1900 -300 0 1 {name=l36 lab=VDD}
T {Booster tail diode, a quarter of each tail.} 1740 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -160 0 0 {name=MB1 W=12 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -160 0 0 {name=l37 lab=NB}
C {devices/lab_pin.sym} 1820 -190 0 1 {name=l38 lab=PB}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l39 lab=VSS}
N 1820 -160 1900 -160 {lab=VSS}
C {devices/lab_pin.sym} 1900 -160 0 1 {name=l40 lab=VSS}
T {6 uA into the booster tail diode.} 1740 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=SPB W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l41 lab=EN}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l43 lab=PB}
N 2120 -300 2200 -300 {lab=VDD}
C {devices/lab_pin.sym} 2200 -300 0 1 {name=l44 lab=VDD}
T {Pulls PB to VDD
while EN is low.} 2040 -220 0 0 0.2 0.2 {}

T {Offset transconductor bias} 2540 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=MO2 W=2 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l45 lab=NBOP}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l47 lab=NBOP}
N 2620 -300 2700 -300 {lab=VDD}
C {devices/lab_pin.sym} 2700 -300 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -160 0 0 {name=MO1 W=0.42 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -160 0 0 {name=l49 lab=NB}
C {devices/lab_pin.sym} 2620 -190 0 1 {name=l50 lab=NBOP}
C {devices/lab_pin.sym} 2620 -130 0 1 {name=l51 lab=VSS}
N 2620 -160 2700 -160 {lab=VSS}
C {devices/lab_pin.sym} 2700 -160 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -300 0 1 {name=MO3 W=2 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -300 0 1 {name=l53 lab=NBOP}
C {devices/lab_pin.sym} 2940 -330 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 2940 -270 0 0 {name=l55 lab=NBO}
N 2940 -300 2860 -300 {lab=VDD}
C {devices/lab_pin.sym} 2860 -300 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -160 0 1 {name=MO0 W=2.5 L=20 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -160 0 1 {name=l57 lab=NBO}
C {devices/lab_pin.sym} 2940 -190 0 0 {name=l58 lab=NBO}
C {devices/lab_pin.sym} 2940 -130 0 0 {name=l59 lab=VSS}
N 2940 -160 2860 -160 {lab=VSS}
C {devices/lab_pin.sym} 2860 -160 0 0 {name=l60 lab=VSS}
T {200 nA bias for the tails of
the offset transconductors.} 2540 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -160 0 0 {name=SNBO W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 -160 0 0 {name=l61 lab=ENB}
C {devices/lab_pin.sym} 3220 -190 0 1 {name=l62 lab=NBO}
C {devices/lab_pin.sym} 3220 -130 0 1 {name=l63 lab=VSS}
N 3220 -160 3300 -160 {lab=VSS}
C {devices/lab_pin.sym} 3300 -160 0 1 {name=l64 lab=VSS}
T {NBO pull-down
while EN is low.} 3140 -230 0 0 0.2 0.2 {}

T {Hold reference replica, VCM - Vgs - delta} 3640 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -300 0 0 {name=SRP W=4 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3680 -300 0 0 {name=l65 lab=ENB}
C {devices/lab_pin.sym} 3720 -330 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 3720 -270 0 1 {name=l67 lab=DRP}
N 3720 -300 3800 -300 {lab=VDD}
C {devices/lab_pin.sym} 3800 -300 0 1 {name=l68 lab=VDD}
T {Replica follower supply switch.} 3860 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -160 0 0 {name=MRF W=20 L=1 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3680 -160 0 0 {name=l69 lab=VCM}
C {devices/lab_pin.sym} 3720 -190 0 1 {name=l70 lab=DRP}
C {devices/lab_pin.sym} 3720 -130 0 1 {name=l71 lab=FRP}
N 3720 -160 3800 -160 {lab=VSS}
C {devices/lab_pin.sym} 3800 -160 0 1 {name=l72 lab=VSS}
T {Replica follower,
as in the load.} 3860 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -20 0 0 {name=MRK W=20 L=2 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3680 -20 0 0 {name=l73 lab=NB}
C {devices/lab_pin.sym} 3720 -50 0 1 {name=l74 lab=FRP}
C {devices/lab_pin.sym} 3720 10 0 1 {name=l75 lab=VSS}
N 3720 -20 3800 -20 {lab=VSS}
C {devices/lab_pin.sym} 3800 -20 0 1 {name=l76 lab=VSS}
T {Replica sink,
as in the load.} 3860 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4260 -160 2 0 {name=RRD W=1 L=39 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 4260 -190 0 1 {name=l77 lab=FRP}
C {devices/lab_pin.sym} 4260 -130 0 1 {name=l78 lab=VREP}
C {devices/lab_pin.sym} 4280 -160 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4240 -20 0 0 {name=MRD W=5 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -20 0 0 {name=l80 lab=NB}
C {devices/lab_pin.sym} 4260 -50 0 1 {name=l81 lab=VREP}
C {devices/lab_pin.sym} 4260 10 0 1 {name=l82 lab=VSS}
N 4260 -20 4340 -20 {lab=VSS}
C {devices/lab_pin.sym} 4340 -20 0 1 {name=l83 lab=VSS}
T {12.5 kohm and the delta sink
replicate the delta shift of the divider.} 4400 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4240 120 0 0 {name=SVR W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 120 0 0 {name=l400 lab=ENB}
C {devices/lab_pin.sym} 4260 90 0 1 {name=l401 lab=VREP}
C {devices/lab_pin.sym} 4260 150 0 1 {name=l402 lab=VSS}
N 4260 120 4340 120 {lab=VSS}
C {devices/lab_pin.sym} 4340 120 0 1 {name=l403 lab=VSS}
T {Holds the replica at VSS while EN is low.} 4400 110 0 0 0.2 0.2 {}

T {Hold preset, replica load into a replica shunt held at VCM} 4840 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -300 0 0 {name=SPR W=2 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4880 -300 0 0 {name=l84 lab=ENB}
C {devices/lab_pin.sym} 4920 -330 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 4920 -270 0 1 {name=l86 lab=DPR}
N 4920 -300 5000 -300 {lab=VDD}
C {devices/lab_pin.sym} 5000 -300 0 1 {name=l87 lab=VDD}
T {Preset replica supply switch.} 5060 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4920 -160 2 0 {name=RLR W=0.35 L=69.6 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 4920 -190 0 1 {name=l88 lab=VTOP}
C {devices/lab_pin.sym} 4920 -130 0 1 {name=l89 lab=XR}
C {devices/lab_pin.sym} 4940 -160 0 1 {name=l90 lab=VSS}
T {Replica R_L, from the regulated top.} 5060 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -20 0 0 {name=MSR W=32 L=2 nf=4 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4880 -20 0 0 {name=l91 lab=PRE}
C {devices/lab_pin.sym} 4920 -50 0 1 {name=l92 lab=XR}
C {devices/lab_pin.sym} 4920 10 0 1 {name=l93 lab=SRD}
N 4920 -20 5000 -20 {lab=VSS}
C {devices/lab_pin.sym} 5000 -20 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4920 120 2 0 {name=RDR W=1 L=56 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 4920 90 0 1 {name=l95 lab=SRD}
C {devices/lab_pin.sym} 4920 150 0 1 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 4940 120 0 1 {name=l97 lab=VSS}
T {Replica of the shunt and its degeneration.
The OTA sets its gate, the HOLD preset, so that
its drain XR sits at VCM: the replica R_L then
carries (VDD - VCM) / R_L at every corner.} 5060 0 0 0 0.2 0.2 {}

T {Preset OTA} 5640 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 -20 0 0 {name=MOA W=2 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5680 -20 0 0 {name=l500 lab=XR}
C {devices/lab_pin.sym} 5720 -50 0 1 {name=l501 lab=OAD}
C {devices/lab_pin.sym} 5720 10 0 1 {name=l502 lab=OAT}
C {devices/lab_pin.sym} 5720 -20 0 1 {name=l503 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6000 -20 0 1 {name=MOB W=2 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 -20 0 1 {name=l504 lab=VCM}
C {devices/lab_pin.sym} 5980 -50 0 0 {name=l505 lab=PRE}
C {devices/lab_pin.sym} 5980 10 0 0 {name=l506 lab=OAT}
C {devices/lab_pin.sym} 5980 -20 0 0 {name=l507 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5840 120 0 0 {name=MOT W=1 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 120 0 0 {name=l508 lab=NB}
C {devices/lab_pin.sym} 5860 90 0 1 {name=l509 lab=OAT}
C {devices/lab_pin.sym} 5860 150 0 1 {name=l510 lab=VSS}
C {devices/lab_pin.sym} 5860 120 0 1 {name=l511 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -300 0 0 {name=MOP W=2 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5680 -300 0 0 {name=l512 lab=OAD}
C {devices/lab_pin.sym} 5720 -330 0 1 {name=l513 lab=VDD}
C {devices/lab_pin.sym} 5720 -270 0 1 {name=l514 lab=OAD}
C {devices/lab_pin.sym} 5720 -300 0 1 {name=l515 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -300 0 1 {name=MOQ W=2 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 -300 0 1 {name=l516 lab=OAD}
C {devices/lab_pin.sym} 5980 -330 0 0 {name=l517 lab=VDD}
C {devices/lab_pin.sym} 5980 -270 0 0 {name=l518 lab=PRE}
C {devices/lab_pin.sym} 5980 -300 0 0 {name=l519 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5700 300 0 0 {name=SPD W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5680 300 0 0 {name=l540 lab=ENB}
C {devices/lab_pin.sym} 5720 270 0 1 {name=l541 lab=PRE}
C {devices/lab_pin.sym} 5720 330 0 1 {name=l542 lab=VSS}
C {devices/lab_pin.sym} 5720 300 0 1 {name=l543 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6000 300 0 0 {name=SXR W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5980 300 0 0 {name=l544 lab=ENB}
C {devices/lab_pin.sym} 6020 270 0 1 {name=l545 lab=XR}
C {devices/lab_pin.sym} 6020 330 0 1 {name=l546 lab=VSS}
C {devices/lab_pin.sym} 6020 300 0 1 {name=l547 lab=VSS}
T {Hold PRE and XR at VSS while EN is low.} 6100 290 0 0 0.2 0.2 {}
T {0.5 uA five-transistor OTA. PRE rises while XR is
above VCM; the replica gate and, during HOLD, the
loop capacitors set its dominant pole.} 6100 -120 0 0 0.2 0.2 {}

T {Delta current of R_X} 6440 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 6500 120 0 0 {name=MDX W=3.5 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6480 120 0 0 {name=l520 lab=NB}
C {devices/lab_pin.sym} 6520 90 0 1 {name=l521 lab=DXP}
C {devices/lab_pin.sym} 6520 150 0 1 {name=l522 lab=VSS}
C {devices/lab_pin.sym} 6520 120 0 1 {name=l523 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -300 0 0 {name=MDY W=4 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6480 -300 0 0 {name=l524 lab=DXP}
C {devices/lab_pin.sym} 6520 -330 0 1 {name=l525 lab=VDD}
C {devices/lab_pin.sym} 6520 -270 0 1 {name=l526 lab=DXP}
C {devices/lab_pin.sym} 6520 -300 0 1 {name=l527 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6800 -300 0 1 {name=MDZ W=4 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6820 -300 0 1 {name=l528 lab=DXP}
C {devices/lab_pin.sym} 6780 -330 0 0 {name=l529 lab=VDD}
C {devices/lab_pin.sym} 6780 -270 0 0 {name=l530 lab=XR}
C {devices/lab_pin.sym} 6780 -300 0 0 {name=l531 lab=VDD}
T {Adds delta / R_X (about 1.75 uA, 0.7 of the delta sink,
the ratio of 12.8 kohm to R_X) to the replica shunt. The
real shunt takes it on as the followers switch on.} 6900 -120 0 0 0.2 0.2 {}
