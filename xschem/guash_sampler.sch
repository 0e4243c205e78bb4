v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guash_sampler: flip-around, bottom-plate sampling, one side per row (INP side on top, INN side below).
Track (P1): INP (or VCMI when the latched TSEL is high) charges CSA's top plate TA through the mux and sampling TGs,
while P1E holds CSA's bottom plate AIN at VCMI. P1E opens first (bottom-plate sampling), then P1.
The sampling capacitors CSA (AIN-TA) and CSB (AIP-TB) are drawn in guash_core; this block keeps the switches.
Hold (P2): TA flips to OUTP. The amplifier drives OUTP from AIN, so OUTP - OUTN = +(INP - INN) sampled.
Test: the latched TSTEP raises DA (Ct on AIP) and lowers DB (Ct on AIN, pre-positioned to VDD in a track while in
test mode) at a P2 rising edge, and returns them only while P1E closes the bottom plates, so AIP gains Ct*VDD
against AIN and OUTP - OUTN rises by 2*Ct*VDD/Cs (0.40 V at 1.8 V) with no common-mode step. In normal mode
both driven plates rest at VSS and supply bounce is common mode. TSTEP and TSEL's rise are re-latched at P2's
rising edge, so the mux closes onto VCMI only in hold; TSEL's fall opens it at once (the first track after TEST
falls samples the input).} -900 -1000 0 0 0.22 0.22 {}
C {devices/iopin.sym} -880 -740 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -880 -720 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -880 -700 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -880 -680 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -880 -660 0 0 {name=p5 lab=VCMI}
C {devices/iopin.sym} -880 -640 0 0 {name=p6 lab=AIP}
C {devices/iopin.sym} -880 -620 0 0 {name=p7 lab=AIN}
C {devices/iopin.sym} -980 -640 0 0 {name=p7a lab=TA}
C {devices/iopin.sym} -980 -620 0 0 {name=p7b lab=TB}
C {devices/iopin.sym} -880 -600 0 0 {name=p8 lab=OUTP}
C {devices/iopin.sym} -880 -580 0 0 {name=p9 lab=OUTN}
C {devices/ipin.sym} -880 -560 0 0 {name=p10 lab=P1}
C {devices/ipin.sym} -880 -540 0 0 {name=p11 lab=P1B}
C {devices/ipin.sym} -880 -520 0 0 {name=p12 lab=P1E}
C {devices/ipin.sym} -880 -500 0 0 {name=p13 lab=P1EB}
C {devices/ipin.sym} -880 -480 0 0 {name=p14 lab=P2}
C {devices/ipin.sym} -880 -460 0 0 {name=p15 lab=P2B}
C {devices/ipin.sym} -880 -440 0 0 {name=p16 lab=TSEL}
C {devices/ipin.sym} -880 -420 0 0 {name=p17 lab=TSTEP}
T {Mux (static, set in hold): input path 40/0.15 n lvt + 480/0.35 p lvt; VCMI path 40/0.15 + 160/0.35 (test mode only).
A regular pfet_01v8 is nearly off above VCMI at 1.62 V, -40 C (4-6 kohm): every analog TG here has an lvt PMOS.
The input path's p is 3x the first cut's 160 um: at ss_cold the track time constant peaks 60-120 mV above VCMI,
where the n is weak and the p carries; the wider p lowers that peak and the HD5 it makes (doc/notes_track.md,
attempt 2). Static gate, so its size costs no clock power, only input and MXA capacitance.} -600 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -500 0 0 {name=MN_MXA_IN W=40 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -530 0 0 {name=l18a lab=INP}
C {devices/lab_pin.sym} -620 -500 0 0 {name=l18b lab=TSQB}
C {devices/lab_pin.sym} -580 -470 0 0 {name=l18c lab=MXA}
C {devices/lab_pin.sym} -580 -500 0 0 {name=l18d lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -500 0 0 {name=MP_MXA_IN W=480 L=0.35 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -530 0 0 {name=l19a lab=MXA}
C {devices/lab_pin.sym} -520 -500 0 0 {name=l19b lab=TSQ}
C {devices/lab_pin.sym} -480 -470 0 0 {name=l19c lab=INP}
C {devices/lab_pin.sym} -480 -500 0 0 {name=l19d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -350 -500 0 0 {name=MN_MXA_CM W=40 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -330 -530 0 0 {name=l20a lab=VCMI}
C {devices/lab_pin.sym} -370 -500 0 0 {name=l20b lab=TSQ}
C {devices/lab_pin.sym} -330 -470 0 0 {name=l20c lab=MXA}
C {devices/lab_pin.sym} -330 -500 0 0 {name=l20d lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 -500 0 0 {name=MP_MXA_CM W=160 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -230 -530 0 0 {name=l21a lab=MXA}
C {devices/lab_pin.sym} -270 -500 0 0 {name=l21b lab=TSQB}
C {devices/lab_pin.sym} -230 -470 0 0 {name=l21c lab=VCMI}
C {devices/lab_pin.sym} -230 -500 0 0 {name=l21d lab=VDD}
T {Sampling TG (P1): 70/0.15 n lvt + 80/0.35 p lvt. The n is cheap in clock charge (1.3 fF/um on P1, whose
real load stays under the clock bench's 400 fF); the p is not (2.25 fF/um on P1B, ~375 fF real against 400 fF):
n 20 -> 70 um flattens the tracking's level dependence (HD3 near Nyquist, doc/notes_track.md); a p of 120 um
broke the clock budgets (attempt 3). Track tau 0.20-0.46 ns over the swing at ss_cold (model bench).} -100 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -500 0 0 {name=MN_SA W=70 L=0.15 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -530 0 0 {name=l22a lab=MXA}
C {devices/lab_pin.sym} -120 -500 0 0 {name=l22b lab=P1}
C {devices/lab_pin.sym} -80 -470 0 0 {name=l22c lab=TA}
C {devices/lab_pin.sym} -80 -500 0 0 {name=l22d lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=MP_SA W=80 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l23a lab=TA}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l23b lab=P1B}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l23c lab=MXA}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l23d lab=VDD}
T {Bottom-plate TG (P1E): 33/0.15 n lvt + 60/0.35 p lvt. Sized for the hold common mode: the channel charge left on
AIN when P1E opens sets it (e = -q/Cs). Each um of the n device moves it +0.9 mV at ss_cold and +1.8 mV at ff_hot,
each um of the p device -0.1 and -0.4 mV (ac op, schematic core). With MP 48 um, 34/60 gave +20.5 / -17.4 mV
(tran, extracted core, ss_cold / ff_hot) and 33/60 centres it; with MP 40 um 26/60 gave +14 / -35 mV (ac op). On the schematic core 30/60 gave +29 / -20 mV,
50/60 +46 / -2 mV, 30/90 +26 / -50 mV. ~230 ohm at VCMI at ss_cold.} 300 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -500 0 0 {name=MN_BA W=33 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l25a lab=AIN}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l25b lab=P1E}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l25c lab=VCMI}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l25d lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=MP_BA W=60 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l26a lab=VCMI}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l26b lab=P1EB}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l26c lab=AIN}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l26d lab=VDD}
T {Flip TG (P2): 16/0.15 n lvt + 64/0.35 p lvt; ~400 ohm worst with Cs puts its pole near 0.8 GHz, above the loop's unity gain.} 550 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 550 -500 0 0 {name=MN_FA W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 570 -530 0 0 {name=l27a lab=TA}
C {devices/lab_pin.sym} 530 -500 0 0 {name=l27b lab=P2}
C {devices/lab_pin.sym} 570 -470 0 0 {name=l27c lab=OUTP}
C {devices/lab_pin.sym} 570 -500 0 0 {name=l27d lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -500 0 0 {name=MP_FA W=64 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 670 -530 0 0 {name=l28a lab=OUTP}
C {devices/lab_pin.sym} 630 -500 0 0 {name=l28b lab=P2B}
C {devices/lab_pin.sym} 670 -470 0 0 {name=l28c lab=TA}
C {devices/lab_pin.sym} 670 -500 0 0 {name=l28d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -300 0 0 {name=MN_MXB_IN W=40 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -330 0 0 {name=l29a lab=INN}
C {devices/lab_pin.sym} -620 -300 0 0 {name=l29b lab=TSQB}
C {devices/lab_pin.sym} -580 -270 0 0 {name=l29c lab=MXB}
C {devices/lab_pin.sym} -580 -300 0 0 {name=l29d lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -300 0 0 {name=MP_MXB_IN W=480 L=0.35 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -330 0 0 {name=l30a lab=MXB}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l30b lab=TSQ}
C {devices/lab_pin.sym} -480 -270 0 0 {name=l30c lab=INN}
C {devices/lab_pin.sym} -480 -300 0 0 {name=l30d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -350 -300 0 0 {name=MN_MXB_CM W=40 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -330 -330 0 0 {name=l31a lab=VCMI}
C {devices/lab_pin.sym} -370 -300 0 0 {name=l31b lab=TSQ}
C {devices/lab_pin.sym} -330 -270 0 0 {name=l31c lab=MXB}
C {devices/lab_pin.sym} -330 -300 0 0 {name=l31d lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 -300 0 0 {name=MP_MXB_CM W=160 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -230 -330 0 0 {name=l32a lab=MXB}
C {devices/lab_pin.sym} -270 -300 0 0 {name=l32b lab=TSQB}
C {devices/lab_pin.sym} -230 -270 0 0 {name=l32c lab=VCMI}
C {devices/lab_pin.sym} -230 -300 0 0 {name=l32d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -300 0 0 {name=MN_SB W=70 L=0.15 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -330 0 0 {name=l33a lab=MXB}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l33b lab=P1}
C {devices/lab_pin.sym} -80 -270 0 0 {name=l33c lab=TB}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l33d lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP_SB W=80 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l34a lab=TB}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l34b lab=P1B}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l34c lab=MXB}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l34d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=MN_BB W=33 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l36a lab=AIP}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l36b lab=P1E}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l36c lab=VCMI}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l36d lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MP_BB W=60 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l37a lab=VCMI}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l37b lab=P1EB}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l37c lab=AIP}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l37d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 550 -300 0 0 {name=MN_FB W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 570 -330 0 0 {name=l38a lab=TB}
C {devices/lab_pin.sym} 530 -300 0 0 {name=l38b lab=P2}
C {devices/lab_pin.sym} 570 -270 0 0 {name=l38c lab=OUTN}
C {devices/lab_pin.sym} 570 -300 0 0 {name=l38d lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -300 0 0 {name=MP_FB W=64 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 670 -330 0 0 {name=l39a lab=OUTN}
C {devices/lab_pin.sym} 630 -300 0 0 {name=l39b lab=P2B}
C {devices/lab_pin.sym} 670 -270 0 0 {name=l39c lab=TB}
C {devices/lab_pin.sym} 670 -300 0 0 {name=l39d lab=VDD}
T {Ct 5.3x5.3 um (60 fF by the kit model) on each summing node; the step is symmetric: DA rises and DB falls at the
same P2 rise, so AIP gains Ct*VDD against AIN and the held common mode does not move. Held step 2*Ct*VDD/Cs = 0.40 V
differential at 1.8 V (Cs 0.54 pF), large enough that the size window's low edge (86 %) and a half-dead amplifier
(gain 0.78) lie several latch sigmas apart. Ct adds 60 fF to each summing node (beta falls about 3 %).} 800 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -500 0 0 {name=XCTB W=5.3 L=5.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 850 -530 0 0 {name=l40a lab=AIP}
C {devices/lab_pin.sym} 850 -470 0 0 {name=l40b lab=DA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -300 0 0 {name=XCTA W=5.3 L=5.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 850 -330 0 0 {name=l41a lab=AIN}
C {devices/lab_pin.sym} 850 -270 0 0 {name=l41b lab=DB}
C {devices/capa.sym} 1000 -500 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 1000 -530 0 0 {name=l42a lab=TA}
C {devices/lab_pin.sym} 1000 -470 0 0 {name=l42b lab=VSS}
C {devices/capa.sym} 1000 -300 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l43a lab=TB}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l43b lab=VSS}
T {Cw1, Cw2: estimated wire load of the Cs top plates (plus the MIM's own bottom-plate parasitic, 10 fF, not in its model)} 1050 -520 0 0 0.2 0.2 {}
C {devices/capa.sym} 1150 -500 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 1150 -530 0 0 {name=l44a lab=TA}
C {devices/lab_pin.sym} 1150 -470 0 0 {name=l44b lab=VSS}
C {devices/capa.sym} 1150 -300 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 1150 -330 0 0 {name=l45a lab=TB}
C {devices/lab_pin.sym} 1150 -270 0 0 {name=l45b lab=VSS}
T {Re-latch flops: D flip-flops on P2's rising edge (master open while P2 is low). TSEL and TSTEP from the sequencer
change early in a hold and are taken at the next P2 rise. Minimum 0.5/1 um devices: they drive only small gates.} -600 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 0 0 0 {name=MN_FSM1 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -30 0 0 {name=l46a lab=TSEL}
C {devices/lab_pin.sym} -620 0 0 0 {name=l46b lab=P2B}
C {devices/lab_pin.sym} -580 30 0 0 {name=l46c lab=FSM}
C {devices/lab_pin.sym} -580 0 0 0 {name=l46d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 0 0 0 {name=MP_FSM1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -30 0 0 {name=l47a lab=FSM}
C {devices/lab_pin.sym} -520 0 0 0 {name=l47b lab=P2}
C {devices/lab_pin.sym} -480 30 0 0 {name=l47c lab=TSEL}
C {devices/lab_pin.sym} -480 0 0 0 {name=l47d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -350 0 0 0 {name=MP_FSM2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -330 -30 0 0 {name=l48a lab=VDD}
C {devices/lab_pin.sym} -370 0 0 0 {name=l48b lab=FSM}
C {devices/lab_pin.sym} -330 30 0 0 {name=l48c lab=FSMB}
C {devices/lab_pin.sym} -330 0 0 0 {name=l48d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -350 80 0 0 {name=MN_FSM2 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -330 50 0 0 {name=l49a lab=FSMB}
C {devices/lab_pin.sym} -370 80 0 0 {name=l49b lab=FSM}
C {devices/lab_pin.sym} -330 110 0 0 {name=l49c lab=VSS}
C {devices/lab_pin.sym} -330 80 0 0 {name=l49d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=MP_FSM3 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l50a lab=VDD}
C {devices/lab_pin.sym} -220 0 0 0 {name=l50b lab=FSMB}
C {devices/lab_pin.sym} -180 30 0 0 {name=l50c lab=FSMF}
C {devices/lab_pin.sym} -180 0 0 0 {name=l50d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 80 0 0 {name=MN_FSM3 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 50 0 0 {name=l51a lab=FSMF}
C {devices/lab_pin.sym} -220 80 0 0 {name=l51b lab=FSMB}
C {devices/lab_pin.sym} -180 110 0 0 {name=l51c lab=VSS}
C {devices/lab_pin.sym} -180 80 0 0 {name=l51d lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 200 0 0 {name=MN_FSM4 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 170 0 0 {name=l52a lab=FSMF}
C {devices/lab_pin.sym} -620 200 0 0 {name=l52b lab=P2}
C {devices/lab_pin.sym} -580 230 0 0 {name=l52c lab=FSM}
C {devices/lab_pin.sym} -580 200 0 0 {name=l52d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 200 0 0 {name=MP_FSM4 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 170 0 0 {name=l53a lab=FSM}
C {devices/lab_pin.sym} -520 200 0 0 {name=l53b lab=P2B}
C {devices/lab_pin.sym} -480 230 0 0 {name=l53c lab=FSMF}
C {devices/lab_pin.sym} -480 200 0 0 {name=l53d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -50 0 0 0 {name=MN_FSS1 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -30 -30 0 0 {name=l54a lab=FSMB}
C {devices/lab_pin.sym} -70 0 0 0 {name=l54b lab=P2}
C {devices/lab_pin.sym} -30 30 0 0 {name=l54c lab=FSS}
C {devices/lab_pin.sym} -30 0 0 0 {name=l54d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 50 0 0 0 {name=MP_FSS1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 -30 0 0 {name=l55a lab=FSS}
C {devices/lab_pin.sym} 30 0 0 0 {name=l55b lab=P2B}
C {devices/lab_pin.sym} 70 30 0 0 {name=l55c lab=FSMB}
C {devices/lab_pin.sym} 70 0 0 0 {name=l55d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP_FSS2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l56a lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l56b lab=FSS}
C {devices/lab_pin.sym} 220 30 0 0 {name=l56c lab=TSQI}
C {devices/lab_pin.sym} 220 0 0 0 {name=l56d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=MN_FSS2 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 50 0 0 {name=l57a lab=TSQI}
C {devices/lab_pin.sym} 180 80 0 0 {name=l57b lab=FSS}
C {devices/lab_pin.sym} 220 110 0 0 {name=l57c lab=VSS}
C {devices/lab_pin.sym} 220 80 0 0 {name=l57d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 350 0 0 0 {name=MP_FSS3 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -30 0 0 {name=l58a lab=VDD}
C {devices/lab_pin.sym} 330 0 0 0 {name=l58b lab=TSQI}
C {devices/lab_pin.sym} 370 30 0 0 {name=l58c lab=FSSF}
C {devices/lab_pin.sym} 370 0 0 0 {name=l58d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 350 80 0 0 {name=MN_FSS3 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 50 0 0 {name=l59a lab=FSSF}
C {devices/lab_pin.sym} 330 80 0 0 {name=l59b lab=TSQI}
C {devices/lab_pin.sym} 370 110 0 0 {name=l59c lab=VSS}
C {devices/lab_pin.sym} 370 80 0 0 {name=l59d lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -50 200 0 0 {name=MN_FSS4 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -30 170 0 0 {name=l60a lab=FSSF}
C {devices/lab_pin.sym} -70 200 0 0 {name=l60b lab=P2B}
C {devices/lab_pin.sym} -30 230 0 0 {name=l60c lab=FSS}
C {devices/lab_pin.sym} -30 200 0 0 {name=l60d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 50 200 0 0 {name=MP_FSS4 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 170 0 0 {name=l61a lab=FSS}
C {devices/lab_pin.sym} 30 200 0 0 {name=l61b lab=P2}
C {devices/lab_pin.sym} 70 230 0 0 {name=l61c lab=FSSF}
C {devices/lab_pin.sym} 70 200 0 0 {name=l61d lab=VDD}
T {TSQ = TSQI and TSEL: a NAND (8/0.15 n in series, 8/0.15 p in parallel) and the 12/24 um inverter drive the mux
gates (~2.5 pF on TSQ with the 480 um input-path p devices: 3x the first cut's load and driver). TSEL's rise reaches the mux only at P2's rise (TSQI, a hold); its fall at once, so that
the first track after TEST falls samples the input (design review L4; the mux may then switch mid-track, where
the top plates still settle before the track ends).} 500 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP_TSB W=8 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l62a lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l62b lab=TSQI}
C {devices/lab_pin.sym} 520 30 0 0 {name=l62c lab=TSQB}
C {devices/lab_pin.sym} 520 0 0 0 {name=l62d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=MN_TSB W=8 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 50 0 0 {name=l63a lab=TSQB}
C {devices/lab_pin.sym} 480 80 0 0 {name=l63b lab=TSQI}
C {devices/lab_pin.sym} 520 110 0 0 {name=l63c lab=TSBX}
C {devices/lab_pin.sym} 520 80 0 0 {name=l63d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 650 0 0 0 {name=MP_TSQ W=24 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -30 0 0 {name=l64a lab=VDD}
C {devices/lab_pin.sym} 630 0 0 0 {name=l64b lab=TSQB}
C {devices/lab_pin.sym} 670 30 0 0 {name=l64c lab=TSQ}
C {devices/lab_pin.sym} 670 0 0 0 {name=l64d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 80 0 0 {name=MN_TSQ W=12 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 50 0 0 {name=l65a lab=TSQ}
C {devices/lab_pin.sym} 630 80 0 0 {name=l65b lab=TSQB}
C {devices/lab_pin.sym} 670 110 0 0 {name=l65c lab=VSS}
C {devices/lab_pin.sym} 670 80 0 0 {name=l65d lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 400 0 0 {name=MN_FTM1 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 370 0 0 {name=l66a lab=TSTEP}
C {devices/lab_pin.sym} -620 400 0 0 {name=l66b lab=P2B}
C {devices/lab_pin.sym} -580 430 0 0 {name=l66c lab=FTM}
C {devices/lab_pin.sym} -580 400 0 0 {name=l66d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 400 0 0 {name=MP_FTM1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 370 0 0 {name=l67a lab=FTM}
C {devices/lab_pin.sym} -520 400 0 0 {name=l67b lab=P2}
C {devices/lab_pin.sym} -480 430 0 0 {name=l67c lab=TSTEP}
C {devices/lab_pin.sym} -480 400 0 0 {name=l67d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -350 400 0 0 {name=MP_FTM2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -330 370 0 0 {name=l68a lab=VDD}
C {devices/lab_pin.sym} -370 400 0 0 {name=l68b lab=FTM}
C {devices/lab_pin.sym} -330 430 0 0 {name=l68c lab=FTMB}
C {devices/lab_pin.sym} -330 400 0 0 {name=l68d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -350 480 0 0 {name=MN_FTM2 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -330 450 0 0 {name=l69a lab=FTMB}
C {devices/lab_pin.sym} -370 480 0 0 {name=l69b lab=FTM}
C {devices/lab_pin.sym} -330 510 0 0 {name=l69c lab=VSS}
C {devices/lab_pin.sym} -330 480 0 0 {name=l69d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 400 0 0 {name=MP_FTM3 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 370 0 0 {name=l70a lab=VDD}
C {devices/lab_pin.sym} -220 400 0 0 {name=l70b lab=FTMB}
C {devices/lab_pin.sym} -180 430 0 0 {name=l70c lab=FTMF}
C {devices/lab_pin.sym} -180 400 0 0 {name=l70d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 480 0 0 {name=MN_FTM3 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 450 0 0 {name=l71a lab=FTMF}
C {devices/lab_pin.sym} -220 480 0 0 {name=l71b lab=FTMB}
C {devices/lab_pin.sym} -180 510 0 0 {name=l71c lab=VSS}
C {devices/lab_pin.sym} -180 480 0 0 {name=l71d lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 600 0 0 {name=MN_FTM4 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 570 0 0 {name=l72a lab=FTMF}
C {devices/lab_pin.sym} -620 600 0 0 {name=l72b lab=P2}
C {devices/lab_pin.sym} -580 630 0 0 {name=l72c lab=FTM}
C {devices/lab_pin.sym} -580 600 0 0 {name=l72d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 600 0 0 {name=MP_FTM4 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 570 0 0 {name=l73a lab=FTM}
C {devices/lab_pin.sym} -520 600 0 0 {name=l73b lab=P2B}
C {devices/lab_pin.sym} -480 630 0 0 {name=l73c lab=FTMF}
C {devices/lab_pin.sym} -480 600 0 0 {name=l73d lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -50 400 0 0 {name=MN_FTS1 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -30 370 0 0 {name=l74a lab=FTMB}
C {devices/lab_pin.sym} -70 400 0 0 {name=l74b lab=P2}
C {devices/lab_pin.sym} -30 430 0 0 {name=l74c lab=FTS}
C {devices/lab_pin.sym} -30 400 0 0 {name=l74d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 50 400 0 0 {name=MP_FTS1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 370 0 0 {name=l75a lab=FTS}
C {devices/lab_pin.sym} 30 400 0 0 {name=l75b lab=P2B}
C {devices/lab_pin.sym} 70 430 0 0 {name=l75c lab=FTMB}
C {devices/lab_pin.sym} 70 400 0 0 {name=l75d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP_FTS2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l76a lab=VDD}
C {devices/lab_pin.sym} 180 400 0 0 {name=l76b lab=FTS}
C {devices/lab_pin.sym} 220 430 0 0 {name=l76c lab=TSTQ}
C {devices/lab_pin.sym} 220 400 0 0 {name=l76d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MN_FTS2 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 0 {name=l77a lab=TSTQ}
C {devices/lab_pin.sym} 180 480 0 0 {name=l77b lab=FTS}
C {devices/lab_pin.sym} 220 510 0 0 {name=l77c lab=VSS}
C {devices/lab_pin.sym} 220 480 0 0 {name=l77d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 350 400 0 0 {name=MP_FTS3 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 370 0 0 {name=l78a lab=VDD}
C {devices/lab_pin.sym} 330 400 0 0 {name=l78b lab=TSTQ}
C {devices/lab_pin.sym} 370 430 0 0 {name=l78c lab=FTSF}
C {devices/lab_pin.sym} 370 400 0 0 {name=l78d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 350 480 0 0 {name=MN_FTS3 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 450 0 0 {name=l79a lab=FTSF}
C {devices/lab_pin.sym} 330 480 0 0 {name=l79b lab=TSTQ}
C {devices/lab_pin.sym} 370 510 0 0 {name=l79c lab=VSS}
C {devices/lab_pin.sym} 370 480 0 0 {name=l79d lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -50 600 0 0 {name=MN_FTS4 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -30 570 0 0 {name=l80a lab=FTSF}
C {devices/lab_pin.sym} -70 600 0 0 {name=l80b lab=P2B}
C {devices/lab_pin.sym} -30 630 0 0 {name=l80c lab=FTS}
C {devices/lab_pin.sym} -30 600 0 0 {name=l80d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 50 600 0 0 {name=MP_FTS4 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 570 0 0 {name=l81a lab=FTS}
C {devices/lab_pin.sym} 30 600 0 0 {name=l81b lab=P2}
C {devices/lab_pin.sym} 70 630 0 0 {name=l81c lab=FTSF}
C {devices/lab_pin.sym} 70 600 0 0 {name=l81d lab=VDD}
T {Ct driver: DA = TSTQ and not P1E, so DA rises with the latched TSTEP at P2's rise and falls when P1E closes the
bottom plates. NAND 1/0.15 n (series) + 1/0.15 p, driver 1/0.15 n + 2/0.15 p into 60 fF: edges of about 0.2 ns, done long before the read.
DB = TSP and not (TSTQ and not P1E): an identical NAND and driver. In normal mode (TSP low) DB rests at VSS like DA;
in test mode it is raised at a track's start (TSP, below) and falls at the step's P2 rise, one gate after DA rises.} 500 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MPNA1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l82a lab=VDD}
C {devices/lab_pin.sym} 480 400 0 0 {name=l82b lab=TSTQ}
C {devices/lab_pin.sym} 520 430 0 0 {name=l82c lab=NA}
C {devices/lab_pin.sym} 520 400 0 0 {name=l82d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 650 400 0 0 {name=MPNA2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 370 0 0 {name=l83a lab=VDD}
C {devices/lab_pin.sym} 630 400 0 0 {name=l83b lab=P1EB}
C {devices/lab_pin.sym} 670 430 0 0 {name=l83c lab=NA}
C {devices/lab_pin.sym} 670 400 0 0 {name=l83d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 520 0 0 {name=MNNA1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 490 0 0 {name=l84a lab=NA}
C {devices/lab_pin.sym} 480 520 0 0 {name=l84b lab=TSTQ}
C {devices/lab_pin.sym} 520 550 0 0 {name=l84c lab=NAX}
C {devices/lab_pin.sym} 520 520 0 0 {name=l84d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 520 0 0 {name=MNNA2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 490 0 0 {name=l85a lab=NAX}
C {devices/lab_pin.sym} 630 520 0 0 {name=l85b lab=P1EB}
C {devices/lab_pin.sym} 670 550 0 0 {name=l85c lab=VSS}
C {devices/lab_pin.sym} 670 520 0 0 {name=l85d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MP_DRA W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l86a lab=VDD}
C {devices/lab_pin.sym} 780 400 0 0 {name=l86b lab=NA}
C {devices/lab_pin.sym} 820 430 0 0 {name=l86c lab=DA}
C {devices/lab_pin.sym} 820 400 0 0 {name=l86d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MN_DRA W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 0 {name=l87a lab=DA}
C {devices/lab_pin.sym} 780 480 0 0 {name=l87b lab=NA}
C {devices/lab_pin.sym} 820 510 0 0 {name=l87c lab=VSS}
C {devices/lab_pin.sym} 820 480 0 0 {name=l87d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 700 0 0 {name=MPNB1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 0 {name=l88a lab=VDD}
C {devices/lab_pin.sym} 480 700 0 0 {name=l88b lab=TSP}
C {devices/lab_pin.sym} 520 730 0 0 {name=l88c lab=NB}
C {devices/lab_pin.sym} 520 700 0 0 {name=l88d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 650 700 0 0 {name=MPNB2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 670 0 0 {name=l89a lab=VDD}
C {devices/lab_pin.sym} 630 700 0 0 {name=l89b lab=NA}
C {devices/lab_pin.sym} 670 730 0 0 {name=l89c lab=NB}
C {devices/lab_pin.sym} 670 700 0 0 {name=l89d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 820 0 0 {name=MNNB1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 790 0 0 {name=l90a lab=NB}
C {devices/lab_pin.sym} 480 820 0 0 {name=l90b lab=TSP}
C {devices/lab_pin.sym} 520 850 0 0 {name=l90c lab=NBX}
C {devices/lab_pin.sym} 520 820 0 0 {name=l90d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 820 0 0 {name=MNNB2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 790 0 0 {name=l91a lab=NBX}
C {devices/lab_pin.sym} 630 820 0 0 {name=l91b lab=NA}
C {devices/lab_pin.sym} 670 850 0 0 {name=l91c lab=VSS}
C {devices/lab_pin.sym} 670 820 0 0 {name=l91d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MP_DRB W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l92a lab=VDD}
C {devices/lab_pin.sym} 780 700 0 0 {name=l92b lab=NB}
C {devices/lab_pin.sym} 820 730 0 0 {name=l92c lab=DB}
C {devices/lab_pin.sym} 820 700 0 0 {name=l92d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 780 0 0 {name=MN_DRB W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 750 0 0 {name=l93a lab=DB}
C {devices/lab_pin.sym} 780 780 0 0 {name=l93b lab=NB}
C {devices/lab_pin.sym} 820 810 0 0 {name=l93c lab=VSS}
C {devices/lab_pin.sym} 820 780 0 0 {name=l93d lab=VSS}
T {TSEL track flop (FPM/FPS: the re-latch flop again, clocked by P1; master open while P1 is low): TSP is TSQ
taken at P1's rise, so DB is pre-positioned to VDD, and parked back at VSS, only at the start of a track, while
the bottom plates are closed and the charge its edge puts on AIN is reset.} -600 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 1000 0 0 {name=MN_FPM1 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 970 0 0 {name=l66ap lab=TSQ}
C {devices/lab_pin.sym} -620 1000 0 0 {name=l66bp lab=P1B}
C {devices/lab_pin.sym} -580 1030 0 0 {name=l66cp lab=FPM}
C {devices/lab_pin.sym} -580 1000 0 0 {name=l66dp lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 1000 0 0 {name=MP_FPM1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 970 0 0 {name=l67ap lab=FPM}
C {devices/lab_pin.sym} -520 1000 0 0 {name=l67bp lab=P1}
C {devices/lab_pin.sym} -480 1030 0 0 {name=l67cp lab=TSQ}
C {devices/lab_pin.sym} -480 1000 0 0 {name=l67dp lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -350 1000 0 0 {name=MP_FPM2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -330 970 0 0 {name=l68ap lab=VDD}
C {devices/lab_pin.sym} -370 1000 0 0 {name=l68bp lab=FPM}
C {devices/lab_pin.sym} -330 1030 0 0 {name=l68cp lab=FPMB}
C {devices/lab_pin.sym} -330 1000 0 0 {name=l68dp lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -350 1080 0 0 {name=MN_FPM2 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -330 1050 0 0 {name=l69ap lab=FPMB}
C {devices/lab_pin.sym} -370 1080 0 0 {name=l69bp lab=FPM}
C {devices/lab_pin.sym} -330 1110 0 0 {name=l69cp lab=VSS}
C {devices/lab_pin.sym} -330 1080 0 0 {name=l69dp lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 1000 0 0 {name=MP_FPM3 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 970 0 0 {name=l70ap lab=VDD}
C {devices/lab_pin.sym} -220 1000 0 0 {name=l70bp lab=FPMB}
C {devices/lab_pin.sym} -180 1030 0 0 {name=l70cp lab=FPMF}
C {devices/lab_pin.sym} -180 1000 0 0 {name=l70dp lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 1080 0 0 {name=MN_FPM3 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 1050 0 0 {name=l71ap lab=FPMF}
C {devices/lab_pin.sym} -220 1080 0 0 {name=l71bp lab=FPMB}
C {devices/lab_pin.sym} -180 1110 0 0 {name=l71cp lab=VSS}
C {devices/lab_pin.sym} -180 1080 0 0 {name=l71dp lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 1200 0 0 {name=MN_FPM4 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 1170 0 0 {name=l72ap lab=FPMF}
C {devices/lab_pin.sym} -620 1200 0 0 {name=l72bp lab=P1}
C {devices/lab_pin.sym} -580 1230 0 0 {name=l72cp lab=FPM}
C {devices/lab_pin.sym} -580 1200 0 0 {name=l72dp lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 1200 0 0 {name=MP_FPM4 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 1170 0 0 {name=l73ap lab=FPM}
C {devices/lab_pin.sym} -520 1200 0 0 {name=l73bp lab=P1B}
C {devices/lab_pin.sym} -480 1230 0 0 {name=l73cp lab=FPMF}
C {devices/lab_pin.sym} -480 1200 0 0 {name=l73dp lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -50 1000 0 0 {name=MN_FPS1 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -30 970 0 0 {name=l74ap lab=FPMB}
C {devices/lab_pin.sym} -70 1000 0 0 {name=l74bp lab=P1}
C {devices/lab_pin.sym} -30 1030 0 0 {name=l74cp lab=FPS}
C {devices/lab_pin.sym} -30 1000 0 0 {name=l74dp lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 50 1000 0 0 {name=MP_FPS1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 970 0 0 {name=l75ap lab=FPS}
C {devices/lab_pin.sym} 30 1000 0 0 {name=l75bp lab=P1B}
C {devices/lab_pin.sym} 70 1030 0 0 {name=l75cp lab=FPMB}
C {devices/lab_pin.sym} 70 1000 0 0 {name=l75dp lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MP_FPS2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l76ap lab=VDD}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l76bp lab=FPS}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l76cp lab=TSP}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l76dp lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1080 0 0 {name=MN_FPS2 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l77ap lab=TSP}
C {devices/lab_pin.sym} 180 1080 0 0 {name=l77bp lab=FPS}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l77cp lab=VSS}
C {devices/lab_pin.sym} 220 1080 0 0 {name=l77dp lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 350 1000 0 0 {name=MP_FPS3 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 970 0 0 {name=l78ap lab=VDD}
C {devices/lab_pin.sym} 330 1000 0 0 {name=l78bp lab=TSP}
C {devices/lab_pin.sym} 370 1030 0 0 {name=l78cp lab=FPSF}
C {devices/lab_pin.sym} 370 1000 0 0 {name=l78dp lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 350 1080 0 0 {name=MN_FPS3 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 1050 0 0 {name=l79ap lab=FPSF}
C {devices/lab_pin.sym} 330 1080 0 0 {name=l79bp lab=TSP}
C {devices/lab_pin.sym} 370 1110 0 0 {name=l79cp lab=VSS}
C {devices/lab_pin.sym} 370 1080 0 0 {name=l79dp lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -50 1200 0 0 {name=MN_FPS4 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -30 1170 0 0 {name=l80ap lab=FPSF}
C {devices/lab_pin.sym} -70 1200 0 0 {name=l80bp lab=P1B}
C {devices/lab_pin.sym} -30 1230 0 0 {name=l80cp lab=FPS}
C {devices/lab_pin.sym} -30 1200 0 0 {name=l80dp lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 50 1200 0 0 {name=MP_FPS4 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 1170 0 0 {name=l81ap lab=FPS}
C {devices/lab_pin.sym} 30 1200 0 0 {name=l81bp lab=P1}
C {devices/lab_pin.sym} 70 1230 0 0 {name=l81cp lab=FPSF}
C {devices/lab_pin.sym} 70 1200 0 0 {name=l81dp lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1350 1400 0 0 {name=MP_TSB2 W=8 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 1370 0 0 {name=l63e lab=VDD}
C {devices/lab_pin.sym} 1330 1400 0 0 {name=l63f lab=TSEL}
C {devices/lab_pin.sym} 1370 1430 0 0 {name=l63g lab=TSQB}
C {devices/lab_pin.sym} 1370 1400 0 0 {name=l63h lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1480 0 0 {name=MN_TSB2 W=8 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 1450 0 0 {name=l63i lab=TSBX}
C {devices/lab_pin.sym} 1330 1480 0 0 {name=l63j lab=TSEL}
C {devices/lab_pin.sym} 1370 1510 0 0 {name=l63k lab=VSS}
C {devices/lab_pin.sym} 1370 1480 0 0 {name=l63l lab=VSS}
