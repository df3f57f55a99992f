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
C {devices/ipin.sym} -600 -480 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -600 -460 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=HOLD}
C {devices/ipin.sym} -600 -420 0 0 {name=p6 lab=VCM}
C {devices/ipin.sym} -600 -400 0 0 {name=p7 lab=VTOP}
C {devices/ipin.sym} -600 -380 0 0 {name=p8 lab=REPGATE}
C {devices/opin.sym} -480 -360 0 0 {name=p9 lab=NB}
C {devices/opin.sym} -480 -340 0 0 {name=p10 lab=PB}
C {devices/opin.sym} -480 -320 0 0 {name=p11 lab=NBO}
C {devices/opin.sym} -480 -300 0 0 {name=p12 lab=VREP}
C {devices/opin.sym} -480 -280 0 0 {name=p13 lab=PRE}
C {devices/opin.sym} -480 -260 0 0 {name=p14 lab=ENB}
C {devices/opin.sym} -480 -240 0 0 {name=p15 lab=HOLDB}
C {devices/opin.sym} -480 -220 0 0 {name=p16 lab=SIP}
C {devices/opin.sym} -480 -200 0 0 {name=p17 lab=SIN}
C {devices/opin.sym} -480 -180 0 0 {name=p18 lab=SQP}
C {devices/opin.sym} -480 -160 0 0 {name=p19 lab=SQN}

T {Control inverters} -40 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=IEP W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=EN}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {minimum size} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=IEN W=0.5 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l5 lab=EN}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l6 lab=ENB}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l8 lab=VSS}
T {minimum size} 360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=IHP W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l9 lab=HOLD}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l11 lab=HOLDB}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l12 lab=VDD}
T {minimum size} 660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=IHN W=0.5 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l13 lab=HOLD}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l14 lab=HOLDB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l16 lab=VSS}
T {minimum size} 60 -20 0 0 0.2 0.2 {}

T {Reference diode, 5 uA} 1160 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=SIR W=2 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l17 lab=EN}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l18 lab=IREF}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l19 lab=NB}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l20 lab=VSS}
T {Opens the diode while EN is low,
so that IREF carries no current.} 1260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=SIU W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l21 lab=EN}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l23 lab=IREF}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l24 lab=VDD}
T {Holds the open pin at VDD while EN is low.} 1560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=M0 W=10 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l25 lab=NB}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l26 lab=NB}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l28 lab=VSS}
T {IREF diode, 5 uA.} 1860 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=SNB0 W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l29 lab=ENB}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l30 lab=NB}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l32 lab=VSS}
T {NB pull-down while EN is low.} 1260 -20 0 0 0.2 0.2 {}

T {Booster tail bias, 6 uA into a quarter-size diode} 2360 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MB2 W=25 L=1 nf=5 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l33 lab=PB}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l35 lab=PB}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l36 lab=VDD}
T {Booster tail diode, a quarter of each tail.} 2460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -300 0 0 {name=MB1 W=12 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l37 lab=NB}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l38 lab=PB}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l40 lab=VSS}
T {6 uA into the booster tail diode.} 2760 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=SPB W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l41 lab=EN}
C {devices/lab_pin.sym} 3020 -330 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 3020 -270 0 1 {name=l43 lab=PB}
C {devices/lab_pin.sym} 3020 -300 0 1 {name=l44 lab=VDD}
T {Pulls PB to VDD while EN is low.} 3060 -260 0 0 0.2 0.2 {}

T {Offset transconductor bias} 3560 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=MO2 W=2 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l45 lab=NBOP}
C {devices/lab_pin.sym} 3620 -330 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 3620 -270 0 1 {name=l47 lab=NBOP}
C {devices/lab_pin.sym} 3620 -300 0 1 {name=l48 lab=VDD}
T {mirror diode} 3660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -300 0 0 {name=MO1 W=0.7 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3880 -300 0 0 {name=l49 lab=NB}
C {devices/lab_pin.sym} 3920 -330 0 1 {name=l50 lab=NBOP}
C {devices/lab_pin.sym} 3920 -270 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 3920 -300 0 1 {name=l52 lab=VSS}
T {0.35 uA from NB, 70 nA in each transconductor
tail, for an offset loop near 80 kHz at tt with
R_L at 70 kohm and 12 kohm of shunt degeneration} 3960 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -300 0 0 {name=MO3 W=2 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 -300 0 0 {name=l53 lab=NBOP}
C {devices/lab_pin.sym} 4220 -330 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 4220 -270 0 1 {name=l55 lab=NBO}
C {devices/lab_pin.sym} 4220 -300 0 1 {name=l56 lab=VDD}
T {mirror output} 4260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -60 0 0 {name=MO0 W=2.5 L=20 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 -60 0 0 {name=l57 lab=NBO}
C {devices/lab_pin.sym} 3620 -90 0 1 {name=l58 lab=NBO}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 3620 -60 0 1 {name=l60 lab=VSS}
T {200 nA bias for the tails of
the offset transconductors.} 3660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -60 0 0 {name=SNBO W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3880 -60 0 0 {name=l61 lab=ENB}
C {devices/lab_pin.sym} 3920 -90 0 1 {name=l62 lab=NBO}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 3920 -60 0 1 {name=l64 lab=VSS}
T {NBO pull-down while EN is low.} 3960 -20 0 0 0.2 0.2 {}

T {Hold reference replica, VCM - Vgs - delta} 4760 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -300 0 0 {name=SRP W=4 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 -300 0 0 {name=l65 lab=ENB}
C {devices/lab_pin.sym} 4820 -330 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 4820 -270 0 1 {name=l67 lab=DRP}
C {devices/lab_pin.sym} 4820 -300 0 1 {name=l68 lab=VDD}
T {Replica follower supply switch.} 4860 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -300 0 0 {name=MRF W=20 L=1 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5080 -300 0 0 {name=l69 lab=VCM}
C {devices/lab_pin.sym} 5120 -330 0 1 {name=l70 lab=DRP}
C {devices/lab_pin.sym} 5120 -270 0 1 {name=l71 lab=FRP}
C {devices/lab_pin.sym} 5120 -300 0 1 {name=l72 lab=VSS}
T {Replica follower, as in the load.} 5160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -300 0 0 {name=MRK W=20 L=2 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 -300 0 0 {name=l73 lab=NB}
C {devices/lab_pin.sym} 5420 -330 0 1 {name=l74 lab=FRP}
C {devices/lab_pin.sym} 5420 -270 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 5420 -300 0 1 {name=l76 lab=VSS}
T {Replica sink, as in the load.} 5460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4800 -60 2 0 {name=RRD W=1.41 L=55.25 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 4800 -90 0 1 {name=l77 lab=FRP}
C {devices/lab_pin.sym} 4800 -30 0 1 {name=l78 lab=VREP}
C {devices/lab_pin.sym} 4820 -60 0 1 {name=l79 lab=VSS}
T {12.5 kohm and the delta sink
replicate the delta shift of the divider.} 4860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -60 0 0 {name=MRD W=5 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5080 -60 0 0 {name=l80 lab=NB}
C {devices/lab_pin.sym} 5120 -90 0 1 {name=l81 lab=VREP}
C {devices/lab_pin.sym} 5120 -30 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 5120 -60 0 1 {name=l83 lab=VSS}
T {delta sink, as in the load} 5160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -60 0 0 {name=SVR W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 -60 0 0 {name=l84 lab=ENB}
C {devices/lab_pin.sym} 5420 -90 0 1 {name=l85 lab=VREP}
C {devices/lab_pin.sym} 5420 -30 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 5420 -60 0 1 {name=l87 lab=VSS}
T {Holds the replica at VSS while EN is low.} 5460 -20 0 0 0.2 0.2 {}

T {Hold preset, replica load into a replica shunt held at VCM} 5960 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 6000 -300 2 0 {name=RLR W=0.35 L=69.6 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 6000 -330 0 1 {name=l88 lab=VTOP}
C {devices/lab_pin.sym} 6000 -270 0 1 {name=l89 lab=XR}
C {devices/lab_pin.sym} 6020 -300 0 1 {name=l90 lab=VSS}
T {Replica R_L, 70 kohm, from the load's regulated top.
Same width and length as the load's R_L.} 6060 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 -300 0 0 {name=MCR W=20 L=1 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6280 -300 0 0 {name=l91 lab=VCM}
C {devices/lab_pin.sym} 6320 -330 0 1 {name=l92 lab=XR}
C {devices/lab_pin.sym} 6320 -270 0 1 {name=l93 lab=XRC}
C {devices/lab_pin.sym} 6320 -300 0 1 {name=l94 lab=VSS}
T {Cascode, a follower V_GS under VCM, so that the
replica shunt's drain sits near the CG sources' level.} 6360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6600 -300 0 0 {name=MSR W=32 L=2 nf=4 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6580 -300 0 0 {name=l95 lab=REPGATE}
C {devices/lab_pin.sym} 6620 -330 0 1 {name=l96 lab=XRC}
C {devices/lab_pin.sym} 6620 -270 0 1 {name=l97 lab=SRD}
C {devices/lab_pin.sym} 6620 -300 0 1 {name=l98 lab=VSS}
T {Replica of the shunt.} 6660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6000 -60 2 0 {name=RDR W=1.41 L=50.9 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 6000 -90 0 1 {name=l99 lab=SRD}
C {devices/lab_pin.sym} 6000 -30 0 1 {name=l100 lab=SRF}
C {devices/lab_pin.sym} 6020 -60 0 1 {name=l101 lab=VSS}
T {Replica of the shunt degeneration, RDEG.} 6060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 -60 0 0 {name=SRF W=10 L=0.15 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6280 -60 0 0 {name=l102 lab=HOLD}
C {devices/lab_pin.sym} 6320 -90 0 1 {name=l103 lab=SRF}
C {devices/lab_pin.sym} 6320 -30 0 1 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 6320 -60 0 1 {name=l105 lab=VSS}
T {Replica footer, on only during HOLD.
About 60 ohm, 0.3 % of the degeneration.} 6360 -20 0 0 0.2 0.2 {}
T {The driver sets the replica gate, the HOLD preset, so that
its drain XR sits at VCM: the replica R_L then carries
(VTOP - VCM) / R_L, as each R_L does when awake.} 5960 -560 0 0 0.2 0.2 {}

T {Preset driver, 10 uA only during HOLD} 7160 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 -300 0 0 {name=MOA W=8 L=1 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7180 -300 0 0 {name=l106 lab=XR}
C {devices/lab_pin.sym} 7220 -330 0 1 {name=l107 lab=OAD}
C {devices/lab_pin.sym} 7220 -270 0 1 {name=l108 lab=OTA}
C {devices/lab_pin.sym} 7220 -300 0 1 {name=l109 lab=VSS}
T {pair, weak inversion at 5 uA} 7260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7500 -300 0 0 {name=MOB W=8 L=1 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7480 -300 0 0 {name=l110 lab=VCM}
C {devices/lab_pin.sym} 7520 -330 0 1 {name=l111 lab=PRE}
C {devices/lab_pin.sym} 7520 -270 0 1 {name=l112 lab=OTB}
C {devices/lab_pin.sym} 7520 -300 0 1 {name=l113 lab=VSS}
T {pair, weak inversion at 5 uA} 7560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 7800 -300 2 0 {name=ROD W=0.35 L=28 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 7800 -330 0 1 {name=l114 lab=OTA}
C {devices/lab_pin.sym} 7800 -270 0 1 {name=l115 lab=OTB}
C {devices/lab_pin.sym} 7820 -300 0 1 {name=l116 lab=VSS}
T {About 30 kohm between the sources holds the
pair's transconductance near 50 uS, so that the
loop crosses over below the pole at XR.} 7860 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 -60 0 0 {name=MTA W=10 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7180 -60 0 0 {name=l117 lab=NB}
C {devices/lab_pin.sym} 7220 -90 0 1 {name=l118 lab=OTA}
C {devices/lab_pin.sym} 7220 -30 0 1 {name=l119 lab=OTS}
C {devices/lab_pin.sym} 7220 -60 0 1 {name=l120 lab=VSS}
T {5 uA tail, equal to M0} 7260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7500 -60 0 0 {name=MTB W=10 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7480 -60 0 0 {name=l121 lab=NB}
C {devices/lab_pin.sym} 7520 -90 0 1 {name=l122 lab=OTB}
C {devices/lab_pin.sym} 7520 -30 0 1 {name=l123 lab=OTS}
C {devices/lab_pin.sym} 7520 -60 0 1 {name=l124 lab=VSS}
T {5 uA tail, equal to M0} 7560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7800 -60 0 0 {name=SOT W=4 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7780 -60 0 0 {name=l125 lab=HOLD}
C {devices/lab_pin.sym} 7820 -90 0 1 {name=l126 lab=OTS}
C {devices/lab_pin.sym} 7820 -30 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 7820 -60 0 1 {name=l128 lab=VSS}
T {Driver footer, on only during HOLD.} 7860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 180 0 0 {name=SHH W=8 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7180 180 0 0 {name=l129 lab=HOLDB}
C {devices/lab_pin.sym} 7220 150 0 1 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 7220 210 0 1 {name=l131 lab=OAH}
C {devices/lab_pin.sym} 7220 180 0 1 {name=l132 lab=VDD}
T {Driver header, on only during HOLD, so that
no current flows from XR through the pair into PRE.} 7260 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7500 180 0 0 {name=SHE W=8 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7480 180 0 0 {name=l133 lab=ENB}
C {devices/lab_pin.sym} 7520 150 0 1 {name=l134 lab=OAH}
C {devices/lab_pin.sym} 7520 210 0 1 {name=l135 lab=OAS}
C {devices/lab_pin.sym} 7520 180 0 1 {name=l136 lab=VDD}
T {Driver header, off while EN is low.} 7560 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7800 180 0 0 {name=MOP W=20 L=1 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7780 180 0 0 {name=l137 lab=OAD}
C {devices/lab_pin.sym} 7820 150 0 1 {name=l138 lab=OAS}
C {devices/lab_pin.sym} 7820 210 0 1 {name=l139 lab=OAD}
C {devices/lab_pin.sym} 7820 180 0 1 {name=l140 lab=VDD}
T {mirror diode, wide for headroom at 1.62 V} 7860 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 420 0 0 {name=MOQ W=20 L=1 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7180 420 0 0 {name=l141 lab=OAD}
C {devices/lab_pin.sym} 7220 390 0 1 {name=l142 lab=OAS}
C {devices/lab_pin.sym} 7220 450 0 1 {name=l143 lab=PRE}
C {devices/lab_pin.sym} 7220 420 0 1 {name=l144 lab=VDD}
T {mirror output, 10 uA of slew into about 16 pF} 7260 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7500 420 0 0 {name=SPD W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7480 420 0 0 {name=l145 lab=ENB}
C {devices/lab_pin.sym} 7520 390 0 1 {name=l146 lab=PRE}
C {devices/lab_pin.sym} 7520 450 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 7520 420 0 1 {name=l148 lab=VSS}
T {Holds PRE at VSS while EN is low.} 7560 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7800 420 0 0 {name=SPH W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7780 420 0 0 {name=l149 lab=HOLDB}
C {devices/lab_pin.sym} 7820 390 0 1 {name=l150 lab=PRE}
C {devices/lab_pin.sym} 7820 450 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 7820 420 0 1 {name=l152 lab=VSS}
T {Holds PRE at VSS while awake.
At the next HOLD the loop capacitors share
their charge with it.} 7860 460 0 0 0.2 0.2 {}

T {Delta current of R_X} 8360 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 -300 0 0 {name=MDX W=3.7 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8380 -300 0 0 {name=l153 lab=NB}
C {devices/lab_pin.sym} 8420 -330 0 1 {name=l154 lab=DXD}
C {devices/lab_pin.sym} 8420 -270 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 8420 -300 0 1 {name=l156 lab=VSS}
T {Sets delta / R_X for the replica and the four HOLD
sources: 0.74 of the delta sink, near the ratio of R_D / 4
to R_X (0.72), set for a release within 10 mV at the four
corners. Rescale it with R_X.} 8460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8700 -300 0 0 {name=SDX W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8680 -300 0 0 {name=l157 lab=HOLD}
C {devices/lab_pin.sym} 8720 -330 0 1 {name=l158 lab=DXP}
C {devices/lab_pin.sym} 8720 -270 0 1 {name=l159 lab=DXD}
C {devices/lab_pin.sym} 8720 -300 0 1 {name=l160 lab=VSS}
T {On only during HOLD.} 8760 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 -300 0 0 {name=MDY W=4 L=4 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8980 -300 0 0 {name=l161 lab=DXP}
C {devices/lab_pin.sym} 9020 -330 0 1 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 9020 -270 0 1 {name=l163 lab=DXP}
C {devices/lab_pin.sym} 9020 -300 0 1 {name=l164 lab=VDD}
T {mirror diode} 9060 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 -60 0 0 {name=SDA W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8380 -60 0 0 {name=l165 lab=HOLD}
C {devices/lab_pin.sym} 8420 -90 0 1 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 8420 -30 0 1 {name=l167 lab=DXP}
C {devices/lab_pin.sym} 8420 -60 0 1 {name=l168 lab=VDD}
T {Holds the feed off while awake.} 8460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8700 -60 0 0 {name=SDE W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8680 -60 0 0 {name=l169 lab=EN}
C {devices/lab_pin.sym} 8720 -90 0 1 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 8720 -30 0 1 {name=l171 lab=DXP}
C {devices/lab_pin.sym} 8720 -60 0 1 {name=l172 lab=VDD}
T {Holds the feed off while EN is low.} 8760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 -60 0 0 {name=MDZ W=4 L=4 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8980 -60 0 0 {name=l173 lab=DXP}
C {devices/lab_pin.sym} 9020 -90 0 1 {name=l174 lab=VDD}
C {devices/lab_pin.sym} 9020 -30 0 1 {name=l175 lab=XRC}
C {devices/lab_pin.sym} 9020 -60 0 1 {name=l176 lab=VDD}
T {Adds delta / R_X to the replica shunt, which the
real shunt takes on as the followers switch on. Into
XRC, so that its drain sits near the CG sources' level.} 9060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 180 0 0 {name=MHIP W=4 L=4 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8380 180 0 0 {name=l177 lab=DXP}
C {devices/lab_pin.sym} 8420 150 0 1 {name=l178 lab=VDD}
C {devices/lab_pin.sym} 8420 210 0 1 {name=l179 lab=HIP}
C {devices/lab_pin.sym} 8420 180 0 1 {name=l180 lab=VDD}
T {delta / R_X into SIP during HOLD} 8460 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8700 180 0 0 {name=SHIP W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8680 180 0 0 {name=l181 lab=HOLDB}
C {devices/lab_pin.sym} 8720 150 0 1 {name=l182 lab=HIP}
C {devices/lab_pin.sym} 8720 210 0 1 {name=l183 lab=SIP}
C {devices/lab_pin.sym} 8720 180 0 1 {name=l184 lab=VDD}
T {HOLD switch} 8760 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 180 0 0 {name=MHIN W=4 L=4 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8980 180 0 0 {name=l185 lab=DXP}
C {devices/lab_pin.sym} 9020 150 0 1 {name=l186 lab=VDD}
C {devices/lab_pin.sym} 9020 210 0 1 {name=l187 lab=HIN}
C {devices/lab_pin.sym} 9020 180 0 1 {name=l188 lab=VDD}
T {delta / R_X into SIN during HOLD} 9060 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 420 0 0 {name=SHIN W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8380 420 0 0 {name=l189 lab=HOLDB}
C {devices/lab_pin.sym} 8420 390 0 1 {name=l190 lab=HIN}
C {devices/lab_pin.sym} 8420 450 0 1 {name=l191 lab=SIN}
C {devices/lab_pin.sym} 8420 420 0 1 {name=l192 lab=VDD}
T {HOLD switch} 8460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8700 420 0 0 {name=MHQP W=4 L=4 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8680 420 0 0 {name=l193 lab=DXP}
C {devices/lab_pin.sym} 8720 390 0 1 {name=l194 lab=VDD}
C {devices/lab_pin.sym} 8720 450 0 1 {name=l195 lab=HQP}
C {devices/lab_pin.sym} 8720 420 0 1 {name=l196 lab=VDD}
T {delta / R_X into SQP during HOLD} 8760 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 420 0 0 {name=SHQP W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8980 420 0 0 {name=l197 lab=HOLDB}
C {devices/lab_pin.sym} 9020 390 0 1 {name=l198 lab=HQP}
C {devices/lab_pin.sym} 9020 450 0 1 {name=l199 lab=SQP}
C {devices/lab_pin.sym} 9020 420 0 1 {name=l200 lab=VDD}
T {HOLD switch} 9060 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 660 0 0 {name=MHQN W=4 L=4 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8380 660 0 0 {name=l201 lab=DXP}
C {devices/lab_pin.sym} 8420 630 0 1 {name=l202 lab=VDD}
C {devices/lab_pin.sym} 8420 690 0 1 {name=l203 lab=HQN}
C {devices/lab_pin.sym} 8420 660 0 1 {name=l204 lab=VDD}
T {delta / R_X into SQN during HOLD} 8460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8700 660 0 0 {name=SHQN W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8680 660 0 0 {name=l205 lab=HOLDB}
C {devices/lab_pin.sym} 8720 630 0 1 {name=l206 lab=HQN}
C {devices/lab_pin.sym} 8720 690 0 1 {name=l207 lab=SQN}
C {devices/lab_pin.sym} 8720 660 0 1 {name=l208 lab=VDD}
T {HOLD switch} 8760 700 0 0 0.2 0.2 {}
