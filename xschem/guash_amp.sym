v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VDD dir=inout}
L 4 -100 -100 -80 -100 {}
T {VDD} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VSS dir=inout}
L 4 -100 -80 -80 -80 {}
T {VSS} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=AIP dir=in}
L 4 -100 -60 -80 -60 {}
T {AIP} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=AIN dir=in}
L 4 -100 -40 -80 -40 {}
T {AIN} -75 -46 0 0 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=OUTP dir=out}
L 4 80 -100 100 -100 {}
T {OUTP} 75 -106 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=OUTN dir=out}
L 4 80 -80 100 -80 {}
T {OUTN} 75 -86 0 1 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VCTRL dir=in}
L 4 -100 -20 -80 -20 {}
T {VCTRL} -75 -26 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VP dir=inout}
L 4 80 -60 100 -60 {}
T {VP} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VN dir=inout}
L 4 80 -40 100 -40 {}
T {VN} 75 -46 0 1 0.15 0.15 {}
T {@name} -75 -140 0 0 0.2 0.2 {}
T {@symname} -75 125 0 0 0.2 0.2 {}
