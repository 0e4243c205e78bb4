v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=VDD dir=inout}
L 4 -100 -140 -80 -140 {}
T {VDD} -75 -146 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VSS dir=inout}
L 4 -100 -120 -80 -120 {}
T {VSS} -75 -126 0 0 0.15 0.15 {}
B 5 97.5 -142.5 102.5 -137.5 {name=OUTP dir=inout}
L 4 80 -140 100 -140 {}
T {OUTP} 75 -146 0 1 0.15 0.15 {}
B 5 97.5 -122.5 102.5 -117.5 {name=OUTN dir=inout}
L 4 80 -120 100 -120 {}
T {OUTN} 75 -126 0 1 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VCMI dir=in}
L 4 -100 -100 -80 -100 {}
T {VCMI} -75 -106 0 0 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=VCTRL dir=inout}
L 4 80 -100 100 -100 {}
T {VCTRL} 75 -106 0 1 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=P1 dir=in}
L 4 -100 -80 -80 -80 {}
T {P1} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=P1B dir=in}
L 4 -100 -60 -80 -60 {}
T {P1B} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=P2 dir=in}
L 4 -100 -40 -80 -40 {}
T {P2} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=P2B dir=in}
L 4 -100 -20 -80 -20 {}
T {P2B} -75 -26 0 0 0.15 0.15 {}
T {@name} -75 -180 0 0 0.2 0.2 {}
T {@symname} -75 165 0 0 0.2 0.2 {}
