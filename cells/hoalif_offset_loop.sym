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
B 5 -102.5 -102.5 -97.5 -97.5 {name=SENSE dir=in}
L 4 -100 -100 -80 -100 {}
T {SENSE} -75 -104 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=OUT dir=in}
L 4 -100 -80 -80 -80 {}
T {OUT} -75 -84 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VCM dir=in}
L 4 -100 -60 -80 -60 {}
T {VCM} -75 -64 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ROTP dir=in}
L 4 -100 -40 -80 -40 {}
T {ROTP} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ROTN dir=in}
L 4 -100 -20 -80 -20 {}
T {ROTN} -75 -24 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=LP dir=out}
L 4 80 40 100 40 {}
T {LP} 75 36 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=SH dir=out}
L 4 80 -40 100 -40 {}
T {SH} 75 -44 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=NBO dir=in}
L 4 -100 20 -80 20 {}
T {NBO} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PRE dir=in}
L 4 -100 40 -80 40 {}
T {PRE} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=HOLD dir=in}
L 4 -100 60 -80 60 {}
T {HOLD} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=HOLDB dir=in}
L 4 -100 80 -80 80 {}
T {HOLDB} -75 76 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ENB dir=in}
L 4 -100 100 -80 100 {}
T {ENB} -75 96 0 0 0.2 0.2 {}
T {@symname} -70 -185 0 0 0.3 0.3 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
