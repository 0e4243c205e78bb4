v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guash_latch: StrongARM comparator, skewed inverters, NOR SR latch. CK high evaluates, CK low precharges and the latch holds. Q=1 when INP>INN.} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -400 -500 0 0 {name=p6 lab=Q}
C {devices/opin.sym} -400 -480 0 0 {name=p7 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MT W=6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} 20 430 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l3 lab=CK}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 lab=VSS}
T {6/0.15: tail switch; wide so TAIL falls in ~50 ps and the pair starts at full Vgs} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 300 0 0 {name=M1 W=5 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 270 0 0 {name=l5 lab=XP}
C {devices/lab_pin.sym} -180 330 0 0 {name=l6 lab=TAIL}
C {devices/lab_pin.sym} -220 300 0 0 {name=l7 lab=INP}
C {devices/lab_pin.sym} -180 300 0 0 {name=l8 lab=VSS}
T {5/0.35 LVT: input pair. WL=1.75 um2: pair sigma 7.7/sqrt(WL)=5.8 mV (kit Avt 5.46 mV um); L 0.35 for current (speed) at CM 0.8 V, LVT for the low CM; own instance} -140 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=M2 W=5 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l9 lab=XN}
C {devices/lab_pin.sym} 220 330 0 0 {name=l10 lab=TAIL}
C {devices/lab_pin.sym} 180 300 0 0 {name=l11 lab=INN}
C {devices/lab_pin.sym} 220 300 0 0 {name=l12 lab=VSS}
T {5/0.35 LVT: the other input device, separate instance so the two mismatch apart} 260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 150 0 0 {name=M3 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 120 0 0 {name=l13 lab=OXP}
C {devices/lab_pin.sym} -180 180 0 0 {name=l14 lab=XP}
C {devices/lab_pin.sym} -220 150 0 0 {name=l15 lab=OXN}
C {devices/lab_pin.sym} -180 150 0 0 {name=l16 lab=VSS}
T {1.5/0.15: latch nmos; min L for regeneration speed, its offset is divided by the pair gain} -140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M4 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 120 0 0 {name=l17 lab=OXN}
C {devices/lab_pin.sym} 220 180 0 0 {name=l18 lab=XN}
C {devices/lab_pin.sym} 180 150 0 0 {name=l19 lab=OXP}
C {devices/lab_pin.sym} 220 150 0 0 {name=l20 lab=VSS}
T {1.5/0.15: latch nmos, separate instance} 260 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -180 30 0 0 {name=l22 lab=OXP}
C {devices/lab_pin.sym} -220 0 0 0 {name=l23 lab=OXN}
C {devices/lab_pin.sym} -180 0 0 0 {name=l24 lab=VDD}
T {1/0.15: latch pmos; pulls the losing output back to VDD, no current after the decision} -140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 0 {name=l26 lab=OXN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l27 lab=OXP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l28 lab=VDD}
T {1/0.15: latch pmos, separate instance} 260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 0 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -30 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} -480 30 0 0 {name=l30 lab=OXP}
C {devices/lab_pin.sym} -520 0 0 0 {name=l31 lab=CK}
C {devices/lab_pin.sym} -480 0 0 0 {name=l32 lab=VDD}
T {0.84/0.15: precharge OXP to VDD in CK low; min L for low cap} -440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 520 30 0 0 {name=l34 lab=OXN}
C {devices/lab_pin.sym} 480 0 0 0 {name=l35 lab=CK}
C {devices/lab_pin.sym} 520 0 0 0 {name=l36 lab=VDD}
T {0.84/0.15: precharge OXN} 560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 200 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 170 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} -480 230 0 0 {name=l38 lab=XP}
C {devices/lab_pin.sym} -520 200 0 0 {name=l39 lab=CK}
C {devices/lab_pin.sym} -480 200 0 0 {name=l40 lab=VDD}
T {0.84/0.15: precharge XP, clears the last decision (no memory)} -440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 520 230 0 0 {name=l42 lab=XN}
C {devices/lab_pin.sym} 480 200 0 0 {name=l43 lab=CK}
C {devices/lab_pin.sym} 520 200 0 0 {name=l44 lab=VDD}
T {0.84/0.15: precharge XN} 560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MIPP W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l46 lab=SET}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l47 lab=OXP}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l48 lab=VDD}
T {0.84/0.15 against 2/0.15 nmos: skewed inverter, trip 0.77 V at tt (0.71 V ss_cold), below the common-mode dip of OXP/OXN (to ~1 V), so a pending decision never sets the latch} 860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=MIPN W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 20 0 0 {name=l49 lab=SET}
C {devices/lab_pin.sym} 820 80 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 780 50 0 0 {name=l51 lab=OXP}
C {devices/lab_pin.sym} 820 50 0 0 {name=l52 lab=VSS}
T {2/0.15: inverter nmos, strong for the low trip} 860 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=MINP W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 820 280 0 0 {name=l54 lab=RST}
C {devices/lab_pin.sym} 780 250 0 0 {name=l55 lab=OXN}
C {devices/lab_pin.sym} 820 250 0 0 {name=l56 lab=VDD}
T {0.84/0.15: same skewed inverter on OXN; both outputs see equal loads} 860 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MINN W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l57 lab=RST}
C {devices/lab_pin.sym} 820 430 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 780 400 0 0 {name=l59 lab=OXN}
C {devices/lab_pin.sym} 820 400 0 0 {name=l60 lab=VSS}
T {2/0.15: inverter nmos} 860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MQP1 W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l62 lab=QM}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l63 lab=RST}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l64 lab=VDD}
T {4/0.15: Q=NOR(RST,QB); series pmos 4 wide to raise 20 fF in ~0.1 ns at ss} 1260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -80 0 0 {name=MQP2 W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -110 0 0 {name=l65 lab=QM}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l66 lab=Q}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=l67 lab=QB}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l68 lab=VDD}
T {4/0.15: series pmos, cross-coupled input} 1260 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=MQN1 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l69 lab=Q}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l71 lab=RST}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l72 lab=VSS}
T {1.5/0.15: reset pull-down} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 180 0 0 {name=MQN2 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l73 lab=Q}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l75 lab=QB}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l76 lab=VSS}
T {1.5/0.15: hold pull-down} 1260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MBP1 W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l78 lab=QBM}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l79 lab=SET}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l80 lab=VDD}
T {4/0.15: QB=NOR(SET,Q); series pmos} 1660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -80 0 0 {name=MBP2 W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -110 0 0 {name=l81 lab=QBM}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l82 lab=QB}
C {devices/lab_pin.sym} 1580 -80 0 0 {name=l83 lab=Q}
C {devices/lab_pin.sym} 1620 -80 0 0 {name=l84 lab=VDD}
T {4/0.15: series pmos, cross-coupled input} 1660 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 60 0 0 {name=MBN1 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l85 lab=QB}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l87 lab=SET}
C {devices/lab_pin.sym} 1620 60 0 0 {name=l88 lab=VSS}
T {1.5/0.15: set pull-down} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 180 0 0 {name=MBN2 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l89 lab=QB}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1580 180 0 0 {name=l91 lab=Q}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l92 lab=VSS}
T {1.5/0.15: hold pull-down} 1660 160 0 0 0.2 0.2 {}
