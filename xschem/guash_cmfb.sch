v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guash_cmfb: the common-mode loop. VCTRL is a state with memory (the VCR gates plus, in track, the two CCM);
no switch ties it to a fixed voltage.
Hold (P2): each CCM sits between its output and VCMI (TG3, TG4): it stores Vo_hold - VCMI.
Track (P1): the CCM control plates join VCTRL (TG1, TG2) while TG5 (on whenever P2 is low) equalises the outputs, so charge sharing gives
  VCTRL(n+1) = (Cg*VCTRL(n) + 2*CCM*(VCMI + Vo_track - Vo_hold)) / (Cg + 2*CCM)      [Cg: VCR gates, ~0.2 pF]
Fixed point: VCTRL - VCMI = Vo_track - Vo_hold. With the inputs at VCMI in track, Vo_track - VCMI equals
(1 + A*beta) times the hold error Vo_hold - VCMI, so the hold common mode lands within (VCTRL - VCMI)/(A*beta) of VCMI.
Sign: Vo high -> VCTRL up -> MVP weaker, MVN stronger -> Vo down: negative feedback in both phases.
In track the island (VCTRL, both control plates) is also a continuous loop through the amplifier's common-mode
gain (design review R2): broken at VCTRL/VCTRLG in ac (cm_track_pm_deg, schematic), loop gain 1.6 (ff_hot) to
26 dB (ss_cold), unity gain 31-87 MHz, phase margin 84 deg (ss_cold) or more at the five corners.
No dead state from all nodes at 0 V: with VCTRL = 0 both outputs sit at VDD in both phases, so Vo_track = Vo_hold
and each cycle pulls VCTRL towards VCMI, where the amplifier conducts and the loop takes over.} -700 -700 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -200 0 0 {name=CCMP W=3.5 L=3.5 MF=2 model=cap_mim_m3_1 spiceprefix=X}
T {CCMP two 3.5x3.5 um units (54 fF; kit model 2 x (2.0 fF/um2 * 12.25 + 0.19 fF/um * 14) = 54.3 fF, 1 % over the
former single 5x5 um, 53.8 fF): two units a side so that CCMP and CCMN are drawn as one 2x2 common-centroid quad
(A B / B A), which matches them against gradients; their mismatch is a common-mode step on VCTRL.
2*CCM against ~0.2 pF of VCR gate moves VCTRL by about a third of its error each cycle (start-up in ~10 cycles),
while loading each output by only 54 fF next to 300 fF.
Metal3 plate (c1) on the output, the low-impedance side, so its substrate parasitic loads no floating node.} -700 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -400 -230 0 0 {name=l1 lab=BP}
C {devices/lab_pin.sym} -400 -170 0 0 {name=l2 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 0 0 0 {name=CCMN W=3.5 L=3.5 MF=2 model=cap_mim_m3_1 spiceprefix=X}
T {CCMN = CCMP (OUTN side)} -360 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l3 lab=BN}
C {devices/lab_pin.sym} -400 30 0 0 {name=l4 lab=OUTN}
T {TG1, TG2 (P1): control plates to VCTRL. 1/0.15 n lvt + 1/0.35 p lvt: VCTRL stays below 1.05 V at every corner, so the n device
carries the charge and the p device is kept small: at 2/0.35 its channel charge moved the hold common mode -9.5 mV
per um at ff_hot (ac, schematic). Small switches
keep their charge injection on VCTRL (~0.2 fC) far below a millivolt.} -100 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -200 0 0 {name=MN_TG1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -230 0 0 {name=l5 lab=BP}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l6 lab=P1}
C {devices/lab_pin.sym} -80 -170 0 0 {name=l7 lab=VCTRL}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP_TG1 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l9 lab=BP}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=P1B}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l11 lab=VCTRL}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 0 0 0 {name=MN_TG2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l13 lab=BN}
C {devices/lab_pin.sym} -120 0 0 0 {name=l14 lab=P1}
C {devices/lab_pin.sym} -80 30 0 0 {name=l15 lab=VCTRL}
C {devices/lab_pin.sym} -80 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP_TG2 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 lab=BN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=P1B}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 lab=VCTRL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 lab=VDD}
T {TG3, TG4 (P2): control plates to VCMI, the only reference. Same sizes as TG1, TG2 (VCMI comes through 50 ohm).} 200 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MN_TG3 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l21 lab=BP}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l22 lab=P2}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l23 lab=VCMI}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MP_TG3 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l25 lab=BP}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l26 lab=P2B}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l27 lab=VCMI}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN_TG4 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l29 lab=BN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l30 lab=P2}
C {devices/lab_pin.sym} 220 30 0 0 {name=l31 lab=VCMI}
C {devices/lab_pin.sym} 220 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MP_TG4 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l33 lab=BN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l34 lab=P2B}
C {devices/lab_pin.sym} 320 30 0 0 {name=l35 lab=VCMI}
C {devices/lab_pin.sym} 320 0 0 0 {name=l36 lab=VDD}
T {TG5 (not P2): equalises OUTP and OUTN whenever P2 is low, in track and in both non-overlap gaps, so the control
plates see only the common mode and every hold starts from the same point (no memory of the last sample).
2/0.15 n lvt + 4/0.35 p lvt: ~1 kohm, tau ~0.4 ns on 0.35 pF. In the gaps the summing nodes float with every
flip switch open, and the neutralising pair (XCNA, XCNB) closes a positive loop AIN -> OUTP -> AIP -> OUTN -> AIN
whose gain reached 1.5-1.75 at ss_cold on P1 (inner_loop, schematic): the equalised outputs break it (0.13 at
ss_cold). It opens with P2's rise, as the flip switches close.} 400 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MN_TG5 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l38 lab=P2B}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l39 lab=OUTN}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -100 0 0 {name=MP_TG5 W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l41 lab=OUTP}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l42 lab=P2}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l43 lab=OUTN}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l44 lab=VDD}
C {devices/iopin.sym} -680 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -680 -420 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -680 -400 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -680 -380 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -680 -360 0 0 {name=p5 lab=VCMI}
C {devices/iopin.sym} -680 -340 0 0 {name=p6 lab=VCTRL}
C {devices/ipin.sym} -680 -320 0 0 {name=p7 lab=P1}
C {devices/ipin.sym} -680 -300 0 0 {name=p8 lab=P1B}
C {devices/ipin.sym} -680 -280 0 0 {name=p9 lab=P2}
C {devices/ipin.sym} -680 -260 0 0 {name=p10 lab=P2B}
