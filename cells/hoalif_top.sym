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
B 5 -102.5 -62.5 -97.5 -57.5 {name=VCM dir=in}
L 4 -100 -60 -80 -60 {}
T {VCM} -75 -64 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PB dir=in}
L 4 -100 -40 -80 -40 {}
T {PB} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=EN dir=in}
L 4 -100 -20 -80 -20 {}
T {EN} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ENB dir=in}
L 4 -100 0 -80 0 {}
T {ENB} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SENSE dir=in}
L 4 -100 20 -80 20 {}
T {SENSE} -75 16 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VTOP dir=out}
L 4 80 -60 100 -60 {}
T {VTOP} 75 -64 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=FB dir=out}
L 4 80 -40 100 -40 {}
T {FB} 75 -44 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=REPLICA dir=out}
L 4 80 -20 100 -20 {}
T {REPLICA} 75 -24 0 1 0.2 0.2 {}
T {@symname} -70 -125 0 0 0.3 0.3 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
