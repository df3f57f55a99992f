v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input quad} -700 -400 0 0 0.5 0.5 {}
T {nrd and nrs are given the model default 0.14 / W, because the symbol default 0.29 / W doubles the series resistance.} -700 -340 0 0 0.2 0.2 {}
T {CG input devices} -60 -120 0 0 0.3 0.3 {}
T {5.3 uA each in moderate inversion for about 110 uS.
L = 1 keeps the gate well above minimum for matching and output resistance.} -60 70 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -260 0 1 {name=p1 lab=VSS}
C {devices/ipin.sym} -600 -200 0 0 {name=p2 lab=GIP}
C {devices/ipin.sym} -600 -180 0 0 {name=p3 lab=GIN}
C {devices/ipin.sym} -600 -160 0 0 {name=p4 lab=GQP}
C {devices/ipin.sym} -600 -140 0 0 {name=p5 lab=GQN}
C {devices/iopin.sym} -600 -100 0 1 {name=p6 lab=SIP}
C {devices/iopin.sym} -600 -80 0 1 {name=p7 lab=SIN}
C {devices/iopin.sym} -600 -60 0 1 {name=p8 lab=SQP}
C {devices/iopin.sym} -600 -40 0 1 {name=p9 lab=SQN}
C {devices/opin.sym} -480 -200 0 0 {name=p10 lab=OIP}
C {devices/opin.sym} -480 -180 0 0 {name=p11 lab=OIN}
C {devices/opin.sym} -480 -160 0 0 {name=p12 lab=OQP}
C {devices/opin.sym} -480 -140 0 0 {name=p13 lab=OQN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIP W=20 L=1 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=GIP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=OIP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=SIP}
N 20 0 100 0 {lab=VSS}
C {devices/lab_pin.sym} 100 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MIN W=20 L=1 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 0 0 0 {name=l5 lab=GIN}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l6 lab=OIN}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=SIN}
N 340 0 420 0 {lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MQP W=20 L=1 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 0 0 0 {name=l9 lab=GQP}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l10 lab=OQP}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=SQP}
N 660 0 740 0 {lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MQN W=20 L=1 nf=2 mult=1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 0 0 0 {name=l13 lab=GQN}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l14 lab=OQN}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=SQN}
N 980 0 1060 0 {lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l16 lab=VSS}
