v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
L 4 0 -160 0 -140 {}
T {VDD} -12 -135 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
L 4 0 140 0 160 {}
T {VSS} -12 120 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=REF dir=in}
L 4 -100 -120 -80 -120 {}
T {REF} -75 -124 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VREP dir=in}
L 4 -100 -100 -80 -100 {}
T {VREP} -75 -104 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=PB dir=in}
L 4 -100 -80 -80 -80 {}
T {PB} -75 -84 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=EN dir=in}
L 4 -100 -60 -80 -60 {}
T {EN} -75 -64 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ENB dir=in}
L 4 -100 -40 -80 -40 {}
T {ENB} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=HOLD dir=in}
L 4 -100 -20 -80 -20 {}
T {HOLD} -75 -24 0 0 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=HOLDI dir=out}
L 4 80 -120 100 -120 {}
T {HOLDI} 75 -124 0 1 0.2 0.2 {}
T {@symname} -70 -185 0 0 0.3 0.3 {}
T {@name} 85 -160 0 0 0.2 0.2 {}
