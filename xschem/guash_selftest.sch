v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guash_selftest: two StrongARM latches judging values sampled at the end of a hold.
Each latch input has its own sampling capacitor, matched in pairs (XCAP = XCAN, XCBP = XCBN), so a latch's
kickback lands equally on both of its inputs (common mode) and never on VCTRL or the outputs: the sampling TGs
are open when the latches fire. SEL chooses what the capacitors sample, during P2E of a hold while TSEL is
high (S1 = SE and SEL, S0 = SE and not SEL, SE = P2E and TSEL); P2E falls before P2 opens the flip switches.
The latches fire in the next track (CKS = P1 and STRBEN). With TSEL low every sampling TG is off: the block
is isolated from the core.
SEL = 0 (window): latch A: VCTRL > VTHL; latch B: VTHH > VCTRL.
SEL = 1 (step):   latch A: OUTP > OUTN (sign); latch B: OUTP > OUTN + a*(VSZH - VSZL) (size, a ~ 0.65),
independent of the output common mode: XCBN samples OUTN with its lower plate at VSZL, and the plate then
moves to VSZH (SH = not SE and SEL).} -900 -1000 0 0 0.22 0.22 {}
C {devices/iopin.sym} -880 -740 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -880 -720 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -880 -700 0 0 {name=p3 lab=VCTRL}
C {devices/ipin.sym} -880 -680 0 0 {name=p4 lab=VTHL}
C {devices/ipin.sym} -880 -660 0 0 {name=p5 lab=VTHH}
C {devices/ipin.sym} -880 -640 0 0 {name=p6 lab=VSZL}
C {devices/ipin.sym} -880 -620 0 0 {name=p7 lab=VSZH}
C {devices/ipin.sym} -880 -600 0 0 {name=p8 lab=OUTP}
C {devices/ipin.sym} -880 -580 0 0 {name=p9 lab=OUTN}
C {devices/ipin.sym} -880 -560 0 0 {name=p10 lab=P2E}
C {devices/ipin.sym} -880 -540 0 0 {name=p11 lab=P1}
C {devices/ipin.sym} -880 -520 0 0 {name=p12 lab=TSEL}
C {devices/ipin.sym} -880 -500 0 0 {name=p13 lab=SEL}
C {devices/ipin.sym} -880 -480 0 0 {name=p14 lab=STRBEN}
C {devices/opin.sym} -880 -460 0 0 {name=p15 lab=QA}
C {devices/opin.sym} -880 -440 0 0 {name=p16 lab=QAN}
C {devices/opin.sym} -880 -420 0 0 {name=p17 lab=QB}
C {devices/opin.sym} -880 -400 0 0 {name=p18 lab=QBN}
T {Control: SE = P2E and TSEL; S1 = SE and SEL; S0 = SE and not SEL; SH = not (SE or not SEL); CKS = P1 and STRBEN.
NAND/NOR 1/0.15 devices and inverters 1/2 um (CKS: 2/4 um for both latches' clocks).} -600 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -500 0 0 {name=MPSE1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -530 0 0 {name=l19a lab=VDD}
C {devices/lab_pin.sym} -620 -500 0 0 {name=l19b lab=P2E}
C {devices/lab_pin.sym} -580 -470 0 0 {name=l19c lab=SEB}
C {devices/lab_pin.sym} -580 -500 0 0 {name=l19d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -450 -500 0 0 {name=MPSE2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -430 -530 0 0 {name=l20a lab=VDD}
C {devices/lab_pin.sym} -470 -500 0 0 {name=l20b lab=TSEL}
C {devices/lab_pin.sym} -430 -470 0 0 {name=l20c lab=SEB}
C {devices/lab_pin.sym} -430 -500 0 0 {name=l20d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -600 -380 0 0 {name=MNSE1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -410 0 0 {name=l21a lab=SEB}
C {devices/lab_pin.sym} -620 -380 0 0 {name=l21b lab=P2E}
C {devices/lab_pin.sym} -580 -350 0 0 {name=l21c lab=SEX}
C {devices/lab_pin.sym} -580 -380 0 0 {name=l21d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -450 -380 0 0 {name=MNSE2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -430 -410 0 0 {name=l22a lab=SEX}
C {devices/lab_pin.sym} -470 -380 0 0 {name=l22b lab=TSEL}
C {devices/lab_pin.sym} -430 -350 0 0 {name=l22c lab=VSS}
C {devices/lab_pin.sym} -430 -380 0 0 {name=l22d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -500 0 0 {name=MP_SE W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -530 0 0 {name=l23a lab=VDD}
C {devices/lab_pin.sym} -320 -500 0 0 {name=l23b lab=SEB}
C {devices/lab_pin.sym} -280 -470 0 0 {name=l23c lab=SE}
C {devices/lab_pin.sym} -280 -500 0 0 {name=l23d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -420 0 0 {name=MN_SE W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -450 0 0 {name=l24a lab=SE}
C {devices/lab_pin.sym} -320 -420 0 0 {name=l24b lab=SEB}
C {devices/lab_pin.sym} -280 -390 0 0 {name=l24c lab=VSS}
C {devices/lab_pin.sym} -280 -420 0 0 {name=l24d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -150 -500 0 0 {name=MP_SELB W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -530 0 0 {name=l25a lab=VDD}
C {devices/lab_pin.sym} -170 -500 0 0 {name=l25b lab=SEL}
C {devices/lab_pin.sym} -130 -470 0 0 {name=l25c lab=SELB}
C {devices/lab_pin.sym} -130 -500 0 0 {name=l25d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -150 -420 0 0 {name=MN_SELB W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -450 0 0 {name=l26a lab=SELB}
C {devices/lab_pin.sym} -170 -420 0 0 {name=l26b lab=SEL}
C {devices/lab_pin.sym} -130 -390 0 0 {name=l26c lab=VSS}
C {devices/lab_pin.sym} -130 -420 0 0 {name=l26d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MPS11 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l27a lab=VDD}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l27b lab=SE}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l27c lab=S1B}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l27d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 150 -500 0 0 {name=MPS12 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -530 0 0 {name=l28a lab=VDD}
C {devices/lab_pin.sym} 130 -500 0 0 {name=l28b lab=SEL}
C {devices/lab_pin.sym} 170 -470 0 0 {name=l28c lab=S1B}
C {devices/lab_pin.sym} 170 -500 0 0 {name=l28d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=MNS11 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l29a lab=S1B}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l29b lab=SE}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l29c lab=S1X}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l29d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 -380 0 0 {name=MNS12 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -410 0 0 {name=l30a lab=S1X}
C {devices/lab_pin.sym} 130 -380 0 0 {name=l30b lab=SEL}
C {devices/lab_pin.sym} 170 -350 0 0 {name=l30c lab=VSS}
C {devices/lab_pin.sym} 170 -380 0 0 {name=l30d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MP_S1 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l31a lab=VDD}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l31b lab=S1B}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l31c lab=S1}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l31d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -420 0 0 {name=MN_S1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l32a lab=S1}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l32b lab=S1B}
C {devices/lab_pin.sym} 320 -390 0 0 {name=l32c lab=VSS}
C {devices/lab_pin.sym} 320 -420 0 0 {name=l32d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 -500 0 0 {name=MPS01 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -530 0 0 {name=l33a lab=VDD}
C {devices/lab_pin.sym} 430 -500 0 0 {name=l33b lab=SE}
C {devices/lab_pin.sym} 470 -470 0 0 {name=l33c lab=S0B}
C {devices/lab_pin.sym} 470 -500 0 0 {name=l33d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MPS02 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l34a lab=VDD}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l34b lab=SELB}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l34c lab=S0B}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l34d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 450 -380 0 0 {name=MNS01 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -410 0 0 {name=l35a lab=S0B}
C {devices/lab_pin.sym} 430 -380 0 0 {name=l35b lab=SE}
C {devices/lab_pin.sym} 470 -350 0 0 {name=l35c lab=S0X}
C {devices/lab_pin.sym} 470 -380 0 0 {name=l35d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -380 0 0 {name=MNS02 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -410 0 0 {name=l36a lab=S0X}
C {devices/lab_pin.sym} 580 -380 0 0 {name=l36b lab=SELB}
C {devices/lab_pin.sym} 620 -350 0 0 {name=l36c lab=VSS}
C {devices/lab_pin.sym} 620 -380 0 0 {name=l36d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 -500 0 0 {name=MP_S0 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -530 0 0 {name=l37a lab=VDD}
C {devices/lab_pin.sym} 730 -500 0 0 {name=l37b lab=S0B}
C {devices/lab_pin.sym} 770 -470 0 0 {name=l37c lab=S0}
C {devices/lab_pin.sym} 770 -500 0 0 {name=l37d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 750 -420 0 0 {name=MN_S0 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -450 0 0 {name=l38a lab=S0}
C {devices/lab_pin.sym} 730 -420 0 0 {name=l38b lab=S0B}
C {devices/lab_pin.sym} 770 -390 0 0 {name=l38c lab=VSS}
C {devices/lab_pin.sym} 770 -420 0 0 {name=l38d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=MPSH1 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l39a lab=VDD}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l39b lab=SE}
C {devices/lab_pin.sym} 920 -470 0 0 {name=l39c lab=SHX}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l39d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -500 0 0 {name=MPSH2 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -530 0 0 {name=l40a lab=SHX}
C {devices/lab_pin.sym} 1030 -500 0 0 {name=l40b lab=SELB}
C {devices/lab_pin.sym} 1070 -470 0 0 {name=l40c lab=SH}
C {devices/lab_pin.sym} 1070 -500 0 0 {name=l40d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -380 0 0 {name=MNSH1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -410 0 0 {name=l41a lab=SH}
C {devices/lab_pin.sym} 880 -380 0 0 {name=l41b lab=SE}
C {devices/lab_pin.sym} 920 -350 0 0 {name=l41c lab=VSS}
C {devices/lab_pin.sym} 920 -380 0 0 {name=l41d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -380 0 0 {name=MNSH2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -410 0 0 {name=l42a lab=SH}
C {devices/lab_pin.sym} 1030 -380 0 0 {name=l42b lab=SELB}
C {devices/lab_pin.sym} 1070 -350 0 0 {name=l42c lab=VSS}
C {devices/lab_pin.sym} 1070 -380 0 0 {name=l42d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=MP_SHB W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l43a lab=VDD}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l43b lab=SH}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l43c lab=SHB}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l43d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -420 0 0 {name=MN_SHB W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l44a lab=SHB}
C {devices/lab_pin.sym} 1180 -420 0 0 {name=l44b lab=SH}
C {devices/lab_pin.sym} 1220 -390 0 0 {name=l44c lab=VSS}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l44d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -500 0 0 {name=MPCK1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -530 0 0 {name=l45a lab=VDD}
C {devices/lab_pin.sym} 1330 -500 0 0 {name=l45b lab=P1}
C {devices/lab_pin.sym} 1370 -470 0 0 {name=l45c lab=CKN}
C {devices/lab_pin.sym} 1370 -500 0 0 {name=l45d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -500 0 0 {name=MPCK2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -530 0 0 {name=l46a lab=VDD}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l46b lab=STRBEN}
C {devices/lab_pin.sym} 1520 -470 0 0 {name=l46c lab=CKN}
C {devices/lab_pin.sym} 1520 -500 0 0 {name=l46d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -380 0 0 {name=MNCK1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -410 0 0 {name=l47a lab=CKN}
C {devices/lab_pin.sym} 1330 -380 0 0 {name=l47b lab=P1}
C {devices/lab_pin.sym} 1370 -350 0 0 {name=l47c lab=CKX}
C {devices/lab_pin.sym} 1370 -380 0 0 {name=l47d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -380 0 0 {name=MNCK2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -410 0 0 {name=l48a lab=CKX}
C {devices/lab_pin.sym} 1480 -380 0 0 {name=l48b lab=STRBEN}
C {devices/lab_pin.sym} 1520 -350 0 0 {name=l48c lab=VSS}
C {devices/lab_pin.sym} 1520 -380 0 0 {name=l48d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -500 0 0 {name=MP_CKS W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -530 0 0 {name=l49a lab=VDD}
C {devices/lab_pin.sym} 1630 -500 0 0 {name=l49b lab=CKN}
C {devices/lab_pin.sym} 1670 -470 0 0 {name=l49c lab=CKS}
C {devices/lab_pin.sym} 1670 -500 0 0 {name=l49d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -420 0 0 {name=MN_CKS W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -450 0 0 {name=l50a lab=CKS}
C {devices/lab_pin.sym} 1630 -420 0 0 {name=l50b lab=CKN}
C {devices/lab_pin.sym} 1670 -390 0 0 {name=l50c lab=VSS}
C {devices/lab_pin.sym} 1670 -420 0 0 {name=l50d lab=VSS}
T {Sampling TGs, two into each capacitor: 1/0.15 n + 2/0.15 p (0.5/1 from VCTRL, for little charge on it):
tau < 0.1 ns on their capacitors.} -600 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -150 0 0 {name=MN_AP1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -180 0 0 {name=l51a lab=OUTP}
C {devices/lab_pin.sym} -620 -150 0 0 {name=l51b lab=S1}
C {devices/lab_pin.sym} -580 -120 0 0 {name=l51c lab=CAP}
C {devices/lab_pin.sym} -580 -150 0 0 {name=l51d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 -150 0 0 {name=MP_AP1 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -180 0 0 {name=l52a lab=CAP}
C {devices/lab_pin.sym} -520 -150 0 0 {name=l52b lab=S1B}
C {devices/lab_pin.sym} -480 -120 0 0 {name=l52c lab=OUTP}
C {devices/lab_pin.sym} -480 -150 0 0 {name=l52d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -350 -150 0 0 {name=MN_AP0 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -330 -180 0 0 {name=l53a lab=VCTRL}
C {devices/lab_pin.sym} -370 -150 0 0 {name=l53b lab=S0}
C {devices/lab_pin.sym} -330 -120 0 0 {name=l53c lab=CAP}
C {devices/lab_pin.sym} -330 -150 0 0 {name=l53d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -250 -150 0 0 {name=MP_AP0 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 -180 0 0 {name=l54a lab=CAP}
C {devices/lab_pin.sym} -270 -150 0 0 {name=l54b lab=S0B}
C {devices/lab_pin.sym} -230 -120 0 0 {name=l54c lab=VCTRL}
C {devices/lab_pin.sym} -230 -150 0 0 {name=l54d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -150 0 0 {name=MN_AN1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l55a lab=OUTN}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l55b lab=S1}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l55c lab=CAN}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l55d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MP_AN1 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l56a lab=CAN}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l56b lab=S1B}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l56c lab=OUTN}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l56d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 -150 0 0 {name=MN_AN0 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 170 -180 0 0 {name=l57a lab=VTHL}
C {devices/lab_pin.sym} 130 -150 0 0 {name=l57b lab=S0}
C {devices/lab_pin.sym} 170 -120 0 0 {name=l57c lab=CAN}
C {devices/lab_pin.sym} 170 -150 0 0 {name=l57d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 -150 0 0 {name=MP_AN0 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -180 0 0 {name=l58a lab=CAN}
C {devices/lab_pin.sym} 230 -150 0 0 {name=l58b lab=S0B}
C {devices/lab_pin.sym} 270 -120 0 0 {name=l58c lab=VTHL}
C {devices/lab_pin.sym} 270 -150 0 0 {name=l58d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 50 0 0 {name=MN_BP1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 20 0 0 {name=l59a lab=OUTP}
C {devices/lab_pin.sym} -620 50 0 0 {name=l59b lab=S1}
C {devices/lab_pin.sym} -580 80 0 0 {name=l59c lab=CBP}
C {devices/lab_pin.sym} -580 50 0 0 {name=l59d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 50 0 0 {name=MP_BP1 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 20 0 0 {name=l60a lab=CBP}
C {devices/lab_pin.sym} -520 50 0 0 {name=l60b lab=S1B}
C {devices/lab_pin.sym} -480 80 0 0 {name=l60c lab=OUTP}
C {devices/lab_pin.sym} -480 50 0 0 {name=l60d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -350 50 0 0 {name=MN_BP0 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -330 20 0 0 {name=l61a lab=VTHH}
C {devices/lab_pin.sym} -370 50 0 0 {name=l61b lab=S0}
C {devices/lab_pin.sym} -330 80 0 0 {name=l61c lab=CBP}
C {devices/lab_pin.sym} -330 50 0 0 {name=l61d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -250 50 0 0 {name=MP_BP0 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 20 0 0 {name=l62a lab=CBP}
C {devices/lab_pin.sym} -270 50 0 0 {name=l62b lab=S0B}
C {devices/lab_pin.sym} -230 80 0 0 {name=l62c lab=VTHH}
C {devices/lab_pin.sym} -230 50 0 0 {name=l62d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 50 0 0 {name=MN_BN1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 20 0 0 {name=l63a lab=OUTN}
C {devices/lab_pin.sym} -120 50 0 0 {name=l63b lab=S1}
C {devices/lab_pin.sym} -80 80 0 0 {name=l63c lab=CBN}
C {devices/lab_pin.sym} -80 50 0 0 {name=l63d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 50 0 0 {name=MP_BN1 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 0 {name=l64a lab=CBN}
C {devices/lab_pin.sym} -20 50 0 0 {name=l64b lab=S1B}
C {devices/lab_pin.sym} 20 80 0 0 {name=l64c lab=OUTN}
C {devices/lab_pin.sym} 20 50 0 0 {name=l64d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 50 0 0 {name=MN_BN0 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 170 20 0 0 {name=l65a lab=VCTRL}
C {devices/lab_pin.sym} 130 50 0 0 {name=l65b lab=S0}
C {devices/lab_pin.sym} 170 80 0 0 {name=l65c lab=CBN}
C {devices/lab_pin.sym} 170 50 0 0 {name=l65d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 50 0 0 {name=MP_BN0 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 20 0 0 {name=l66a lab=CBN}
C {devices/lab_pin.sym} 230 50 0 0 {name=l66b lab=S0B}
C {devices/lab_pin.sym} 270 80 0 0 {name=l66c lab=VCTRL}
C {devices/lab_pin.sym} 270 50 0 0 {name=l66d lab=VDD}
T {Sampling caps: XCAP = XCAN 3x3 um (20 fF), XCBP = XCBN 4x4 um (34 fF; a ~ 0.65 against their ~18 fF of
latch gate and junctions). VCTRL sees 54 fF while it is sampled (window phase only): a first sample moves it by
up to ~0.2 V, which the loop removes before the window is judged four cycles later.} 400 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -150 0 0 {name=XCAP W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -180 0 0 {name=l67a lab=CAP}
C {devices/lab_pin.sym} 450 -120 0 0 {name=l67b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -150 0 0 {name=XCAN W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 550 -180 0 0 {name=l68a lab=CAN}
C {devices/lab_pin.sym} 550 -120 0 0 {name=l68b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -150 0 0 {name=XCBP W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 650 -180 0 0 {name=l69a lab=CBP}
C {devices/lab_pin.sym} 650 -120 0 0 {name=l69b lab=VSZL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -150 0 0 {name=XCBN W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 750 -180 0 0 {name=l70a lab=CBN}
C {devices/lab_pin.sym} 750 -120 0 0 {name=l70b lab=BSH}
T {XCBN's lower plate: VSZH while SH, else VSZL. 1/0.15 n + 2/0.15 p.} 850 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 -150 0 0 {name=MN_BL W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 870 -180 0 0 {name=l71a lab=BSH}
C {devices/lab_pin.sym} 830 -150 0 0 {name=l71b lab=SHB}
C {devices/lab_pin.sym} 870 -120 0 0 {name=l71c lab=VSZL}
C {devices/lab_pin.sym} 870 -150 0 0 {name=l71d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 950 -150 0 0 {name=MP_BL W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -180 0 0 {name=l72a lab=VSZL}
C {devices/lab_pin.sym} 930 -150 0 0 {name=l72b lab=SH}
C {devices/lab_pin.sym} 970 -120 0 0 {name=l72c lab=BSH}
C {devices/lab_pin.sym} 970 -150 0 0 {name=l72d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -150 0 0 {name=MN_BH W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l73a lab=BSH}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l73b lab=SH}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l73c lab=VSZH}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l73d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MP_BH W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l74a lab=VSZH}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l74b lab=SHB}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l74c lab=BSH}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l74d lab=VDD}
T {Latch A (sign / low threshold) and latch B (size / high threshold): guash_latch.} 500 560 0 0 0.2 0.2 {}
C {guash_latch.sym} 600 700 0 0 {name=LA}
C {devices/lab_pin.sym} 600 620 0 0 {name=la1 lab=VDD}
C {devices/lab_pin.sym} 600 780 0 0 {name=la2 lab=VSS}
C {devices/lab_pin.sym} 520 660 0 0 {name=la3 lab=CKS}
C {devices/lab_pin.sym} 520 700 0 0 {name=la4 lab=CAP}
C {devices/lab_pin.sym} 520 740 0 0 {name=la5 lab=CAN}
C {devices/lab_pin.sym} 680 680 0 0 {name=la6 lab=QA}
C {devices/lab_pin.sym} 680 720 0 0 {name=la7 lab=QAN}
C {guash_latch.sym} 900 700 0 0 {name=LB}
C {devices/lab_pin.sym} 900 620 0 0 {name=lb1 lab=VDD}
C {devices/lab_pin.sym} 900 780 0 0 {name=lb2 lab=VSS}
C {devices/lab_pin.sym} 820 660 0 0 {name=lb3 lab=CKS}
C {devices/lab_pin.sym} 820 700 0 0 {name=lb4 lab=CBP}
C {devices/lab_pin.sym} 820 740 0 0 {name=lb5 lab=CBN}
C {devices/lab_pin.sym} 980 680 0 0 {name=lb6 lab=QB}
C {devices/lab_pin.sym} 980 720 0 0 {name=lb7 lab=QBN}
