v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
L 4 0 -140 0 -120 {}
T {VDD} -12 -115 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 0 120 0 140 {}
T {VSS} -12 100 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=OIP dir=inout}
L 4 -100 -100 -80 -100 {}
T {OIP} -75 -104 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=OIN dir=inout}
L 4 -100 -80 -80 -80 {}
T {OIN} -75 -84 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=OQP dir=inout}
L 4 -100 -60 -80 -60 {}
T {OQP} -75 -64 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=OQN dir=inout}
L 4 -100 -40 -80 -40 {}
T {OQN} -75 -44 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=SIP dir=inout}
L 4 80 -100 100 -100 {}
T {SIP} 75 -104 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=SIN dir=inout}
L 4 80 -80 100 -80 {}
T {SIN} 75 -84 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=SQP dir=inout}
L 4 80 -60 100 -60 {}
T {SQP} 75 -64 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=SQN dir=inout}
L 4 80 -40 100 -40 {}
T {SQN} 75 -44 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=REF dir=out}
L 4 80 20 100 20 {}
T {REF} 75 16 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VREP dir=in}
L 4 -100 20 -80 20 {}
T {VREP} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=HOLD dir=in}
L 4 -100 40 -80 40 {}
T {HOLD} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=HOLDB dir=in}
L 4 -100 60 -80 60 {}
T {HOLDB} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=NB dir=in}
L 4 -100 80 -80 80 {}
T {NB} -75 76 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ENB dir=in}
L 4 -100 100 -80 100 {}
T {ENB} -75 96 0 0 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=VTOP dir=in}
L 4 80 100 100 100 {}
T {VTOP} 75 96 0 1 0.2 0.2 {}
T {@symname} -70 -185 0 0 0.3 0.3 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
