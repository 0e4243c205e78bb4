v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guash_selftest: two StrongARM latches judging values sampled at the end of a hold.
Each latch input has its own 6x6 um sampling capacitor (76 fF; the four are equal, so both latches see one divider
a = C/(C + latch gate and switch parasitics), about 0.88, within +-3 % over the corners), so a latch's kickback lands
equally on both of its inputs and never on VCTRL or the outputs: the sampling TGs are open when the latches fire. The mode inputs choose
what the capacitors sample, during P2E of a hold while TSEL is high (SE = P2E and TSEL); P2E falls before P2 opens
the flip switches. The latches fire in the next track (CKS = P1 and STRBEN). With TSEL low every sampling TG is
off: the block is isolated from the core.
Window (SELCM = SELSZ = 0):  A: VCTRL > VTHL;            B: VTHH > VCTRL.
Common mode (SELCM = 1, a hold with no step; input at VCMI, so each output sits at the held CM within the offset):
                             A: VCMH > OUTP;             B: OUTN > VCML.
Size (SELSZ = 1, the held test step; both comparisons differential, so the CM drops out):
                             A: OUTP > OUTN + a*VSZL;    B: OUTN + a*VSZH > OUTP.
The size offsets: CAN (A) and CBP (B) sample OUTN with their lower plates on VSS; after the sample the plates move
to VSZL (CAN) or VSZH (CBP), which lifts the sampled OUTN by a*VSZL or a*VSZH, and raises the latch inputs' common
mode (a StrongARM with an n input pair decides slowly below 0.6 V at ss_cold). The other input's lower plate (CAP,
CBN) sits on the same reference through an equal TG for the whole size mode, so at the strobe both inputs of a latch
see the same lower-plate impedance and the kickback moves them alike. A positive step above the low edge and below
the high edge passes; an inverted, missing or half-sized step fails A, a step too large fails B.
KICK (the recovery test): MP_KICK1/2 pull VCTRL to VDD for the cycle KICK is high; the loop must bring it back.} -900 -1300 0 0 0.22 0.22 {}
C {devices/iopin.sym} -880 -840 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -880 -820 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -880 -800 0 0 {name=p3 lab=VCTRL}
C {devices/ipin.sym} -880 -780 0 0 {name=p4 lab=VTHL}
C {devices/ipin.sym} -880 -760 0 0 {name=p5 lab=VTHH}
C {devices/ipin.sym} -880 -740 0 0 {name=p6 lab=VCML}
C {devices/ipin.sym} -880 -720 0 0 {name=p7 lab=VCMH}
C {devices/ipin.sym} -880 -700 0 0 {name=p8 lab=VSZL}
C {devices/ipin.sym} -880 -680 0 0 {name=p9 lab=VSZH}
C {devices/ipin.sym} -880 -660 0 0 {name=p10 lab=OUTP}
C {devices/ipin.sym} -880 -640 0 0 {name=p11 lab=OUTN}
C {devices/ipin.sym} -880 -620 0 0 {name=p12 lab=P2E}
C {devices/ipin.sym} -880 -600 0 0 {name=p13 lab=P1}
C {devices/ipin.sym} -880 -580 0 0 {name=p14 lab=TSEL}
C {devices/ipin.sym} -880 -560 0 0 {name=p15 lab=SELCM}
C {devices/ipin.sym} -880 -540 0 0 {name=p16 lab=SELSZ}
C {devices/ipin.sym} -880 -520 0 0 {name=p17 lab=STRBEN}
C {devices/ipin.sym} -880 -500 0 0 {name=p18 lab=KICK}
C {devices/opin.sym} -880 -480 0 0 {name=p19 lab=QA}
C {devices/opin.sym} -880 -460 0 0 {name=p20 lab=QAN}
C {devices/opin.sym} -880 -440 0 0 {name=p21 lab=QB}
C {devices/opin.sym} -880 -420 0 0 {name=p22 lab=QBN}
T {Control gates: NAND/NOR 1/0.15 n (2/0.15 p in the NOR's series stack) and inverters 1/2 um; CKS 2/4 um (both
latches' clocks). SE = P2E and TSEL; WM = not (SELCM or SELSZ); SW = SE and WM; SC = SE and SELCM; SS = SE and
SELSZ; SX = SE and not WM; SH = SELSZ and not SE, SHD = SH two inverters later; CKS = P1 and STRBEN. Each with
its complement. The shifted lower plates follow SHD, two gates after the top plates' TGs have opened.} -600 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -500 0 0 {name=MPSE1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -530 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -580 -470 0 0 {name=l2 lab=SEB}
C {devices/lab_pin.sym} -620 -500 0 0 {name=l3 lab=P2E}
C {devices/lab_pin.sym} -580 -500 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -470 -500 0 0 {name=MPSE2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -450 -530 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -450 -470 0 0 {name=l6 lab=SEB}
C {devices/lab_pin.sym} -490 -500 0 0 {name=l7 lab=TSEL}
C {devices/lab_pin.sym} -450 -500 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -340 -500 0 0 {name=MNSE1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 -530 0 0 {name=l9 lab=SEB}
C {devices/lab_pin.sym} -320 -470 0 0 {name=l10 lab=SEBX}
C {devices/lab_pin.sym} -360 -500 0 0 {name=l11 lab=P2E}
C {devices/lab_pin.sym} -320 -500 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -210 -500 0 0 {name=MNSE2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -190 -530 0 0 {name=l13 lab=SEBX}
C {devices/lab_pin.sym} -190 -470 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -230 -500 0 0 {name=l15 lab=TSEL}
C {devices/lab_pin.sym} -190 -500 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -80 -500 0 0 {name=MP_SE W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 -530 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -60 -470 0 0 {name=l18 lab=SE}
C {devices/lab_pin.sym} -100 -500 0 0 {name=l19 lab=SEB}
C {devices/lab_pin.sym} -60 -500 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 50 -500 0 0 {name=MN_SE W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 -530 0 0 {name=l21 lab=SE}
C {devices/lab_pin.sym} 70 -470 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 30 -500 0 0 {name=l23 lab=SEB}
C {devices/lab_pin.sym} 70 -500 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 -500 0 0 {name=MPWM1 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l26 lab=WMX}
C {devices/lab_pin.sym} 160 -500 0 0 {name=l27 lab=SELCM}
C {devices/lab_pin.sym} 200 -500 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 310 -500 0 0 {name=MPWM2 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 330 -530 0 0 {name=l29 lab=WMX}
C {devices/lab_pin.sym} 330 -470 0 0 {name=l30 lab=WM}
C {devices/lab_pin.sym} 290 -500 0 0 {name=l31 lab=SELSZ}
C {devices/lab_pin.sym} 330 -500 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 -500 0 0 {name=MNWM1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -530 0 0 {name=l33 lab=WM}
C {devices/lab_pin.sym} 460 -470 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l35 lab=SELCM}
C {devices/lab_pin.sym} 460 -500 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 570 -500 0 0 {name=MNWM2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 590 -530 0 0 {name=l37 lab=WM}
C {devices/lab_pin.sym} 590 -470 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 550 -500 0 0 {name=l39 lab=SELSZ}
C {devices/lab_pin.sym} 590 -500 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MP_WMB W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l42 lab=WMB}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l43 lab=WM}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 830 -500 0 0 {name=MN_WMB W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 850 -530 0 0 {name=l45 lab=WMB}
C {devices/lab_pin.sym} 850 -470 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 810 -500 0 0 {name=l47 lab=WM}
C {devices/lab_pin.sym} 850 -500 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -600 -350 0 0 {name=MPSW1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -380 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -580 -320 0 0 {name=l50 lab=SWB}
C {devices/lab_pin.sym} -620 -350 0 0 {name=l51 lab=SE}
C {devices/lab_pin.sym} -580 -350 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -470 -350 0 0 {name=MPSW2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -450 -380 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} -450 -320 0 0 {name=l54 lab=SWB}
C {devices/lab_pin.sym} -490 -350 0 0 {name=l55 lab=WM}
C {devices/lab_pin.sym} -450 -350 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -340 -350 0 0 {name=MNSW1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 -380 0 0 {name=l57 lab=SWB}
C {devices/lab_pin.sym} -320 -320 0 0 {name=l58 lab=SWBX}
C {devices/lab_pin.sym} -360 -350 0 0 {name=l59 lab=SE}
C {devices/lab_pin.sym} -320 -350 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -210 -350 0 0 {name=MNSW2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -190 -380 0 0 {name=l61 lab=SWBX}
C {devices/lab_pin.sym} -190 -320 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} -230 -350 0 0 {name=l63 lab=WM}
C {devices/lab_pin.sym} -190 -350 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -80 -350 0 0 {name=MP_SW W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 -380 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} -60 -320 0 0 {name=l66 lab=SW}
C {devices/lab_pin.sym} -100 -350 0 0 {name=l67 lab=SWB}
C {devices/lab_pin.sym} -60 -350 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 50 -350 0 0 {name=MN_SW W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 -380 0 0 {name=l69 lab=SW}
C {devices/lab_pin.sym} 70 -320 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 30 -350 0 0 {name=l71 lab=SWB}
C {devices/lab_pin.sym} 70 -350 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 -350 0 0 {name=MPSC1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -380 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 200 -320 0 0 {name=l74 lab=SCB}
C {devices/lab_pin.sym} 160 -350 0 0 {name=l75 lab=SE}
C {devices/lab_pin.sym} 200 -350 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 310 -350 0 0 {name=MPSC2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 330 -380 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 330 -320 0 0 {name=l78 lab=SCB}
C {devices/lab_pin.sym} 290 -350 0 0 {name=l79 lab=SELCM}
C {devices/lab_pin.sym} 330 -350 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 -350 0 0 {name=MNSC1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -380 0 0 {name=l81 lab=SCB}
C {devices/lab_pin.sym} 460 -320 0 0 {name=l82 lab=SCBX}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l83 lab=SE}
C {devices/lab_pin.sym} 460 -350 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 570 -350 0 0 {name=MNSC2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 590 -380 0 0 {name=l85 lab=SCBX}
C {devices/lab_pin.sym} 590 -320 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 550 -350 0 0 {name=l87 lab=SELCM}
C {devices/lab_pin.sym} 590 -350 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -350 0 0 {name=MP_SC W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -380 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 720 -320 0 0 {name=l90 lab=SC}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l91 lab=SCB}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 830 -350 0 0 {name=MN_SC W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 850 -380 0 0 {name=l93 lab=SC}
C {devices/lab_pin.sym} 850 -320 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 810 -350 0 0 {name=l95 lab=SCB}
C {devices/lab_pin.sym} 850 -350 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -600 -200 0 0 {name=MPSS1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -230 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -580 -170 0 0 {name=l98 lab=SSB}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l99 lab=SE}
C {devices/lab_pin.sym} -580 -200 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -470 -200 0 0 {name=MPSS2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -450 -230 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} -450 -170 0 0 {name=l102 lab=SSB}
C {devices/lab_pin.sym} -490 -200 0 0 {name=l103 lab=SELSZ}
C {devices/lab_pin.sym} -450 -200 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -340 -200 0 0 {name=MNSS1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 -230 0 0 {name=l105 lab=SSB}
C {devices/lab_pin.sym} -320 -170 0 0 {name=l106 lab=SSBX}
C {devices/lab_pin.sym} -360 -200 0 0 {name=l107 lab=SE}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -210 -200 0 0 {name=MNSS2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -190 -230 0 0 {name=l109 lab=SSBX}
C {devices/lab_pin.sym} -190 -170 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} -230 -200 0 0 {name=l111 lab=SELSZ}
C {devices/lab_pin.sym} -190 -200 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -80 -200 0 0 {name=MP_SS W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 -230 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} -60 -170 0 0 {name=l114 lab=SS}
C {devices/lab_pin.sym} -100 -200 0 0 {name=l115 lab=SSB}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 50 -200 0 0 {name=MN_SS W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 -230 0 0 {name=l117 lab=SS}
C {devices/lab_pin.sym} 70 -170 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 30 -200 0 0 {name=l119 lab=SSB}
C {devices/lab_pin.sym} 70 -200 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 -200 0 0 {name=MPSX1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l122 lab=SXB}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l123 lab=SE}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 310 -200 0 0 {name=MPSX2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 330 -230 0 0 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 330 -170 0 0 {name=l126 lab=SXB}
C {devices/lab_pin.sym} 290 -200 0 0 {name=l127 lab=WMB}
C {devices/lab_pin.sym} 330 -200 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 -200 0 0 {name=MNSX1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -230 0 0 {name=l129 lab=SXB}
C {devices/lab_pin.sym} 460 -170 0 0 {name=l130 lab=SXBX}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l131 lab=SE}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 570 -200 0 0 {name=MNSX2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 590 -230 0 0 {name=l133 lab=SXBX}
C {devices/lab_pin.sym} 590 -170 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 550 -200 0 0 {name=l135 lab=WMB}
C {devices/lab_pin.sym} 590 -200 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MP_SX W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l138 lab=SX}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l139 lab=SXB}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 830 -200 0 0 {name=MN_SX W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 850 -230 0 0 {name=l141 lab=SX}
C {devices/lab_pin.sym} 850 -170 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 810 -200 0 0 {name=l143 lab=SXB}
C {devices/lab_pin.sym} 850 -200 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -600 -50 0 0 {name=MP_SZB W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -80 0 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} -580 -20 0 0 {name=l146 lab=SZB}
C {devices/lab_pin.sym} -620 -50 0 0 {name=l147 lab=SELSZ}
C {devices/lab_pin.sym} -580 -50 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -470 -50 0 0 {name=MN_SZB W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -450 -80 0 0 {name=l149 lab=SZB}
C {devices/lab_pin.sym} -450 -20 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} -490 -50 0 0 {name=l151 lab=SELSZ}
C {devices/lab_pin.sym} -450 -50 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -340 -50 0 0 {name=MPSH1 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 -80 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} -320 -20 0 0 {name=l154 lab=SHX}
C {devices/lab_pin.sym} -360 -50 0 0 {name=l155 lab=SE}
C {devices/lab_pin.sym} -320 -50 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -210 -50 0 0 {name=MPSH2 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -190 -80 0 0 {name=l157 lab=SHX}
C {devices/lab_pin.sym} -190 -20 0 0 {name=l158 lab=SH}
C {devices/lab_pin.sym} -230 -50 0 0 {name=l159 lab=SZB}
C {devices/lab_pin.sym} -190 -50 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -80 -50 0 0 {name=MNSH1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 -80 0 0 {name=l161 lab=SH}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l162 lab=VSS}
C {devices/lab_pin.sym} -100 -50 0 0 {name=l163 lab=SE}
C {devices/lab_pin.sym} -60 -50 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 50 -50 0 0 {name=MNSH2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 -80 0 0 {name=l165 lab=SH}
C {devices/lab_pin.sym} 70 -20 0 0 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 30 -50 0 0 {name=l167 lab=SZB}
C {devices/lab_pin.sym} 70 -50 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 -50 0 0 {name=MP_SHB W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 200 -20 0 0 {name=l170 lab=SHB}
C {devices/lab_pin.sym} 160 -50 0 0 {name=l171 lab=SH}
C {devices/lab_pin.sym} 200 -50 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 310 -50 0 0 {name=MN_SHB W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 330 -80 0 0 {name=l173 lab=SHB}
C {devices/lab_pin.sym} 330 -20 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 290 -50 0 0 {name=l175 lab=SH}
C {devices/lab_pin.sym} 330 -50 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 -50 0 0 {name=MP_SHD W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -80 0 0 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 460 -20 0 0 {name=l178 lab=SHD}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l179 lab=SHB}
C {devices/lab_pin.sym} 460 -50 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 570 -50 0 0 {name=MN_SHD W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 590 -80 0 0 {name=l181 lab=SHD}
C {devices/lab_pin.sym} 590 -20 0 0 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 550 -50 0 0 {name=l183 lab=SHB}
C {devices/lab_pin.sym} 590 -50 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -50 0 0 {name=MP_SHDB W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l186 lab=SHDB}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l187 lab=SHD}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 830 -50 0 0 {name=MN_SHDB W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 850 -80 0 0 {name=l189 lab=SHDB}
C {devices/lab_pin.sym} 850 -20 0 0 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 810 -50 0 0 {name=l191 lab=SHD}
C {devices/lab_pin.sym} 850 -50 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -600 100 0 0 {name=MPCK1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 70 0 0 {name=l193 lab=VDD}
C {devices/lab_pin.sym} -580 130 0 0 {name=l194 lab=CKN}
C {devices/lab_pin.sym} -620 100 0 0 {name=l195 lab=P1}
C {devices/lab_pin.sym} -580 100 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -470 100 0 0 {name=MPCK2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -450 70 0 0 {name=l197 lab=VDD}
C {devices/lab_pin.sym} -450 130 0 0 {name=l198 lab=CKN}
C {devices/lab_pin.sym} -490 100 0 0 {name=l199 lab=STRBEN}
C {devices/lab_pin.sym} -450 100 0 0 {name=l200 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -340 100 0 0 {name=MNCK1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 70 0 0 {name=l201 lab=CKN}
C {devices/lab_pin.sym} -320 130 0 0 {name=l202 lab=CKNX}
C {devices/lab_pin.sym} -360 100 0 0 {name=l203 lab=P1}
C {devices/lab_pin.sym} -320 100 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -210 100 0 0 {name=MNCK2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -190 70 0 0 {name=l205 lab=CKNX}
C {devices/lab_pin.sym} -190 130 0 0 {name=l206 lab=VSS}
C {devices/lab_pin.sym} -230 100 0 0 {name=l207 lab=STRBEN}
C {devices/lab_pin.sym} -190 100 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -80 100 0 0 {name=MP_CKS W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 70 0 0 {name=l209 lab=VDD}
C {devices/lab_pin.sym} -60 130 0 0 {name=l210 lab=CKS}
C {devices/lab_pin.sym} -100 100 0 0 {name=l211 lab=CKN}
C {devices/lab_pin.sym} -60 100 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 50 100 0 0 {name=MN_CKS W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 70 0 0 {name=l213 lab=CKS}
C {devices/lab_pin.sym} 70 130 0 0 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 30 100 0 0 {name=l215 lab=CKN}
C {devices/lab_pin.sym} 70 100 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 100 0 0 {name=MP_KB W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 200 130 0 0 {name=l218 lab=KICKB}
C {devices/lab_pin.sym} 160 100 0 0 {name=l219 lab=KICK}
C {devices/lab_pin.sym} 200 100 0 0 {name=l220 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 310 100 0 0 {name=MN_KB W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 330 70 0 0 {name=l221 lab=KICKB}
C {devices/lab_pin.sym} 330 130 0 0 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 290 100 0 0 {name=l223 lab=KICK}
C {devices/lab_pin.sym} 330 100 0 0 {name=l224 lab=VSS}
T {MP_KICK1, MP_KICK2: two 6/0.5 um p devices in series pull VCTRL (about 0.25 pF of VCR gate and CMFB) to VDD
against the CMFB's charge sharing in the kick cycle's track (2/0.5 um left VCTRL at 1.30 V at ss_cold, inside
the window, and the kick check failed a good part). Off (gates at VDD) in every other cycle, where VCTRL floats through each hold: a single 2/0.15 device
leaked about 60 nA into it at 125 C (VCTRL rose 13 mV in a 51 ns hold at ff_hot, and ac's op check failed); the
stack and the longer channel cut that leakage by orders of magnitude.} 700 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MP_KICK1 W=6 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 720 130 0 0 {name=l226 lab=KX}
C {devices/lab_pin.sym} 680 100 0 0 {name=l227 lab=KICKB}
C {devices/lab_pin.sym} 720 100 0 0 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 830 100 0 0 {name=MP_KICK2 W=6 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 850 70 0 0 {name=l229 lab=KX}
C {devices/lab_pin.sym} 850 130 0 0 {name=l230 lab=VCTRL}
C {devices/lab_pin.sym} 810 100 0 0 {name=l231 lab=KICKB}
C {devices/lab_pin.sym} 850 100 0 0 {name=l232 lab=VDD}
T {Sampling TGs: 1/0.15 n lvt + 1/0.35 p lvt. Both devices lvt: with a regular p device the TG from OUTP (0.96 V)
barely conducted at ss_cold and CAP ended 90 mV short of it; larger lvt devices (2/0.15 + 4/0.35) moved the size
edges from 46 % to 77 % of the nominal step over the corners with their charge and capacitance.
Latch A inputs CAP, CAN; latch B inputs CBP, CBN.} -600 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 350 0 0 {name=MN_A_W W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 320 0 0 {name=l233 lab=VCTRL}
C {devices/lab_pin.sym} -580 380 0 0 {name=l234 lab=CAP}
C {devices/lab_pin.sym} -620 350 0 0 {name=l235 lab=SW}
C {devices/lab_pin.sym} -580 350 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -470 350 0 0 {name=MP_A_W W=1 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -450 320 0 0 {name=l237 lab=VCTRL}
C {devices/lab_pin.sym} -450 380 0 0 {name=l238 lab=CAP}
C {devices/lab_pin.sym} -490 350 0 0 {name=l239 lab=SWB}
C {devices/lab_pin.sym} -450 350 0 0 {name=l240 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -340 350 0 0 {name=MN_A_C W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -320 320 0 0 {name=l241 lab=VCMH}
C {devices/lab_pin.sym} -320 380 0 0 {name=l242 lab=CAP}
C {devices/lab_pin.sym} -360 350 0 0 {name=l243 lab=SC}
C {devices/lab_pin.sym} -320 350 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -210 350 0 0 {name=MP_A_C W=1 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -190 320 0 0 {name=l245 lab=VCMH}
C {devices/lab_pin.sym} -190 380 0 0 {name=l246 lab=CAP}
C {devices/lab_pin.sym} -230 350 0 0 {name=l247 lab=SCB}
C {devices/lab_pin.sym} -190 350 0 0 {name=l248 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 350 0 0 {name=MN_A_S W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -60 320 0 0 {name=l249 lab=OUTP}
C {devices/lab_pin.sym} -60 380 0 0 {name=l250 lab=CAP}
C {devices/lab_pin.sym} -100 350 0 0 {name=l251 lab=SS}
C {devices/lab_pin.sym} -60 350 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 50 350 0 0 {name=MP_A_S W=1 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 70 320 0 0 {name=l253 lab=OUTP}
C {devices/lab_pin.sym} 70 380 0 0 {name=l254 lab=CAP}
C {devices/lab_pin.sym} 30 350 0 0 {name=l255 lab=SSB}
C {devices/lab_pin.sym} 70 350 0 0 {name=l256 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 350 0 0 {name=MN_AN_W W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 200 320 0 0 {name=l257 lab=VTHL}
C {devices/lab_pin.sym} 200 380 0 0 {name=l258 lab=CAN}
C {devices/lab_pin.sym} 160 350 0 0 {name=l259 lab=SW}
C {devices/lab_pin.sym} 200 350 0 0 {name=l260 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 310 350 0 0 {name=MP_AN_W W=1 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 330 320 0 0 {name=l261 lab=VTHL}
C {devices/lab_pin.sym} 330 380 0 0 {name=l262 lab=CAN}
C {devices/lab_pin.sym} 290 350 0 0 {name=l263 lab=SWB}
C {devices/lab_pin.sym} 330 350 0 0 {name=l264 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 350 0 0 {name=MN_AN_C W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 320 0 0 {name=l265 lab=OUTP}
C {devices/lab_pin.sym} 460 380 0 0 {name=l266 lab=CAN}
C {devices/lab_pin.sym} 420 350 0 0 {name=l267 lab=SC}
C {devices/lab_pin.sym} 460 350 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 570 350 0 0 {name=MP_AN_C W=1 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 590 320 0 0 {name=l269 lab=OUTP}
C {devices/lab_pin.sym} 590 380 0 0 {name=l270 lab=CAN}
C {devices/lab_pin.sym} 550 350 0 0 {name=l271 lab=SCB}
C {devices/lab_pin.sym} 590 350 0 0 {name=l272 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 350 0 0 {name=MN_AN_S W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 320 0 0 {name=l273 lab=OUTN}
C {devices/lab_pin.sym} 720 380 0 0 {name=l274 lab=CAN}
C {devices/lab_pin.sym} 680 350 0 0 {name=l275 lab=SS}
C {devices/lab_pin.sym} 720 350 0 0 {name=l276 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 830 350 0 0 {name=MP_AN_S W=1 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 850 320 0 0 {name=l277 lab=OUTN}
C {devices/lab_pin.sym} 850 380 0 0 {name=l278 lab=CAN}
C {devices/lab_pin.sym} 810 350 0 0 {name=l279 lab=SSB}
C {devices/lab_pin.sym} 850 350 0 0 {name=l280 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 500 0 0 {name=MN_BP_W W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 470 0 0 {name=l281 lab=VTHH}
C {devices/lab_pin.sym} -580 530 0 0 {name=l282 lab=CBP}
C {devices/lab_pin.sym} -620 500 0 0 {name=l283 lab=SW}
C {devices/lab_pin.sym} -580 500 0 0 {name=l284 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -470 500 0 0 {name=MP_BP_W W=1 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -450 470 0 0 {name=l285 lab=VTHH}
C {devices/lab_pin.sym} -450 530 0 0 {name=l286 lab=CBP}
C {devices/lab_pin.sym} -490 500 0 0 {name=l287 lab=SWB}
C {devices/lab_pin.sym} -450 500 0 0 {name=l288 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -340 500 0 0 {name=MN_BP_X W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -320 470 0 0 {name=l289 lab=OUTN}
C {devices/lab_pin.sym} -320 530 0 0 {name=l290 lab=CBP}
C {devices/lab_pin.sym} -360 500 0 0 {name=l291 lab=SX}
C {devices/lab_pin.sym} -320 500 0 0 {name=l292 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -210 500 0 0 {name=MP_BP_X W=1 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -190 470 0 0 {name=l293 lab=OUTN}
C {devices/lab_pin.sym} -190 530 0 0 {name=l294 lab=CBP}
C {devices/lab_pin.sym} -230 500 0 0 {name=l295 lab=SXB}
C {devices/lab_pin.sym} -190 500 0 0 {name=l296 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 500 0 0 {name=MN_BN_W W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -60 470 0 0 {name=l297 lab=VCTRL}
C {devices/lab_pin.sym} -60 530 0 0 {name=l298 lab=CBN}
C {devices/lab_pin.sym} -100 500 0 0 {name=l299 lab=SW}
C {devices/lab_pin.sym} -60 500 0 0 {name=l300 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 50 500 0 0 {name=MP_BN_W W=1 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 70 470 0 0 {name=l301 lab=VCTRL}
C {devices/lab_pin.sym} 70 530 0 0 {name=l302 lab=CBN}
C {devices/lab_pin.sym} 30 500 0 0 {name=l303 lab=SWB}
C {devices/lab_pin.sym} 70 500 0 0 {name=l304 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 500 0 0 {name=MN_BN_C W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 200 470 0 0 {name=l305 lab=VCML}
C {devices/lab_pin.sym} 200 530 0 0 {name=l306 lab=CBN}
C {devices/lab_pin.sym} 160 500 0 0 {name=l307 lab=SC}
C {devices/lab_pin.sym} 200 500 0 0 {name=l308 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 310 500 0 0 {name=MP_BN_C W=1 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 330 470 0 0 {name=l309 lab=VCML}
C {devices/lab_pin.sym} 330 530 0 0 {name=l310 lab=CBN}
C {devices/lab_pin.sym} 290 500 0 0 {name=l311 lab=SCB}
C {devices/lab_pin.sym} 330 500 0 0 {name=l312 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 500 0 0 {name=MN_BN_S W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 470 0 0 {name=l313 lab=OUTP}
C {devices/lab_pin.sym} 460 530 0 0 {name=l314 lab=CBN}
C {devices/lab_pin.sym} 420 500 0 0 {name=l315 lab=SS}
C {devices/lab_pin.sym} 460 500 0 0 {name=l316 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 570 500 0 0 {name=MP_BN_S W=1 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 590 470 0 0 {name=l317 lab=OUTP}
C {devices/lab_pin.sym} 590 530 0 0 {name=l318 lab=CBN}
C {devices/lab_pin.sym} 550 500 0 0 {name=l319 lab=SSB}
C {devices/lab_pin.sym} 590 500 0 0 {name=l320 lab=VDD}
T {Lower plates, each on VSS through a 4/0.15 n or on its reference through a 4/0.15 n lvt + 4/0.15 p TG (about
0.4 kohm: the kickback moves them by a few mV): BA (under CAP) and BB (under CBN) on VSZL / VSZH for the whole size
mode (SELSZ), the plain input's plate; BAN (under CAN) and BBP (under CBP) on VSS during the sample and on VSZL /
VSZH after it (SHD), the shifted input's plate. In the window and common-mode modes every plate sits on VSS.} -600 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 700 0 0 {name=MN_BA0 W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 670 0 0 {name=l321 lab=BA}
C {devices/lab_pin.sym} -580 730 0 0 {name=l322 lab=VSS}
C {devices/lab_pin.sym} -620 700 0 0 {name=l323 lab=SZB}
C {devices/lab_pin.sym} -580 700 0 0 {name=l324 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -470 700 0 0 {name=MN_BA1 W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -450 670 0 0 {name=l325 lab=VSZL}
C {devices/lab_pin.sym} -450 730 0 0 {name=l326 lab=BA}
C {devices/lab_pin.sym} -490 700 0 0 {name=l327 lab=SELSZ}
C {devices/lab_pin.sym} -450 700 0 0 {name=l328 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -340 700 0 0 {name=MP_BA1 W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 670 0 0 {name=l329 lab=VSZL}
C {devices/lab_pin.sym} -320 730 0 0 {name=l330 lab=BA}
C {devices/lab_pin.sym} -360 700 0 0 {name=l331 lab=SZB}
C {devices/lab_pin.sym} -320 700 0 0 {name=l332 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -210 700 0 0 {name=MN_BAN0 W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -190 670 0 0 {name=l333 lab=BAN}
C {devices/lab_pin.sym} -190 730 0 0 {name=l334 lab=VSS}
C {devices/lab_pin.sym} -230 700 0 0 {name=l335 lab=SHDB}
C {devices/lab_pin.sym} -190 700 0 0 {name=l336 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 700 0 0 {name=MN_BAN1 W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -60 670 0 0 {name=l337 lab=VSZL}
C {devices/lab_pin.sym} -60 730 0 0 {name=l338 lab=BAN}
C {devices/lab_pin.sym} -100 700 0 0 {name=l339 lab=SHD}
C {devices/lab_pin.sym} -60 700 0 0 {name=l340 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 50 700 0 0 {name=MP_BAN1 W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 670 0 0 {name=l341 lab=VSZL}
C {devices/lab_pin.sym} 70 730 0 0 {name=l342 lab=BAN}
C {devices/lab_pin.sym} 30 700 0 0 {name=l343 lab=SHDB}
C {devices/lab_pin.sym} 70 700 0 0 {name=l344 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -600 800 0 0 {name=MN_BB0 W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 770 0 0 {name=l345 lab=BB}
C {devices/lab_pin.sym} -580 830 0 0 {name=l346 lab=VSS}
C {devices/lab_pin.sym} -620 800 0 0 {name=l347 lab=SZB}
C {devices/lab_pin.sym} -580 800 0 0 {name=l348 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -470 800 0 0 {name=MN_BB1 W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -450 770 0 0 {name=l349 lab=VSZH}
C {devices/lab_pin.sym} -450 830 0 0 {name=l350 lab=BB}
C {devices/lab_pin.sym} -490 800 0 0 {name=l351 lab=SELSZ}
C {devices/lab_pin.sym} -450 800 0 0 {name=l352 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -340 800 0 0 {name=MP_BB1 W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 770 0 0 {name=l353 lab=VSZH}
C {devices/lab_pin.sym} -320 830 0 0 {name=l354 lab=BB}
C {devices/lab_pin.sym} -360 800 0 0 {name=l355 lab=SZB}
C {devices/lab_pin.sym} -320 800 0 0 {name=l356 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -210 800 0 0 {name=MN_BBP0 W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -190 770 0 0 {name=l357 lab=BBP}
C {devices/lab_pin.sym} -190 830 0 0 {name=l358 lab=VSS}
C {devices/lab_pin.sym} -230 800 0 0 {name=l359 lab=SHDB}
C {devices/lab_pin.sym} -190 800 0 0 {name=l360 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 800 0 0 {name=MN_BBP1 W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -60 770 0 0 {name=l361 lab=VSZH}
C {devices/lab_pin.sym} -60 830 0 0 {name=l362 lab=BBP}
C {devices/lab_pin.sym} -100 800 0 0 {name=l363 lab=SHD}
C {devices/lab_pin.sym} -60 800 0 0 {name=l364 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 50 800 0 0 {name=MP_BBP1 W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 770 0 0 {name=l365 lab=VSZH}
C {devices/lab_pin.sym} 70 830 0 0 {name=l366 lab=BBP}
C {devices/lab_pin.sym} 30 800 0 0 {name=l367 lab=SHDB}
C {devices/lab_pin.sym} 70 800 0 0 {name=l368 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 900 0 0 {name=XCAP W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -600 870 0 0 {name=l369 lab=CAP}
C {devices/lab_pin.sym} -600 930 0 0 {name=l370 lab=BA}
C {sky130_fd_pr/cap_mim_m3_1.sym} -470 900 0 0 {name=XCAN W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -470 870 0 0 {name=l371 lab=CAN}
C {devices/lab_pin.sym} -470 930 0 0 {name=l372 lab=BAN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -340 900 0 0 {name=XCBP W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -340 870 0 0 {name=l373 lab=CBP}
C {devices/lab_pin.sym} -340 930 0 0 {name=l374 lab=BBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} -210 900 0 0 {name=XCBN W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -210 870 0 0 {name=l375 lab=CBN}
C {devices/lab_pin.sym} -210 930 0 0 {name=l376 lab=BB}
T {Latch A (window low edge, CM high edge, size low edge) and latch B (window high edge, CM low edge, size high edge): guash_latch.} -600 1000 0 0 0.2 0.2 {}
C {guash_latch.sym} 0 1150 0 0 {name=LA}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l377 lab=VDD}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l378 lab=VSS}
C {devices/lab_pin.sym} -80 1110 0 0 {name=l379 lab=CKS}
C {devices/lab_pin.sym} -80 1150 0 0 {name=l380 lab=CAP}
C {devices/lab_pin.sym} -80 1190 0 0 {name=l381 lab=CAN}
C {devices/lab_pin.sym} 80 1130 0 0 {name=l382 lab=QA}
C {devices/lab_pin.sym} 80 1170 0 0 {name=l383 lab=QAN}
C {guash_latch.sym} 300 1150 0 0 {name=LB}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l384 lab=VDD}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l385 lab=VSS}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l386 lab=CKS}
C {devices/lab_pin.sym} 220 1150 0 0 {name=l387 lab=CBP}
C {devices/lab_pin.sym} 220 1190 0 0 {name=l388 lab=CBN}
C {devices/lab_pin.sym} 380 1130 0 0 {name=l389 lab=QB}
C {devices/lab_pin.sym} 380 1170 0 0 {name=l390 lab=QBN}
