v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -80 {}
T {VDD} -12 -75 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 80 0 100 {}
T {VSS} -12 60 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IREF dir=in}
L 4 -100 -60 -80 -60 {}
T {IREF} -75 -64 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=EN dir=in}
L 4 -100 -40 -80 -40 {}
T {EN} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=HOLD dir=in}
L 4 -100 -20 -80 -20 {}
T {HOLD} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCM dir=in}
L 4 -100 0 -80 0 {}
T {VCM} -75 -4 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=NB dir=out}
L 4 80 -60 100 -60 {}
T {NB} 75 -64 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=PB dir=out}
L 4 80 -40 100 -40 {}
T {PB} 75 -44 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=NBO dir=out}
L 4 80 -20 100 -20 {}
T {NBO} 75 -24 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VREP dir=out}
L 4 80 0 100 0 {}
T {VREP} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=PRE dir=out}
L 4 80 20 100 20 {}
T {PRE} 75 16 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ENB dir=out}
L 4 80 40 100 40 {}
T {ENB} 75 36 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=HOLDB dir=out}
L 4 80 60 100 60 {}
T {HOLDB} 75 56 0 1 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VTOP dir=in}
L 4 -100 80 -80 80 {}
T {VTOP} -75 76 0 0 0.2 0.2 {}
T {@symname} -70 -145 0 0 0.3 0.3 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
