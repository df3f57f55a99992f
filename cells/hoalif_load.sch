v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Complex load} -700 -1160 0 0 0.5 0.5 {}
T {nrd and nrs are given the model default 0.14 / W, because the symbol default 0.29 / W doubles the series resistance.} -700 -1100 0 0 0.2 0.2 {}
T {The resistors override the symbol format to leave out m=, because an m= on any res_high_po instance makes ngspice double the parasitic capacitance of every poly resistor in the deck.} -700 -1070 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -1000 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -980 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -600 -940 0 1 {name=p3 lab=OIP}
C {devices/iopin.sym} -600 -920 0 1 {name=p4 lab=OIN}
C {devices/iopin.sym} -600 -900 0 1 {name=p5 lab=OQP}
C {devices/iopin.sym} -600 -880 0 1 {name=p6 lab=OQN}
C {devices/iopin.sym} -600 -840 0 1 {name=p7 lab=SIP}
C {devices/iopin.sym} -600 -820 0 1 {name=p8 lab=SIN}
C {devices/iopin.sym} -600 -800 0 1 {name=p9 lab=SQP}
C {devices/iopin.sym} -600 -780 0 1 {name=p10 lab=SQN}
C {devices/ipin.sym} -600 -740 0 0 {name=p11 lab=VREP}
C {devices/ipin.sym} -600 -720 0 0 {name=p12 lab=HOLD}
C {devices/ipin.sym} -600 -700 0 0 {name=p13 lab=HOLDB}
C {devices/ipin.sym} -600 -680 0 0 {name=p14 lab=NB}
C {devices/ipin.sym} -600 -660 0 0 {name=p16 lab=ENB}
C {devices/ipin.sym} -600 -640 0 0 {name=p17 lab=VTOP}
C {devices/opin.sym} -480 -740 0 0 {name=p15 lab=REF}

T {Load resistors} -60 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -900 2 0 {name=RLIP1 L=16.7 model=res_high_po_0p35 spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
C {devices/lab_pin.sym} 0 -930 0 1 {name=l1002 lab=VTOP}
C {devices/lab_pin.sym} 0 -870 0 1 {name=l1003 lab=VTOP_OIP_1}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l1004 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 90 -900 2 0 {name=RLIP2 L=16.7 model=res_high_po_0p35 spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
C {devices/lab_pin.sym} 90 -930 0 1 {name=l1005 lab=VTOP_OIP_1}
C {devices/lab_pin.sym} 90 -870 0 1 {name=l1006 lab=VTOP_OIP_2}
C {devices/lab_pin.sym} 110 -900 0 1 {name=l1007 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 180 -900 2 0 {name=RLIP3 L=16.7 model=res_high_po_0p35 spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
C {devices/lab_pin.sym} 180 -930 0 1 {name=l1008 lab=VTOP_OIP_2}
C {devices/lab_pin.sym} 180 -870 0 1 {name=l1009 lab=VTOP_OIP_3}
C {devices/lab_pin.sym} 200 -900 0 1 {name=l1010 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 270 -900 2 0 {name=RLIP4 L=16.7 model=res_high_po_0p35 spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
C {devices/lab_pin.sym} 270 -930 0 1 {name=l1011 lab=VTOP_OIP_3}
C {devices/lab_pin.sym} 270 -870 0 1 {name=l1012 lab=OIP}
C {devices/lab_pin.sym} 290 -900 0 1 {name=l1013 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -900 2 0 {name=RLIN1 L=16.7 model=res_high_po_0p35 spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
C {devices/lab_pin.sym} 400 -930 0 1 {name=l1014 lab=VTOP}
C {devices/lab_pin.sym} 400 -870 0 1 {name=l1015 lab=VTOP_OIN_1}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l1016 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 490 -900 2 0 {name=RLIN2 L=16.7 model=res_high_po_0p35 spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
C {devices/lab_pin.sym} 490 -930 0 1 {name=l1017 lab=VTOP_OIN_1}
C {devices/lab_pin.sym} 490 -870 0 1 {name=l1018 lab=VTOP_OIN_2}
C {devices/lab_pin.sym} 510 -900 0 1 {name=l1019 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 -900 2 0 {name=RLIN3 L=16.7 model=res_high_po_0p35 spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
C {devices/lab_pin.sym} 580 -930 0 1 {name=l1020 lab=VTOP_OIN_2}
C {devices/lab_pin.sym} 580 -870 0 1 {name=l1021 lab=VTOP_OIN_3}
C {devices/lab_pin.sym} 600 -900 0 1 {name=l1022 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 670 -900 2 0 {name=RLIN4 L=16.7 model=res_high_po_0p35 spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
C {devices/lab_pin.sym} 670 -930 0 1 {name=l1023 lab=VTOP_OIN_3}
C {devices/lab_pin.sym} 670 -870 0 1 {name=l1024 lab=OIN}
C {devices/lab_pin.sym} 690 -900 0 1 {name=l1025 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -900 2 0 {name=RLQP1 L=16.7 model=res_high_po_0p35 spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
C {devices/lab_pin.sym} 800 -930 0 1 {name=l1026 lab=VTOP}
C {devices/lab_pin.sym} 800 -870 0 1 {name=l1027 lab=VTOP_OQP_1}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l1028 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 890 -900 2 0 {name=RLQP2 L=16.7 model=res_high_po_0p35 spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
C {devices/lab_pin.sym} 890 -930 0 1 {name=l1029 lab=VTOP_OQP_1}
C {devices/lab_pin.sym} 890 -870 0 1 {name=l1030 lab=VTOP_OQP_2}
C {devices/lab_pin.sym} 910 -900 0 1 {name=l1031 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 -900 2 0 {name=RLQP3 L=16.7 model=res_high_po_0p35 spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
C {devices/lab_pin.sym} 980 -930 0 1 {name=l1032 lab=VTOP_OQP_2}
C {devices/lab_pin.sym} 980 -870 0 1 {name=l1033 lab=VTOP_OQP_3}
C {devices/lab_pin.sym} 1000 -900 0 1 {name=l1034 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1070 -900 2 0 {name=RLQP4 L=16.7 model=res_high_po_0p35 spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
C {devices/lab_pin.sym} 1070 -930 0 1 {name=l1035 lab=VTOP_OQP_3}
C {devices/lab_pin.sym} 1070 -870 0 1 {name=l1036 lab=OQP}
C {devices/lab_pin.sym} 1090 -900 0 1 {name=l1037 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -900 2 0 {name=RLQN1 L=16.7 model=res_high_po_0p35 spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
C {devices/lab_pin.sym} 1200 -930 0 1 {name=l1038 lab=VTOP}
C {devices/lab_pin.sym} 1200 -870 0 1 {name=l1039 lab=VTOP_OQN_1}
C {devices/lab_pin.sym} 1220 -900 0 1 {name=l1040 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1290 -900 2 0 {name=RLQN2 L=16.7 model=res_high_po_0p35 spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
C {devices/lab_pin.sym} 1290 -930 0 1 {name=l1041 lab=VTOP_OQN_1}
C {devices/lab_pin.sym} 1290 -870 0 1 {name=l1042 lab=VTOP_OQN_2}
C {devices/lab_pin.sym} 1310 -900 0 1 {name=l1043 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 -900 2 0 {name=RLQN3 L=16.7 model=res_high_po_0p35 spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
C {devices/lab_pin.sym} 1380 -930 0 1 {name=l1044 lab=VTOP_OQN_2}
C {devices/lab_pin.sym} 1380 -870 0 1 {name=l1045 lab=VTOP_OQN_3}
C {devices/lab_pin.sym} 1400 -900 0 1 {name=l1046 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1470 -900 2 0 {name=RLQN4 L=16.7 model=res_high_po_0p35 spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
C {devices/lab_pin.sym} 1470 -930 0 1 {name=l1047 lab=VTOP_OQN_3}
C {devices/lab_pin.sym} 1470 -870 0 1 {name=l1048 lab=OQN}
C {devices/lab_pin.sym} 1490 -900 0 1 {name=l1049 lab=VSS}
T {R_L, 70 kohm from the regulated top, as the drawn array's four
units of 16.7 um in series. Each unit has its own contact resistance,
so four units of 17.4 um read 4 % above one device of 69.6 um; 16.7 um
gives that device's resistance. Narrow, because the narrow res_high_po
spreads less over the corners, so the CG current V_TOP - VCM over R_L
spreads less too.} 1500 -920 0 0 0.2 0.2 {}

T {Gate capacitors} -60 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=CGIP W=28.6 L=8 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l13 lab=OIP}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l15 lab=VSS}
N 20 -700 100 -700 {lab=VSS}
C {devices/lab_pin.sym} 100 -700 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=CGIN W=28.6 L=8 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l17 lab=OIN}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l19 lab=VSS}
N 420 -700 500 -700 {lab=VSS}
C {devices/lab_pin.sym} 500 -700 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=CGQP W=28.6 L=8 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l21 lab=OQP}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l23 lab=VSS}
N 820 -700 900 -700 {lab=VSS}
C {devices/lab_pin.sym} 900 -700 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -700 0 0 {name=CGQN W=28.6 L=8 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l25 lab=OQN}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l27 lab=VSS}
N 1220 -700 1300 -700 {lab=VSS}
C {devices/lab_pin.sym} 1300 -700 0 1 {name=l28 lab=VSS}
T {About 2.0 pF of gate oxide, some 70 % of the output
capacitance, because its oxide has no corner in the kit.
With R_L it sets the bandwidth. W is 28.6, not 32, to
make room for the offset loop's larger sense gate and
to centre the band again after it.} 1500 -720 0 0 0.2 0.2 {}


T {Followers} -60 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -320 0 0 {name=SEN W=16 L=0.15 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -420 -320 0 0 {name=l310 lab=ENB}
C {devices/lab_pin.sym} -380 -350 0 1 {name=l311 lab=VDD}
C {devices/lab_pin.sym} -380 -290 0 1 {name=l312 lab=FSUP}
N -380 -320 -300 -320 {lab=VDD}
C {devices/lab_pin.sym} -300 -320 0 1 {name=l313 lab=VDD}
T {Follower supply, off while EN is low, so that
no follower feeds the mean pull-down.} -560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=SWIP W=4 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l37 lab=HOLD}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l38 lab=FSUP}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l39 lab=DFIP}
N 20 -320 100 -320 {lab=VDD}
C {devices/lab_pin.sym} 100 -320 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -320 0 0 {name=SWIN W=4 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l41 lab=HOLD}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l42 lab=FSUP}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l43 lab=DFIN}
N 420 -320 500 -320 {lab=VDD}
C {devices/lab_pin.sym} 500 -320 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -320 0 0 {name=SWQP W=4 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -320 0 0 {name=l45 lab=HOLD}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l46 lab=FSUP}
C {devices/lab_pin.sym} 820 -290 0 1 {name=l47 lab=DFQP}
N 820 -320 900 -320 {lab=VDD}
C {devices/lab_pin.sym} 900 -320 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -320 0 0 {name=SWQN W=4 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -320 0 0 {name=l49 lab=HOLD}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l50 lab=FSUP}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l51 lab=DFQN}
N 1220 -320 1300 -320 {lab=VDD}
C {devices/lab_pin.sym} 1300 -320 0 1 {name=l52 lab=VDD}
T {Follower drain switch, off while HOLD is high.} 1500 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MFIP W=20 L=1 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l53 lab=OIP}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l54 lab=DFIP}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l55 lab=FIP}
N 20 -180 100 -180 {lab=VSS}
C {devices/lab_pin.sym} 100 -180 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=MFIN W=20 L=1 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l57 lab=OIN}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l58 lab=DFIN}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l59 lab=FIN}
N 420 -180 500 -180 {lab=VSS}
C {devices/lab_pin.sym} 500 -180 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -180 0 0 {name=MFQP W=20 L=1 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l61 lab=OQP}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l62 lab=DFQP}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l63 lab=FQP}
N 820 -180 900 -180 {lab=VSS}
C {devices/lab_pin.sym} 900 -180 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -180 0 0 {name=MFQN W=20 L=1 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -180 0 0 {name=l65 lab=OQN}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l66 lab=DFQN}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l67 lab=FQN}
N 1220 -180 1300 -180 {lab=VSS}
C {devices/lab_pin.sym} 1300 -180 0 1 {name=l68 lab=VSS}
T {Source follower at 10 uA. Its 1/gm of about
4.6 kohm is counted into R_X'.} 1500 -200 0 0 0.2 0.2 {}

T {Follower sinks} -60 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MKIP W=20 L=2 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l69 lab=NB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l70 lab=FIP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l71 lab=KIP}
N 20 0 100 0 {lab=VSS}
C {devices/lab_pin.sym} 100 0 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MKIN W=20 L=2 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l73 lab=NB}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l74 lab=FIN}
C {devices/lab_pin.sym} 420 30 0 1 {name=l75 lab=KIN}
N 420 0 500 0 {lab=VSS}
C {devices/lab_pin.sym} 500 0 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MKQP W=20 L=2 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l77 lab=NB}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l78 lab=FQP}
C {devices/lab_pin.sym} 820 30 0 1 {name=l79 lab=KQP}
N 820 0 900 0 {lab=VSS}
C {devices/lab_pin.sym} 900 0 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MKQN W=20 L=2 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l81 lab=NB}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l82 lab=FQN}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l83 lab=KQN}
N 1220 0 1300 0 {lab=VSS}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l84 lab=VSS}
T {Follower sink, 10 uA, twice the IREF diode.} 1500 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MHIP W=4 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 140 0 0 {name=l85 lab=HOLDB}
C {devices/lab_pin.sym} 20 110 0 1 {name=l86 lab=KIP}
C {devices/lab_pin.sym} 20 170 0 1 {name=l87 lab=VSS}
N 20 140 100 140 {lab=VSS}
C {devices/lab_pin.sym} 100 140 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MHIN W=4 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 140 0 0 {name=l89 lab=HOLDB}
C {devices/lab_pin.sym} 420 110 0 1 {name=l90 lab=KIN}
C {devices/lab_pin.sym} 420 170 0 1 {name=l91 lab=VSS}
N 420 140 500 140 {lab=VSS}
C {devices/lab_pin.sym} 500 140 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=MHQP W=4 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 140 0 0 {name=l93 lab=HOLDB}
C {devices/lab_pin.sym} 820 110 0 1 {name=l94 lab=KQP}
C {devices/lab_pin.sym} 820 170 0 1 {name=l95 lab=VSS}
N 820 140 900 140 {lab=VSS}
C {devices/lab_pin.sym} 900 140 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 140 0 0 {name=MHQN W=4 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 140 0 0 {name=l97 lab=HOLDB}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l98 lab=KQN}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l99 lab=VSS}
N 1220 140 1300 140 {lab=VSS}
C {devices/lab_pin.sym} 1300 140 0 1 {name=l100 lab=VSS}
T {Sink switch, off while HOLD is high
so that R_X carries no current.} 1500 120 0 0 0.2 0.2 {}

T {Cross resistors, ring IP, QP, IN, QN} -60 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 360 2 0 {name=RXIP W=0.35 L=16.9 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 0 330 0 1 {name=l101 lab=FIP}
C {devices/lab_pin.sym} 0 390 0 1 {name=l102 lab=SQP}
C {devices/lab_pin.sym} 20 360 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 360 2 0 {name=RXIN W=0.35 L=16.9 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 400 330 0 1 {name=l106 lab=FIN}
C {devices/lab_pin.sym} 400 390 0 1 {name=l107 lab=SQN}
C {devices/lab_pin.sym} 420 360 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 360 2 0 {name=RXQP W=0.35 L=16.9 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 800 330 0 1 {name=l111 lab=FQP}
C {devices/lab_pin.sym} 800 390 0 1 {name=l112 lab=SIN}
C {devices/lab_pin.sym} 820 360 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 360 2 0 {name=RXQN W=0.35 L=16.9 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l116 lab=FQN}
C {devices/lab_pin.sym} 1200 390 0 1 {name=l117 lab=SIP}
C {devices/lab_pin.sym} 1220 360 0 1 {name=l118 lab=VSS}
T {R_X, about 17.8 kohm, so that R_X plus the follower's 1/gm
centres the peak in the window with the drawn boosters' capacitance
(1.90 MHz at tt). Narrow for the same reason as R_L.} 1500 320 0 0 0.2 0.2 {}
T {No lead capacitor across R_X. Its capacitance at the CG source
slowed the boosters' common mode and widened the f_c spread.} 1500 380 0 0 0.2 0.2 {}

T {Follower mean divider} -60 570 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 660 2 0 {name=RDIP W=1.41 L=220.4 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 0 630 0 1 {name=l121 lab=FIP}
C {devices/lab_pin.sym} 0 690 0 1 {name=l122 lab=MEAN}
C {devices/lab_pin.sym} 20 660 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 660 2 0 {name=RDIN W=1.41 L=220.4 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 400 630 0 1 {name=l124 lab=FIN}
C {devices/lab_pin.sym} 400 690 0 1 {name=l125 lab=MEAN}
C {devices/lab_pin.sym} 420 660 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 660 2 0 {name=RDQP W=1.41 L=220.4 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 800 630 0 1 {name=l127 lab=FQP}
C {devices/lab_pin.sym} 800 690 0 1 {name=l128 lab=MEAN}
C {devices/lab_pin.sym} 820 660 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 660 2 0 {name=RDQN W=1.41 L=220.4 model=res_high_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l130 lab=FQN}
C {devices/lab_pin.sym} 1200 690 0 1 {name=l131 lab=MEAN}
C {devices/lab_pin.sym} 1220 660 0 1 {name=l132 lab=VSS}
T {About 50 kohm each, 12.5 kohm out, so that R times
the booster input capacitance stays under 50 ns.} 1500 640 0 0 0.2 0.2 {}

T {Delta sink} -60 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MDL W=5 L=2 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 900 0 0 {name=l133 lab=NB}
C {devices/lab_pin.sym} 20 870 0 1 {name=l134 lab=MEAN}
C {devices/lab_pin.sym} 20 930 0 1 {name=l135 lab=KDL}
N 20 900 100 900 {lab=VSS}
C {devices/lab_pin.sym} 100 900 0 1 {name=l136 lab=VSS}
T {About 2.4 uA into the divider's 12.8 kohm,
so delta is near 28 mV; the sink sits close to
the edge of saturation.} 200 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MHDL W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l137 lab=HOLDB}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l138 lab=KDL}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l139 lab=VSS}
N 20 1040 100 1040 {lab=VSS}
C {devices/lab_pin.sym} 100 1040 0 1 {name=l140 lab=VSS}
T {Delta sink switch, off
while HOLD is high.} 200 1020 0 0 0.2 0.2 {}

T {Reference selector} 740 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=SRM W=4 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 900 0 0 {name=l141 lab=HOLDB}
C {devices/lab_pin.sym} 820 870 0 1 {name=l142 lab=MEAN}
C {devices/lab_pin.sym} 820 930 0 1 {name=l143 lab=REF}
N 820 900 900 900 {lab=VSS}
C {devices/lab_pin.sym} 900 900 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=SRR W=4 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l145 lab=HOLD}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l146 lab=VREP}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l147 lab=REF}
N 1220 900 1300 900 {lab=VSS}
C {devices/lab_pin.sym} 1300 900 0 1 {name=l148 lab=VSS}
T {The divider mean while running,
the bias replica while HOLD is high.} 1500 880 0 0 0.2 0.2 {}

T {Power-down} 740 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MOFF W=1 L=0.15 nf=1 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l300 lab=ENB}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l301 lab=MEAN}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l302 lab=VSS}
N 820 1100 900 1100 {lab=VSS}
C {devices/lab_pin.sym} 900 1100 0 1 {name=l303 lab=VSS}
T {Holds the follower mean, and through the divider and R_X
every follower output and CG source, at VSS while EN is low.
Left floating, they made the operating point diverge at ss and 85 C.} 1000 1080 0 0 0.2 0.2 {}
