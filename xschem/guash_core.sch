v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guash_core: the drawn core of GUASH, one leaf for LVS: the amplifier (xamp), its common-mode loop (xcmfb)
and the sampling capacitors, each side in two halves. The sampler's switches stay outside (guash_sampler).
Polarity: INP is sampled on CSA, whose summing-node plate is AIN; AIN drives OUTP (guash_amp), and in hold
the flip switches return CSA's switched plates TA1 (and TA2 in the track-and-hold configuration) to OUTP.
Likewise INN -> CSB (AIP) -> OUTN -> TB1, TB2.
VCTRL is the common-mode loop's state on the CMFB side; VCTRLG is the VCR gates. The level above joins them
(guash_th); the ac bench breaks the track-phase common-mode loop there. VP and VN are the stack nodes, labelled
in the layout so that benches read the VCR drops from node voltages on the extracted core too.} -560 -760 0 0 0.25 0.25 {}
T {Cs = CSA1 + CSA2 (AIN side) and CSB1 + CSB2 (AIP side): four 8 x 8 um cap_mim_m3_1 units a side (0.54 pF), each
side split into two equal halves of two units, drawn as one common-centroid row of 8 units (A1 B1 A2 B2 B2 A2 B1 A1)
in a dummy ring: kT/C 89 uV rms differential, well under the 7-bit LSB (7.8 mV); beta = Cs/(Cs + Cin + Cp) sets the
gain error with A0. Cf = CSA1/CSB1 (plates TA1/TB1) always flips to its output in hold; Cd = CSA2/CSB2 (TA2/TB2)
flips too in the track-and-hold configuration, and goes to the DAC level (VRP, VCMI or VRN) in the residue
amplifier's: Cd = Cf gives OUTP - OUTN = 2*(INP - INN) - D*VR. The switches are in guash_sampler. Top plate
(c0, capm) on the summing node, so the met3 plate's parasitic to the substrate sits on the driven plates.} -560 400 0 0 0.2 0.2 {}
C {devices/iopin.sym} -520 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -540 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -520 -520 0 0 {name=p3 lab=AIP}
C {devices/iopin.sym} -520 -500 0 0 {name=p4 lab=AIN}
C {devices/iopin.sym} -520 -480 0 0 {name=p5 lab=TA1}
C {devices/iopin.sym} -520 -470 0 0 {name=p5a lab=TA2}
C {devices/iopin.sym} -520 -460 0 0 {name=p6 lab=TB1}
C {devices/iopin.sym} -520 -450 0 0 {name=p6a lab=TB2}
C {devices/iopin.sym} -520 -440 0 0 {name=p7 lab=OUTP}
C {devices/iopin.sym} -520 -420 0 0 {name=p8 lab=OUTN}
C {devices/ipin.sym} -520 -400 0 0 {name=p9 lab=VCMI}
C {devices/iopin.sym} -520 -380 0 0 {name=p10 lab=VCTRL}
C {devices/ipin.sym} -520 -360 0 0 {name=p11 lab=VCTRLG}
C {devices/iopin.sym} -520 -340 0 0 {name=p12 lab=VP}
C {devices/iopin.sym} -520 -320 0 0 {name=p13 lab=VN}
C {devices/ipin.sym} -520 -300 0 0 {name=p14 lab=P1}
C {devices/ipin.sym} -520 -280 0 0 {name=p15 lab=P1B}
C {devices/ipin.sym} -520 -260 0 0 {name=p16 lab=P2}
C {devices/ipin.sym} -520 -240 0 0 {name=p17 lab=P2B}
C {guash_amp.sym} 0 -300 0 0 {name=xamp}
C {devices/lab_pin.sym} -100 -400 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -100 -380 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -100 -360 0 0 {name=l3 lab=AIP}
C {devices/lab_pin.sym} -100 -340 0 0 {name=l4 lab=AIN}
C {devices/lab_pin.sym} -100 -320 0 0 {name=l5 lab=VCTRLG}
C {devices/lab_pin.sym} 100 -400 0 0 {name=l6 lab=OUTP}
C {devices/lab_pin.sym} 100 -380 0 0 {name=l7 lab=OUTN}
C {devices/lab_pin.sym} 100 -360 0 0 {name=l8 lab=VP}
C {devices/lab_pin.sym} 100 -340 0 0 {name=l9 lab=VN}
C {guash_cmfb.sym} 0 0 0 0 {name=xcmfb}
C {devices/lab_pin.sym} -100 -140 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -100 -120 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -100 -100 0 0 {name=l12 lab=VCMI}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l13 lab=P1}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l14 lab=P1B}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l15 lab=P2}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l16 lab=P2B}
C {devices/lab_pin.sym} 100 -140 0 0 {name=l17 lab=OUTP}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l18 lab=OUTN}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l19 lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 150 0 0 {name=XCSA1 W=8 L=8 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 120 0 0 {name=l20 lab=AIN}
C {devices/lab_pin.sym} 300 180 0 0 {name=l21 lab=TA1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=XCSA2 W=8 L=8 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l20a lab=AIN}
C {devices/lab_pin.sym} 300 330 0 0 {name=l21a lab=TA2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 150 0 0 {name=XCSB1 W=8 L=8 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 450 120 0 0 {name=l22 lab=AIP}
C {devices/lab_pin.sym} 450 180 0 0 {name=l23 lab=TB1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 300 0 0 {name=XCSB2 W=8 L=8 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 450 270 0 0 {name=l22a lab=AIP}
C {devices/lab_pin.sym} 450 330 0 0 {name=l23a lab=TB2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 150 0 0 {name=XCNA W=3.4 L=3.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 120 0 0 {name=l24 lab=AIN}
C {devices/lab_pin.sym} 600 180 0 0 {name=l25 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 150 0 0 {name=XCNB W=3.4 L=3.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 750 120 0 0 {name=l26 lab=AIP}
C {devices/lab_pin.sym} 750 180 0 0 {name=l27 lab=OUTP}
T {XCNA, XCNB: neutralising capacitors, 3.4 x 3.4 um MIM (about 25 fF by the kit model), each from a summing node to
the output of the OTHER inverter. The inverters' gate-drain capacitance (about 20 fF a side with MN 56 um and MP 48 um)
sits in parallel with Cs and keeps the track's charge out of the held output: a gain error of Cgd/Cs, about 4 %.
The cross pair puts the opposite charge on the summing node, so only the residue counts; 3.4 um (not 3.0) also
cancels the drawn core's own input-output coupling (3.5 fF a side). tran, extracted: gain error 1.2-4.7 % over the
corners (5.2 % at ff_hot with 3.0 um; 6.3-7.6 % on the schematic without). At the slow corners, where Cgd is
smallest, the pair over-cancels: the cross-coupled inner loop reaches a gain of about 0.7 at ss_cold (ac: the
loop gain read at TA/TB exceeds A0 there); it stays below 1, and Cs keeps the hold loop's net feedback negative.
Top plate (c0) on the summing node.} 560 220 0 0 0.2 0.2 {}
