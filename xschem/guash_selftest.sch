v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guash_selftest: two StrongARM latches judging values sampled at the end of a hold.
While TSEL is high (test active) the sampling TGs follow VCTRL, OUTP and OUTN during P2E and open at P2E's fall, before
P2 opens the flip switches; the latches fire in the next track (CKS = P1 and STRBEN), so their kickback lands on the
small sampling capacitors, never on VCTRL or the outputs. When TSEL is low every sampling TG is off: the block is
isolated from the core.
SEL = 0 (window): latch A: VCTRL > VTHL; latch B: VTHH > VCTRL.
SEL = 1 (step):   latch A: OUTP > OUTN (sign); latch B: OUTP > OUTN + a*(VSZH - VSZL) (size, a ~ 0.8), independent of the
output common mode: XCNH samples OUTN with its lower plate at VSZL, and the plate then moves to VSZH.} -900 -1000 0 0 0.22 0.22 {}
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
T {Sampling enable SE = P2E and TSEL (NAND 1/0.15 + inverter); SEB is the NAND's output.} -600 -620 0 0 0.2 0.2 {}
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
T {Strobe CKS = P1 and STRBEN; the inverter (2/4 um) drives both latches' clock inputs.} -100 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -500 0 0 {name=MPCK1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -530 0 0 {name=l25a lab=VDD}
C {devices/lab_pin.sym} -120 -500 0 0 {name=l25b lab=P1}
C {devices/lab_pin.sym} -80 -470 0 0 {name=l25c lab=CKN}
C {devices/lab_pin.sym} -80 -500 0 0 {name=l25d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 50 -500 0 0 {name=MPCK2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 -530 0 0 {name=l26a lab=VDD}
C {devices/lab_pin.sym} 30 -500 0 0 {name=l26b lab=STRBEN}
C {devices/lab_pin.sym} 70 -470 0 0 {name=l26c lab=CKN}
C {devices/lab_pin.sym} 70 -500 0 0 {name=l26d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 -380 0 0 {name=MNCK1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -410 0 0 {name=l27a lab=CKN}
C {devices/lab_pin.sym} -120 -380 0 0 {name=l27b lab=P1}
C {devices/lab_pin.sym} -80 -350 0 0 {name=l27c lab=CKX}
C {devices/lab_pin.sym} -80 -380 0 0 {name=l27d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 50 -380 0 0 {name=MNCK2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 -410 0 0 {name=l28a lab=CKX}
C {devices/lab_pin.sym} 30 -380 0 0 {name=l28b lab=STRBEN}
C {devices/lab_pin.sym} 70 -350 0 0 {name=l28c lab=VSS}
C {devices/lab_pin.sym} 70 -380 0 0 {name=l28d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=MP_CKS W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l29a lab=VDD}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l29b lab=CKN}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l29c lab=CKS}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l29d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -420 0 0 {name=MN_CKS W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l30a lab=CKS}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l30b lab=CKN}
C {devices/lab_pin.sym} 220 -390 0 0 {name=l30c lab=VSS}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l30d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 350 -500 0 0 {name=MP_SELB W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -530 0 0 {name=l31a lab=VDD}
C {devices/lab_pin.sym} 330 -500 0 0 {name=l31b lab=SEL}
C {devices/lab_pin.sym} 370 -470 0 0 {name=l31c lab=SELB}
C {devices/lab_pin.sym} 370 -500 0 0 {name=l31d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 350 -420 0 0 {name=MN_SELB W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -450 0 0 {name=l32a lab=SELB}
C {devices/lab_pin.sym} 330 -420 0 0 {name=l32b lab=SEL}
C {devices/lab_pin.sym} 370 -390 0 0 {name=l32c lab=VSS}
C {devices/lab_pin.sym} 370 -420 0 0 {name=l32d lab=VSS}
T {Sampling TGs: 1/0.15 n + 2/0.15 p (0.5/1 on VCTRL): tau < 0.1 ns on their caps; on VCTRL a sample cap that already
holds last cycle's value moves it by well under a millivolt.} -600 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -150 0 0 {name=MN_SV W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -180 0 0 {name=l33a lab=VCTRL}
C {devices/lab_pin.sym} -620 -150 0 0 {name=l33b lab=SE}
C {devices/lab_pin.sym} -580 -120 0 0 {name=l33c lab=CVS}
C {devices/lab_pin.sym} -580 -150 0 0 {name=l33d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 -150 0 0 {name=MP_SV W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -180 0 0 {name=l34a lab=CVS}
C {devices/lab_pin.sym} -520 -150 0 0 {name=l34b lab=SEB}
C {devices/lab_pin.sym} -480 -120 0 0 {name=l34c lab=VCTRL}
C {devices/lab_pin.sym} -480 -150 0 0 {name=l34d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -350 -150 0 0 {name=MN_SP W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -330 -180 0 0 {name=l35a lab=OUTP}
C {devices/lab_pin.sym} -370 -150 0 0 {name=l35b lab=SE}
C {devices/lab_pin.sym} -330 -120 0 0 {name=l35c lab=CPS}
C {devices/lab_pin.sym} -330 -150 0 0 {name=l35d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -250 -150 0 0 {name=MP_SP W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 -180 0 0 {name=l36a lab=CPS}
C {devices/lab_pin.sym} -270 -150 0 0 {name=l36b lab=SEB}
C {devices/lab_pin.sym} -230 -120 0 0 {name=l36c lab=OUTP}
C {devices/lab_pin.sym} -230 -150 0 0 {name=l36d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -150 0 0 {name=MN_SN W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l37a lab=OUTN}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l37b lab=SE}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l37c lab=CNS}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l37d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MP_SN W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l38a lab=CNS}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l38b lab=SEB}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l38c lab=OUTN}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l38d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 -150 0 0 {name=MN_SNH W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 170 -180 0 0 {name=l39a lab=OUTN}
C {devices/lab_pin.sym} 130 -150 0 0 {name=l39b lab=SE}
C {devices/lab_pin.sym} 170 -120 0 0 {name=l39c lab=CNH}
C {devices/lab_pin.sym} 170 -150 0 0 {name=l39d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 -150 0 0 {name=MP_SNH W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -180 0 0 {name=l40a lab=CNH}
C {devices/lab_pin.sym} 230 -150 0 0 {name=l40b lab=SEB}
C {devices/lab_pin.sym} 270 -120 0 0 {name=l40c lab=OUTN}
C {devices/lab_pin.sym} 270 -150 0 0 {name=l40d lab=VDD}
T {Sample caps: XCV 3x3 um (20 fF) keeps the first sample's disturbance of VCTRL to ~0.1 V, which the loop removes
in the four cycles before the window is judged; XCP, XCN 4x4 um (34 fF) and XCNH 6x6 um (75 fF, for a ~0.8 shift ratio
against its ~18 fF of latch gate and junctions) hold the outputs against the latches' kickback.} 400 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -150 0 0 {name=XCV W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -180 0 0 {name=l41a lab=CVS}
C {devices/lab_pin.sym} 450 -120 0 0 {name=l41b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -150 0 0 {name=XCP W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 550 -180 0 0 {name=l42a lab=CPS}
C {devices/lab_pin.sym} 550 -120 0 0 {name=l42b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -150 0 0 {name=XCN W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 650 -180 0 0 {name=l43a lab=CNS}
C {devices/lab_pin.sym} 650 -120 0 0 {name=l43b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -150 0 0 {name=XCNH W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 750 -180 0 0 {name=l44a lab=CNH}
C {devices/lab_pin.sym} 750 -120 0 0 {name=l44b lab=BSH}
T {XCNH's lower plate: VSZL while sampling (SE), VSZH otherwise. 1/0.15 n + 2/0.15 p.} 850 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 -150 0 0 {name=MN_BL W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 870 -180 0 0 {name=l45a lab=BSH}
C {devices/lab_pin.sym} 830 -150 0 0 {name=l45b lab=SE}
C {devices/lab_pin.sym} 870 -120 0 0 {name=l45c lab=VSZL}
C {devices/lab_pin.sym} 870 -150 0 0 {name=l45d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 950 -150 0 0 {name=MP_BL W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -180 0 0 {name=l46a lab=VSZL}
C {devices/lab_pin.sym} 930 -150 0 0 {name=l46b lab=SEB}
C {devices/lab_pin.sym} 970 -120 0 0 {name=l46c lab=BSH}
C {devices/lab_pin.sym} 970 -150 0 0 {name=l46d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -150 0 0 {name=MN_BH W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l47a lab=BSH}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l47b lab=SEB}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l47c lab=VSZH}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l47d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MP_BH W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l48a lab=VSZH}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l48b lab=SE}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l48c lab=BSH}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l48d lab=VDD}
T {Input muxes (static, set by SEL in hold before the sampled cycle): 1/0.15 n + 2/0.15 p.} -600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 150 0 0 {name=MN_MAP1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 120 0 0 {name=l49a lab=CPS}
C {devices/lab_pin.sym} -620 150 0 0 {name=l49b lab=SEL}
C {devices/lab_pin.sym} -580 180 0 0 {name=l49c lab=AP}
C {devices/lab_pin.sym} -580 150 0 0 {name=l49d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 150 0 0 {name=MP_MAP1 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 120 0 0 {name=l50a lab=AP}
C {devices/lab_pin.sym} -520 150 0 0 {name=l50b lab=SELB}
C {devices/lab_pin.sym} -480 180 0 0 {name=l50c lab=CPS}
C {devices/lab_pin.sym} -480 150 0 0 {name=l50d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -350 150 0 0 {name=MN_MAP0 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -330 120 0 0 {name=l51a lab=CVS}
C {devices/lab_pin.sym} -370 150 0 0 {name=l51b lab=SELB}
C {devices/lab_pin.sym} -330 180 0 0 {name=l51c lab=AP}
C {devices/lab_pin.sym} -330 150 0 0 {name=l51d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -250 150 0 0 {name=MP_MAP0 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 120 0 0 {name=l52a lab=AP}
C {devices/lab_pin.sym} -270 150 0 0 {name=l52b lab=SEL}
C {devices/lab_pin.sym} -230 180 0 0 {name=l52c lab=CVS}
C {devices/lab_pin.sym} -230 150 0 0 {name=l52d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 150 0 0 {name=MN_MAN1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 120 0 0 {name=l53a lab=CNS}
C {devices/lab_pin.sym} -120 150 0 0 {name=l53b lab=SEL}
C {devices/lab_pin.sym} -80 180 0 0 {name=l53c lab=AN}
C {devices/lab_pin.sym} -80 150 0 0 {name=l53d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MP_MAN1 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l54a lab=AN}
C {devices/lab_pin.sym} -20 150 0 0 {name=l54b lab=SELB}
C {devices/lab_pin.sym} 20 180 0 0 {name=l54c lab=CNS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l54d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 150 0 0 {name=MN_MAN0 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 170 120 0 0 {name=l55a lab=VTHL}
C {devices/lab_pin.sym} 130 150 0 0 {name=l55b lab=SELB}
C {devices/lab_pin.sym} 170 180 0 0 {name=l55c lab=AN}
C {devices/lab_pin.sym} 170 150 0 0 {name=l55d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 150 0 0 {name=MP_MAN0 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 120 0 0 {name=l56a lab=AN}
C {devices/lab_pin.sym} 230 150 0 0 {name=l56b lab=SEL}
C {devices/lab_pin.sym} 270 180 0 0 {name=l56c lab=VTHL}
C {devices/lab_pin.sym} 270 150 0 0 {name=l56d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 350 0 0 {name=MN_MBP1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 320 0 0 {name=l57a lab=CPS}
C {devices/lab_pin.sym} -620 350 0 0 {name=l57b lab=SEL}
C {devices/lab_pin.sym} -580 380 0 0 {name=l57c lab=BP}
C {devices/lab_pin.sym} -580 350 0 0 {name=l57d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 350 0 0 {name=MP_MBP1 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 320 0 0 {name=l58a lab=BP}
C {devices/lab_pin.sym} -520 350 0 0 {name=l58b lab=SELB}
C {devices/lab_pin.sym} -480 380 0 0 {name=l58c lab=CPS}
C {devices/lab_pin.sym} -480 350 0 0 {name=l58d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -350 350 0 0 {name=MN_MBP0 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -330 320 0 0 {name=l59a lab=VTHH}
C {devices/lab_pin.sym} -370 350 0 0 {name=l59b lab=SELB}
C {devices/lab_pin.sym} -330 380 0 0 {name=l59c lab=BP}
C {devices/lab_pin.sym} -330 350 0 0 {name=l59d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -250 350 0 0 {name=MP_MBP0 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 320 0 0 {name=l60a lab=BP}
C {devices/lab_pin.sym} -270 350 0 0 {name=l60b lab=SEL}
C {devices/lab_pin.sym} -230 380 0 0 {name=l60c lab=VTHH}
C {devices/lab_pin.sym} -230 350 0 0 {name=l60d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 350 0 0 {name=MN_MBN1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 320 0 0 {name=l61a lab=CNH}
C {devices/lab_pin.sym} -120 350 0 0 {name=l61b lab=SEL}
C {devices/lab_pin.sym} -80 380 0 0 {name=l61c lab=BN}
C {devices/lab_pin.sym} -80 350 0 0 {name=l61d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=MP_MBN1 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 0 {name=l62a lab=BN}
C {devices/lab_pin.sym} -20 350 0 0 {name=l62b lab=SELB}
C {devices/lab_pin.sym} 20 380 0 0 {name=l62c lab=CNH}
C {devices/lab_pin.sym} 20 350 0 0 {name=l62d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 350 0 0 {name=MN_MBN0 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 170 320 0 0 {name=l63a lab=CVS}
C {devices/lab_pin.sym} 130 350 0 0 {name=l63b lab=SELB}
C {devices/lab_pin.sym} 170 380 0 0 {name=l63c lab=BN}
C {devices/lab_pin.sym} 170 350 0 0 {name=l63d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 350 0 0 {name=MP_MBN0 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 320 0 0 {name=l64a lab=BN}
C {devices/lab_pin.sym} 230 350 0 0 {name=l64b lab=SEL}
C {devices/lab_pin.sym} 270 380 0 0 {name=l64c lab=CVS}
C {devices/lab_pin.sym} 270 350 0 0 {name=l64d lab=VDD}
T {Latch A (sign / low threshold) and latch B (size / high threshold): guash_latch.} 500 560 0 0 0.2 0.2 {}
C {guash_latch.sym} 600 700 0 0 {name=LA}
C {devices/lab_pin.sym} 600 620 0 0 {name=la1 lab=VDD}
C {devices/lab_pin.sym} 600 780 0 0 {name=la2 lab=VSS}
C {devices/lab_pin.sym} 520 660 0 0 {name=la3 lab=CKS}
C {devices/lab_pin.sym} 520 700 0 0 {name=la4 lab=AP}
C {devices/lab_pin.sym} 520 740 0 0 {name=la5 lab=AN}
C {devices/lab_pin.sym} 680 680 0 0 {name=la6 lab=QA}
C {devices/lab_pin.sym} 680 720 0 0 {name=la7 lab=QAN}
C {guash_latch.sym} 900 700 0 0 {name=LB}
C {devices/lab_pin.sym} 900 620 0 0 {name=lb1 lab=VDD}
C {devices/lab_pin.sym} 900 780 0 0 {name=lb2 lab=VSS}
C {devices/lab_pin.sym} 820 660 0 0 {name=lb3 lab=CKS}
C {devices/lab_pin.sym} 820 700 0 0 {name=lb4 lab=BP}
C {devices/lab_pin.sym} 820 740 0 0 {name=lb5 lab=BN}
C {devices/lab_pin.sym} 980 680 0 0 {name=lb6 lab=QB}
C {devices/lab_pin.sym} 980 720 0 0 {name=lb7 lab=QBN}
