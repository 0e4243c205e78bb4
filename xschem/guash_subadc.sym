v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist guash_subadc"
template="name=x1 spiceprefix=X"}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=INP dir=in}
L 4 -100 -110 -80 -110 {}
T {INP} -75 -116 0 0 0.12 0.12 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=INN dir=in}
L 4 -100 -90 -80 -90 {}
T {INN} -75 -96 0 0 0.12 0.12 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VCMI dir=in}
L 4 -100 -70 -80 -70 {}
T {VCMI} -75 -76 0 0 0.12 0.12 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VTP dir=in}
L 4 -100 -50 -80 -50 {}
T {VTP} -75 -56 0 0 0.12 0.12 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VTN dir=in}
L 4 -100 -30 -80 -30 {}
T {VTN} -75 -36 0 0 0.12 0.12 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=P1 dir=in}
L 4 -100 -10 -80 -10 {}
T {P1} -75 -16 0 0 0.12 0.12 {}
B 5 -102.5 7.5 -97.5 12.5 {name=P1B dir=in}
L 4 -100 10 -80 10 {}
T {P1B} -75 4 0 0 0.12 0.12 {}
B 5 -102.5 27.5 -97.5 32.5 {name=P1E dir=in}
L 4 -100 30 -80 30 {}
T {P1E} -75 24 0 0 0.12 0.12 {}
B 5 -102.5 47.5 -97.5 52.5 {name=P1EB dir=in}
L 4 -100 50 -80 50 {}
T {P1EB} -75 44 0 0 0.12 0.12 {}
B 5 -102.5 67.5 -97.5 72.5 {name=P2 dir=in}
L 4 -100 70 -80 70 {}
T {P2} -75 64 0 0 0.12 0.12 {}
B 5 -102.5 87.5 -97.5 92.5 {name=P2B dir=in}
L 4 -100 90 -80 90 {}
T {P2B} -75 84 0 0 0.12 0.12 {}
B 5 -102.5 107.5 -97.5 112.5 {name=EN dir=in}
L 4 -100 110 -80 110 {}
T {EN} -75 104 0 0 0.12 0.12 {}
B 5 97.5 -22.5 102.5 -17.5 {name=DP dir=out}
L 4 80 -20 100 -20 {}
T {DP} 55 -26 0 0 0.12 0.12 {}
B 5 97.5 17.5 102.5 22.5 {name=DN dir=out}
L 4 80 20 100 20 {}
T {DN} 55 14 0 0 0.12 0.12 {}
T {@name} -70 -135 0 0 0.2 0.2 {}
T {guash_subadc} -40 120 0 0 0.2 0.2 {}
