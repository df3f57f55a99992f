v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 97.5 -82.5 102.5 -77.5 {name=OIP dir=out}
L 4 80 -80 100 -80 {}
T {OIP} 75 -84 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=OIN dir=out}
L 4 80 -60 100 -60 {}
T {OIN} 75 -64 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=OQP dir=out}
L 4 80 -40 100 -40 {}
T {OQP} 75 -44 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OQN dir=out}
L 4 80 -20 100 -20 {}
T {OQN} 75 -24 0 1 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=GIP dir=in}
L 4 -100 -80 -80 -80 {}
T {GIP} -75 -84 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=GIN dir=in}
L 4 -100 -60 -80 -60 {}
T {GIN} -75 -64 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=GQP dir=in}
L 4 -100 -40 -80 -40 {}
T {GQP} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=GQN dir=in}
L 4 -100 -20 -80 -20 {}
T {GQN} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SIP dir=inout}
L 4 -100 20 -80 20 {}
T {SIP} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=SIN dir=inout}
L 4 -100 40 -80 40 {}
T {SIN} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=SQP dir=inout}
L 4 -100 60 -80 60 {}
T {SQP} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=SQN dir=inout}
L 4 -100 80 -80 80 {}
T {SQN} -75 76 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 0 100 0 120 {}
T {VSS} -10 85 0 0 0.2 0.2 {}
T {@symname} -70 -130 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
