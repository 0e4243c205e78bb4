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
Operating point (stack bench, schematic, VCMI = 0.47 VDD, inputs at VCMI): VCTRL 0.73 V (ss_cold) .. 1.05 V
(ff_hot); stack current 92 uA (ss_cold) .. 0.39 mA (tt) .. 0.77 mA (ff_hot). Open-loop gain 32.2-34.8 dB over
the five corners (ac, extracted core, whole run): the spread goal of 3 dB is met by the inverters' sizes, not the VCRs.}} -560 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MVP W=40 L=0.38 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MVP 40/0.38: shared PMOS VCR, carrying both inverters' current. Drops 0.05 V (ss_cold) to 0.27 V (ff_hot);
wide enough that the slow corners keep their headroom, narrow enough to take some of the fast, hot end's.
L = 0.38 (not the minimum) for a little current limiting at ff_hot. Its gate is most of VCTRL's capacitance.}} 40 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=VCTRL}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=VP}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -150 0 0 {name=MP1 W=48 L=0.85 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP1 48/0.85: L = 0.85 because the lvt pfet has the lower gm/gds and sets A0 at the fast, hot end. Wide so
that it meets the wide NMOS at the trip point (VCMI) without the loop throttling the NMOS through MVN: at the sf
crossing (1.62 V, -40 C) that keeps settling within 0.1 % (0.083 %; 28 um: 0.21 % on the schematic; 40 um:
0.12 %, extracted; tran at that crossing). Its gate is three quarters of the summing node's load (Cgg 225 fF at tt). Body on VP (own n-well).}} -560 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -180 0 0 {name=l5 lab=VP}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l6 lab=AIN}
C {devices/lab_pin.sym} -180 -120 0 0 {name=l7 lab=OUTP}
C {devices/lab_pin.sym} -180 -150 0 0 {name=l8 lab=VP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 0 0 0 {name=MN1 W=56 L=0.27 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MN1 56/0.27: the fast device (f_T 2.8 GHz at ss_cold, 11 GHz at ff_hot, stack bench) carries 68-78 % of
the gm. Short, so its gds is set by DIBL and its gm/gds (47-57) moves little with the inversion level that the
corners impose: that, with the longer PMOS, holds the gain spread to 2.7 dB (4.5 dB with 18/0.5). Width for
the offset (15 um^2, Pelgrom budget in doc/sizing.md) and for gm at the slow corners.}} -560 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} -220 0 0 0 {name=l10 lab=AIN}
C {devices/lab_pin.sym} -180 30 0 0 {name=l11 lab=VN}
C {devices/lab_pin.sym} -180 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -150 0 0 {name=MP2 W=48 L=0.85 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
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
T {MVN 11/0.3: shared NMOS VCR. In triode at every corner; drops 0.14 V (ss_cold) to 0.30 V (ff_hot).
Sized with MVP so that VCTRL stays within 0.73-1.05 V over the corners (the CMFB's switches and the
self-test window).}} 40 170 0 0 0.2 0.2 {}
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
