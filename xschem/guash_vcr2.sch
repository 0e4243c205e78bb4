v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guash_vcr2: the residue-amplifier mode's second VCR pair (design review M1, the speed lever). In MDAC mode
beta halves (Cf alone flips), so the hold loop's unity frequency halves: 0.4 % of the own final value at the
8.5 ns read needs about 1.6x the T/H's gm at ss_cold. MVP2 and MVN2, copies of the core's MVP and MVN, sit in
parallel with them on the stack nodes VP and VN (ports of guash_core) when MODE is high: the stack's current
rises (95 -> 128 uA at ss_cold, schematic) and the common-mode loop finds its new VCTRL itself (its fixed point
is still the inverters' trip point at VCMI). With MODE low their gates sit at the rails (MVP2 at VDD, MVN2 at
VSS): the T/H's stack, current and power are unchanged. Gates switched, not the channels: no switch in series
with the stack current. VCTRL is the VCR gate net (the core's VCTRLG).} -560 -800 0 0 0.2 0.2 {}
C {devices/iopin.sym} -520 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -540 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -520 -520 0 0 {name=p3 lab=VCTRL}
C {devices/iopin.sym} -520 -500 0 0 {name=p4 lab=VP}
C {devices/iopin.sym} -520 -480 0 0 {name=p5 lab=VN}
C {devices/ipin.sym} -520 -460 0 0 {name=p6 lab=MODE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MVP2 W=40 L=0.38 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1a lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1b lab=G2P}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l1c lab=VP}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l1d lab=VDD}
T {MVP2 = MVP (40/0.38, 5 fingers): the same device, so the pair's share tracks the core's over corners.} 80 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MVN2 W=11 L=0.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l2a lab=VN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2b lab=G2N}
C {devices/lab_pin.sym} 20 330 0 0 {name=l2c lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l2d lab=VSS}
T {MVN2 = MVN (11/0.3, 2 fingers).} 80 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -150 0 0 {name=MN_GP W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -180 0 0 {name=l3a lab=VCTRL}
C {devices/lab_pin.sym} -320 -150 0 0 {name=l3b lab=MODE}
C {devices/lab_pin.sym} -280 -120 0 0 {name=l3c lab=G2P}
C {devices/lab_pin.sym} -280 -150 0 0 {name=l3d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 -150 0 0 {name=MP_UP W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l4a lab=VDD}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l4b lab=MODE}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l4c lab=G2P}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l4d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 150 0 0 {name=MN_GN W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 120 0 0 {name=l5a lab=VCTRL}
C {devices/lab_pin.sym} -320 150 0 0 {name=l5b lab=MODE}
C {devices/lab_pin.sym} -280 180 0 0 {name=l5c lab=G2N}
C {devices/lab_pin.sym} -280 150 0 0 {name=l5d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 150 0 0 {name=MN_DN W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 120 0 0 {name=l6a lab=G2N}
C {devices/lab_pin.sym} -120 150 0 0 {name=l6b lab=MODEB}
C {devices/lab_pin.sym} -80 180 0 0 {name=l6c lab=VSS}
C {devices/lab_pin.sym} -80 150 0 0 {name=l6d lab=VSS}
T {Gate switches: one regular-Vt n 1/0.15 each (MN_GP, MN_GN), gate MODE: with MODE high it passes VCTRL (0.6-1.0 V
in the residue mode over the corners and crossings, Vgs >= 1.0 V) to the pair's gates, and MODE is static, so only
VCTRL's slow changes pass (~10 kohm into the 0.13 pF gate of MVP2: 1.3 ns). Regular Vt, not lvt, and no p: VCTRL
is a charge-shared state node, and an off lvt TG with the rail on its far side leaked enough at ff_hot to pull
VCTRL up 37 mV in the T/H mode and the held common mode down from -23 to -70 mV (tran, schematic). With MODE low
MN_GP sits at Vgs = -VCTRL (hard off) and MN_GN at Vgs = 0 with VCTRL across it (nA). MP_UP, MN_DN 1/0.15 hold
the gates at the rails with MODE low.} -560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 450 0 0 {name=MP_MI W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 420 0 0 {name=l7a lab=VDD}
C {devices/lab_pin.sym} -320 450 0 0 {name=l7b lab=MODE}
C {devices/lab_pin.sym} -280 480 0 0 {name=l7c lab=MODEB}
C {devices/lab_pin.sym} -280 450 0 0 {name=l7d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 530 0 0 {name=MN_MI W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 500 0 0 {name=l8a lab=MODEB}
C {devices/lab_pin.sym} -320 530 0 0 {name=l8b lab=MODE}
C {devices/lab_pin.sym} -280 560 0 0 {name=l8c lab=VSS}
C {devices/lab_pin.sym} -280 530 0 0 {name=l8d lab=VSS}
