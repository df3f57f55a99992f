v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} -12 -55 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 60 0 80 {}
T {VSS} -12 40 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
L 4 -100 -40 -80 -40 {}
T {INP} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INN dir=in}
L 4 -100 -20 -80 -20 {}
T {INN} -75 -24 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
L 4 80 0 100 0 {}
T {OUT} 75 -4 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=PB dir=in}
L 4 -100 20 -80 20 {}
T {PB} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ENB dir=in}
L 4 -100 40 -80 40 {}
T {ENB} -75 36 0 0 0.2 0.2 {}
T {@symname} -70 -125 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
