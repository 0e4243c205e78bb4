v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guash_amp: two CMOS inverters between a shared PMOS VCR (MVP) and a shared NMOS VCR (MVN).
Both VCR gates are VCTRL, the common-mode loop's state (guash_cmfb). OUTP is driven by the inverter on AIN,
OUTN by the inverter on AIP (polarity table in the datasheet). Differential gain = gm/gds of one inverter;
the VCRs are AC ground for a differential signal and set the trip point for the common mode.
Operating point (ac bench, VCMI = 0.47 VDD, inputs at VCMI): VCTRL 0.75 V (ss_cold) .. 1.27 V (ff_hot).} -560 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MVP W=40 L=0.38 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MVP 45/0.35: shared PMOS VCR, carrying both inverters' current. Wide enough that its drop VDD-VP stays
<= 0.15 V at the slow corners (0.03 V at ss_cold in tran), narrow enough that the loop settles VCTRL near VCMI,
which keeps the hold common mode near VCMI (within 33 mV at every corner in ac). Short L for headroom.} 40 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=VCTRL}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=VP}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -150 0 0 {name=MP1 W=40 L=0.85 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP1 24/0.8: with MN1 18/0.5, the inverters' own trip point (VCTRL = VCMI) sits near VCMI = 0.47 VDD;
L = 0.8 because the lvt pfet has the lower gm/gds (32 at L = 0.8, Vds 0.4, gm/Id = 12, gmid at tt) and sets A0;
body on VP (own n-well) so the stack loses no headroom to body effect.} -560 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -180 0 0 {name=l5 lab=VP}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l6 lab=AIN}
C {devices/lab_pin.sym} -180 -120 0 0 {name=l7 lab=OUTP}
C {devices/lab_pin.sym} -180 -150 0 0 {name=l8 lab=VP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 0 0 0 {name=MN1 W=56 L=0.27 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MN1 18/0.5: the fast device (f_T 4.5 GHz at L = 0.5 against the pfet's 0.34 GHz at 0.8, gm/Id = 12, gmid at tt)
carries most of the gm; L = 0.5 keeps its gm/gds at 54. Width sets the current for settling to 0.2 %
at ss_cold (loop unity gain 180 MHz there, ac bench).} -560 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} -220 0 0 0 {name=l10 lab=AIN}
C {devices/lab_pin.sym} -180 30 0 0 {name=l11 lab=VN}
C {devices/lab_pin.sym} -180 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -150 0 0 {name=MP2 W=40 L=0.85 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP2 = MP1 (the AIP half)} 240 -200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l13 lab=VP}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l14 lab=AIP}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l15 lab=OUTN}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l16 lab=VP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN2 W=56 L=0.27 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MN2 = MN1 (the AIP half)} 240 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l18 lab=AIP}
C {devices/lab_pin.sym} 220 30 0 0 {name=l19 lab=VN}
C {devices/lab_pin.sym} 220 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MVN W=11 L=0.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MVN 8/0.35: shared NMOS VCR. In triode at every corner (its gate sits well above Vtn when MVP is
at its edge); its drop VN stays 0.05-0.10 V. Small, so VCTRL's capacitance is mostly MVP.} 40 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 120 0 0 {name=l21 lab=VN}
C {devices/lab_pin.sym} -20 150 0 0 {name=l22 lab=VCTRL}
C {devices/lab_pin.sym} 20 180 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l24 lab=VSS}
C {devices/iopin.sym} -520 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -420 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -520 -400 0 0 {name=p3 lab=AIP}
C {devices/ipin.sym} -520 -380 0 0 {name=p4 lab=AIN}
C {devices/opin.sym} -520 -360 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -520 -340 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -520 -320 0 0 {name=p7 lab=VCTRL}
C {devices/iopin.sym} -520 -300 0 0 {name=p8 lab=VP}
C {devices/iopin.sym} -520 -280 0 0 {name=p9 lab=VN}
