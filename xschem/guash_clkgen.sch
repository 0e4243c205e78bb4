v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guash_clkgen: two-phase non-overlapping clock generator, 50 MHz. CLK high = track (P1), low = hold (P2). P1E falls before P1 (ckb vs delayed ck), P2 rises after P1B is high, P1 rises after P2B is high, P2E falls before P2 (ck vs delayed ckb). Each pair: predriver+driver for one line, always-on TG+driver for the other. Driver sizes are set by the 0.35 mW budget (loads alone 0.314 mW).} -400 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=P1}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=P1B}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=P1E}
C {devices/opin.sym} -400 -180 0 0 {name=p7 lab=P1EB}
C {devices/opin.sym} -400 -160 0 0 {name=p8 lab=P2}
C {devices/opin.sym} -400 -140 0 0 {name=p9 lab=P2B}
C {devices/opin.sym} -400 -120 0 0 {name=p10 lab=P2E}
C {devices/opin.sym} -400 -100 0 0 {name=p11 lab=P2EB}
C {devices/opin.sym} -400 -80 0 0 {name=p12 lab=CKD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI0 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15: CLK input inverter, min n / 0.6 p: CLK pin load ~2 fF} 40 -70 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ckb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPI0 W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.6/0.15: CLK input inverter, min n / 0.6 p: CLK pin load ~2 fF} 540 -70 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 520 30 0 0 {name=l6 lab=ckb}
C {devices/lab_pin.sym} 520 0 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15: second CLK inverter: ck for the NOR of P2E and the P1 delay} 1040 -70 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 lab=ck}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 980 0 0 0 {name=l12 lab=ckb}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPI1 W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.6/0.15: second CLK inverter: ck for the NOR of P2E and the P1 delay} 1540 -70 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l14 lab=ck}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l16 lab=ckb}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MND10 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15: P1E lead: 2 min inverters delay ck into the P1 latch} 2040 -70 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 lab=d1_0}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l20 lab=ck}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MPD10 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15: P1E lead: 2 min inverters delay ck into the P1 latch} 2540 -70 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l22 lab=d1_0}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l24 lab=ck}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MND11 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15: P1E lead, second stage} 3040 -70 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l25 lab=ck_d}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l28 lab=d1_0}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MPD11 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15: P1E lead, second stage} 3540 -70 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l30 lab=ck_d}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l32 lab=d1_0}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MND20 W=0.42 L=0.45 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.45: P2E lead: L=0.45 keeps lead >= 0.2 ns at ff_cold} 40 230 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 lab=d2_0}
C {devices/lab_pin.sym} 20 330 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l36 lab=ckb}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MPD20 W=0.42 L=0.45 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.45: P2E lead: L=0.45 keeps lead >= 0.2 ns at ff_cold} 540 230 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 270 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 520 330 0 0 {name=l38 lab=d2_0}
C {devices/lab_pin.sym} 520 300 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 480 300 0 0 {name=l40 lab=ckb}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MND21 W=0.42 L=0.45 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.45: P2E lead, second stage (L=0.45)} 1040 230 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l41 lab=ckb_d}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 980 300 0 0 {name=l44 lab=d2_0}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MPD21 W=0.42 L=0.45 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.45: P2E lead, second stage (L=0.45)} 1540 230 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l46 lab=ckb_d}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l48 lab=d2_0}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MNA1A W=1.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.6/0.15: P1 latch NAND(ck_d, P2B): P1 waits for P2B high; feeds P1 driver gate via TG} 2040 230 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l49 lab=a1}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l50 lab=a1_x}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l52 lab=ck_d}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=MNA1B W=1.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.6/0.15: P1 latch NAND(ck_d, P2B): P1 waits for P2B high; feeds P1 driver gate via TG} 2540 230 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2520 270 0 0 {name=l53 lab=a1_x}
C {devices/lab_pin.sym} 2520 330 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 2520 300 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l56 lab=P2B}
C {sky130_fd_pr/pfet_01v8.sym} 3000 300 0 0 {name=MPA1A W=1.92 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.92/0.15: P1 latch NAND(ck_d, P2B): P1 waits for P2B high; feeds P1 driver gate via TG} 3040 230 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l58 lab=a1}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l60 lab=ck_d}
C {sky130_fd_pr/pfet_01v8.sym} 3500 300 0 0 {name=MPA1B W=1.92 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.92/0.15: P1 latch NAND(ck_d, P2B): P1 waits for P2B high; feeds P1 driver gate via TG} 3540 230 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3520 270 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 3520 330 0 0 {name=l62 lab=a1}
C {devices/lab_pin.sym} 3520 300 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 3480 300 0 0 {name=l64 lab=P2B}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNA2A W=1.28 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.28/0.15: P2 latch NAND(ckb_d, P1B): P2 waits for P1B high; feeds P2 driver gate via TG} 40 530 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l65 lab=a2}
C {devices/lab_pin.sym} 20 630 0 0 {name=l66 lab=a2_x}
C {devices/lab_pin.sym} 20 600 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l68 lab=ckb_d}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MNA2B W=1.28 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.28/0.15: P2 latch NAND(ckb_d, P1B): P2 waits for P1B high; feeds P2 driver gate via TG} 540 530 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 570 0 0 {name=l69 lab=a2_x}
C {devices/lab_pin.sym} 520 630 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 520 600 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 480 600 0 0 {name=l72 lab=P1B}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPA2A W=1.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.6/0.15: P2 latch NAND(ckb_d, P1B): P2 waits for P1B high; feeds P2 driver gate via TG} 1040 530 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l74 lab=a2}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 980 600 0 0 {name=l76 lab=ckb_d}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MPA2B W=1.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.6/0.15: P2 latch NAND(ckb_d, P1B): P2 waits for P1B high; feeds P2 driver gate via TG} 1540 530 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l78 lab=a2}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l80 lab=P1B}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MPE1A W=1.7 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.7/0.15: P1E = NOR(ckb, a1): falls on ckb, ahead of P1; p wide for the series pair} 2040 530 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l82 lab=e1_x}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l84 lab=ckb}
C {sky130_fd_pr/pfet_01v8.sym} 2500 600 0 0 {name=MPE1B W=1.7 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.7/0.15: P1E = NOR(ckb, a1): falls on ckb, ahead of P1; p wide for the series pair} 2540 530 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2520 570 0 0 {name=l85 lab=e1_x}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l86 lab=e1}
C {devices/lab_pin.sym} 2520 600 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l88 lab=a1}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=MNE1A W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15: P1E = NOR(ckb, a1): falls on ckb, ahead of P1; p wide for the series pair} 3040 530 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l89 lab=e1}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l92 lab=ckb}
C {sky130_fd_pr/nfet_01v8.sym} 3500 600 0 0 {name=MNE1B W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15: P1E = NOR(ckb, a1): falls on ckb, ahead of P1; p wide for the series pair} 3540 530 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3520 570 0 0 {name=l93 lab=e1}
C {devices/lab_pin.sym} 3520 630 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 3520 600 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 3480 600 0 0 {name=l96 lab=a1}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPE2A W=1.2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.2/0.15: P2E = NOR(ck, a2): falls on ck, ahead of P2; p wide for the series pair} 40 830 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 20 930 0 0 {name=l98 lab=e2_x}
C {devices/lab_pin.sym} 20 900 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l100 lab=ck}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=MPE2B W=1.2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.2/0.15: P2E = NOR(ck, a2): falls on ck, ahead of P2; p wide for the series pair} 540 830 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 870 0 0 {name=l101 lab=e2_x}
C {devices/lab_pin.sym} 520 930 0 0 {name=l102 lab=e2}
C {devices/lab_pin.sym} 520 900 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 480 900 0 0 {name=l104 lab=a2}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MNE2A W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15: P2E = NOR(ck, a2): falls on ck, ahead of P2; p wide for the series pair} 1040 830 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l105 lab=e2}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 980 900 0 0 {name=l108 lab=ck}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MNE2B W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15: P2E = NOR(ck, a2): falls on ck, ahead of P2; p wide for the series pair} 1540 830 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l109 lab=e2}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l112 lab=a2}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MNP1M W=0.64 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.64/0.15: predriver of P1B driver, FO~5} 2040 830 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l113 lab=p1_m}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l116 lab=a1}
C {sky130_fd_pr/pfet_01v8.sym} 2500 900 0 0 {name=MPP1M W=1.76 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.76/0.15: predriver of P1B driver, FO~5} 2540 830 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2520 870 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 2520 930 0 0 {name=l118 lab=p1_m}
C {devices/lab_pin.sym} 2520 900 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l120 lab=a1}
C {sky130_fd_pr/nfet_01v8.sym} 3000 900 0 0 {name=MNP1T W=0.96 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.96/0.15: always-on TG: delay matched to predriver P1M so P1/P1B cross together} 3040 830 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3020 870 0 0 {name=l121 lab=p1_t}
C {devices/lab_pin.sym} 3020 930 0 0 {name=l122 lab=a1}
C {devices/lab_pin.sym} 3020 900 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2980 900 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 900 0 0 {name=MPP1T W=0.96 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.96/0.15: always-on TG: delay matched to predriver P1M so P1/P1B cross together} 3540 830 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3520 870 0 0 {name=l125 lab=a1}
C {devices/lab_pin.sym} 3520 930 0 0 {name=l126 lab=p1_t}
C {devices/lab_pin.sym} 3520 900 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 3480 900 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNP1D W=3.32 L=0.15 nf=2 mult=1 ad="'W/2*0.29'" as="'W*0.29'" pd="'2*(W/2+0.29)'" ps="'4*(W/2+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3.32/0.15: P1B driver, 400 fF: size set by the 0.35 mW budget; p/n ~2.5 centres skew over -40..125 C} 40 1130 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l129 lab=P1B}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l132 lab=p1_m}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=MPP1D W=8.44 L=0.15 nf=2 mult=1 ad="'W/2*0.29'" as="'W*0.29'" pd="'2*(W/2+0.29)'" ps="'4*(W/2+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {8.44/0.15: P1B driver, 400 fF: size set by the 0.35 mW budget; p/n ~2.5 centres skew over -40..125 C} 540 1130 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l134 lab=P1B}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l136 lab=p1_m}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MNP1DB W=3.32 L=0.15 nf=2 mult=1 ad="'W/2*0.29'" as="'W*0.29'" pd="'2*(W/2+0.29)'" ps="'4*(W/2+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3.32/0.15: P1 driver, 400 fF: same as P1B driver} 1040 1130 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l137 lab=P1}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l140 lab=p1_t}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MPP1DB W=8.44 L=0.15 nf=2 mult=1 ad="'W/2*0.29'" as="'W*0.29'" pd="'2*(W/2+0.29)'" ps="'4*(W/2+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {8.44/0.15: P1 driver, 400 fF: same as P1B driver} 1540 1130 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l142 lab=P1}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l144 lab=p1_t}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MNP1EM W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15: predriver of P1E driver} 2040 1130 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l145 lab=p1e_m}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l148 lab=e1}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1200 0 0 {name=MPP1EM W=0.88 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.88/0.15: predriver of P1E driver} 2540 1130 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2520 1170 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 2520 1230 0 0 {name=l150 lab=p1e_m}
C {devices/lab_pin.sym} 2520 1200 0 0 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 2480 1200 0 0 {name=l152 lab=e1}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=MNP1ET W=0.48 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.48/0.15: always-on TG matched to P1EM} 3040 1130 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3020 1170 0 0 {name=l153 lab=p1e_t}
C {devices/lab_pin.sym} 3020 1230 0 0 {name=l154 lab=e1}
C {devices/lab_pin.sym} 3020 1200 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1200 0 0 {name=MPP1ET W=0.48 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.48/0.15: always-on TG matched to P1EM} 3540 1130 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3520 1170 0 0 {name=l157 lab=e1}
C {devices/lab_pin.sym} 3520 1230 0 0 {name=l158 lab=p1e_t}
C {devices/lab_pin.sym} 3520 1200 0 0 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 3480 1200 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNP1ED W=1.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.6/0.15: P1E driver, 200 fF: half the P1 drivers} 40 1430 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l161 lab=P1E}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l164 lab=p1e_m}
C {sky130_fd_pr/pfet_01v8.sym} 500 1500 0 0 {name=MPP1ED W=3.95 L=0.15 nf=2 mult=1 ad="'W/2*0.29'" as="'W*0.29'" pd="'2*(W/2+0.29)'" ps="'4*(W/2+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {3.95/0.15: P1E driver, 200 fF: half the P1 drivers} 540 1430 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l166 lab=P1E}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l168 lab=p1e_m}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=MNP1EDB W=1.92 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.92/0.15: P1EB driver, 200 fF: n up 20% to centre P1E/P1EB skew} 1040 1430 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l169 lab=P1EB}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l172 lab=p1e_t}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=MPP1EDB W=4.39 L=0.15 nf=2 mult=1 ad="'W/2*0.29'" as="'W*0.29'" pd="'2*(W/2+0.29)'" ps="'4*(W/2+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4.39/0.15: P1EB driver, 200 fF: n up 20% to centre P1E/P1EB skew} 1540 1430 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l174 lab=P1EB}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l176 lab=p1e_t}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MNP2M W=0.48 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.48/0.15: predriver of P2B driver} 2040 1430 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l177 lab=p2_m}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l180 lab=a2}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1500 0 0 {name=MPP2M W=1.28 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.28/0.15: predriver of P2B driver} 2540 1430 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2520 1470 0 0 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 2520 1530 0 0 {name=l182 lab=p2_m}
C {devices/lab_pin.sym} 2520 1500 0 0 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 2480 1500 0 0 {name=l184 lab=a2}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1500 0 0 {name=MNP2T W=0.72 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.72/0.15: always-on TG matched to P2M} 3040 1430 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3020 1470 0 0 {name=l185 lab=p2_t}
C {devices/lab_pin.sym} 3020 1530 0 0 {name=l186 lab=a2}
C {devices/lab_pin.sym} 3020 1500 0 0 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l188 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1500 0 0 {name=MPP2T W=0.72 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.72/0.15: always-on TG matched to P2M} 3540 1430 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3520 1470 0 0 {name=l189 lab=a2}
C {devices/lab_pin.sym} 3520 1530 0 0 {name=l190 lab=p2_t}
C {devices/lab_pin.sym} 3520 1500 0 0 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 3480 1500 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNP2D W=2.52 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2.52/0.15: P2B driver, 300 fF: 3/4 of the P1 drivers} 40 1730 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l193 lab=P2B}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l195 lab=VSS}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l196 lab=p2_m}
C {sky130_fd_pr/pfet_01v8.sym} 500 1800 0 0 {name=MPP2D W=6.55 L=0.15 nf=2 mult=1 ad="'W/2*0.29'" as="'W*0.29'" pd="'2*(W/2+0.29)'" ps="'4*(W/2+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {6.55/0.15: P2B driver, 300 fF: 3/4 of the P1 drivers} 540 1730 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 1770 0 0 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 520 1830 0 0 {name=l198 lab=P2B}
C {devices/lab_pin.sym} 520 1800 0 0 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l200 lab=p2_m}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=MNP2DB W=2.4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2.4/0.15: P2 driver, 300 fF: 3/4 of the P1 drivers} 1040 1730 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 1770 0 0 {name=l201 lab=P2}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l204 lab=p2_t}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1800 0 0 {name=MPP2DB W=6.55 L=0.15 nf=2 mult=1 ad="'W/2*0.29'" as="'W*0.29'" pd="'2*(W/2+0.29)'" ps="'4*(W/2+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {6.55/0.15: P2 driver, 300 fF: 3/4 of the P1 drivers} 1540 1730 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 1770 0 0 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=l206 lab=P2}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l208 lab=p2_t}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MNP2EM W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15: predriver of P2E driver} 2040 1730 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l209 lab=p2e_m}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l212 lab=e2}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1800 0 0 {name=MPP2EM W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15: predriver of P2E driver} 2540 1730 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2520 1770 0 0 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 2520 1830 0 0 {name=l214 lab=p2e_m}
C {devices/lab_pin.sym} 2520 1800 0 0 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 2480 1800 0 0 {name=l216 lab=e2}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1800 0 0 {name=MNP2ET W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.6/0.15: always-on TG matched to P2EM} 3040 1730 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3020 1770 0 0 {name=l217 lab=p2e_t}
C {devices/lab_pin.sym} 3020 1830 0 0 {name=l218 lab=e2}
C {devices/lab_pin.sym} 3020 1800 0 0 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 2980 1800 0 0 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1800 0 0 {name=MPP2ET W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.6/0.15: always-on TG matched to P2EM} 3540 1730 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3520 1770 0 0 {name=l221 lab=e2}
C {devices/lab_pin.sym} 3520 1830 0 0 {name=l222 lab=p2e_t}
C {devices/lab_pin.sym} 3520 1800 0 0 {name=l223 lab=VDD}
C {devices/lab_pin.sym} 3480 1800 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MNP2ED W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/0.15: P2E driver, 60 fF: 2x the power-optimal size, for skew over temperature} 40 2030 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l225 lab=P2E}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l227 lab=VSS}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l228 lab=p2e_m}
C {sky130_fd_pr/pfet_01v8.sym} 500 2100 0 0 {name=MPP2ED W=2.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.6/0.15: P2E driver, 60 fF: 2x the power-optimal size, for skew over temperature} 540 2030 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 2070 0 0 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 520 2130 0 0 {name=l230 lab=P2E}
C {devices/lab_pin.sym} 520 2100 0 0 {name=l231 lab=VDD}
C {devices/lab_pin.sym} 480 2100 0 0 {name=l232 lab=p2e_m}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2100 0 0 {name=MNP2EDB W=1.2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.2/0.15: P2EB driver, 60 fF: n up 20% to centre skew} 1040 2030 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 2070 0 0 {name=l233 lab=P2EB}
C {devices/lab_pin.sym} 1020 2130 0 0 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l236 lab=p2e_t}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2100 0 0 {name=MPP2EDB W=2.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.6/0.15: P2EB driver, 60 fF: n up 20% to centre skew} 1540 2030 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 2070 0 0 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 1520 2130 0 0 {name=l238 lab=P2EB}
C {devices/lab_pin.sym} 1520 2100 0 0 {name=l239 lab=VDD}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l240 lab=p2e_t}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=MNK W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.6/0.15: CKD = not a2: rises with P2, after P1B is high; 20 fF} 2040 2030 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 2070 0 0 {name=l241 lab=CKD}
C {devices/lab_pin.sym} 2020 2130 0 0 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 2020 2100 0 0 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l244 lab=a2}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2100 0 0 {name=MPK W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.5/0.15: CKD = not a2: rises with P2, after P1B is high; 20 fF} 2540 2030 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2520 2070 0 0 {name=l245 lab=VDD}
C {devices/lab_pin.sym} 2520 2130 0 0 {name=l246 lab=CKD}
C {devices/lab_pin.sym} 2520 2100 0 0 {name=l247 lab=VDD}
C {devices/lab_pin.sym} 2480 2100 0 0 {name=l248 lab=a2}
