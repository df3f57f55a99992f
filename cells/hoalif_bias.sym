v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -240 80 -240 {}
L 4 -80 240 80 240 {}
L 4 -80 -240 -80 240 {}
L 4 80 -240 80 240 {}
B 5 -2.5 -262.5 2.5 -257.5 {name=VDD dir=inout}
L 4 0 -260 0 -240 {}
T {VDD} -12 -235 0 0 0.2 0.2 {}
B 5 -2.5 257.5 2.5 262.5 {name=VSS dir=inout}
L 4 0 240 0 260 {}
T {VSS} -12 220 0 0 0.2 0.2 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=IREF dir=in}
L 4 -100 -220 -80 -220 {}
T {IREF} -75 -224 0 0 0.2 0.2 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=EN dir=in}
L 4 -100 -200 -80 -200 {}
T {EN} -75 -204 0 0 0.2 0.2 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=HOLD dir=in}
L 4 -100 -180 -80 -180 {}
T {HOLD} -75 -184 0 0 0.2 0.2 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=VCM dir=in}
L 4 -100 -160 -80 -160 {}
T {VCM} -75 -164 0 0 0.2 0.2 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=VTOP dir=in}
L 4 -100 -140 -80 -140 {}
T {VTOP} -75 -144 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=REPGATE dir=in}
L 4 -100 -120 -80 -120 {}
T {REPGATE} -75 -124 0 0 0.2 0.2 {}
B 5 97.5 -222.5 102.5 -217.5 {name=NB dir=out}
L 4 80 -220 100 -220 {}
T {NB} 75 -224 0 1 0.2 0.2 {}
B 5 97.5 -202.5 102.5 -197.5 {name=PB dir=out}
L 4 80 -200 100 -200 {}
T {PB} 75 -204 0 1 0.2 0.2 {}
B 5 97.5 -182.5 102.5 -177.5 {name=NBO dir=out}
L 4 80 -180 100 -180 {}
T {NBO} 75 -184 0 1 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=VREP dir=out}
L 4 80 -160 100 -160 {}
T {VREP} 75 -164 0 1 0.2 0.2 {}
B 5 97.5 -142.5 102.5 -137.5 {name=PRE dir=out}
L 4 80 -140 100 -140 {}
T {PRE} 75 -144 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=ENB dir=out}
L 4 80 -120 100 -120 {}
T {ENB} 75 -124 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=HOLDB dir=out}
L 4 80 -100 100 -100 {}
T {HOLDB} 75 -104 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=SIP dir=out}
L 4 80 -80 100 -80 {}
T {SIP} 75 -84 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=SIN dir=out}
L 4 80 -60 100 -60 {}
T {SIN} 75 -64 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=SQP dir=out}
L 4 80 -40 100 -40 {}
T {SQP} 75 -44 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=SQN dir=out}
L 4 80 -20 100 -20 {}
T {SQN} 75 -24 0 1 0.2 0.2 {}
T {@symname} -70 -285 0 0 0.3 0.3 {}
T {@name} 85 -260 0 0 0.2 0.2 {}
