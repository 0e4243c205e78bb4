* guash_th: the whole GUASH track-and-hold with its self-test.
* Benches .include this file together with spice/guash_seq.spice; the leaf cells (guash_core with the amplifier,
* the CMFB and the sampling capacitors; guash_sampler, guash_clkgen, guash_latch, guash_selftest) come from
* their xschem netlists, or guash_core from its extracted layout.
*
* Ports: supply; the differential input about VCMI; the DAC and threshold references and MODE; the clock (high = track) and TEST; the self-test's bench
* thresholds (window VTHL..VTHH for VCTRL; common-mode window VCML..VCMH; size window edges a*VSZL and
* a*VSZH on the held differential step, a ~ 0.65 the self-test's sampling divider); the held output; the decisions DP, DN; the flags.
* OUTP - OUTN = +(INP - INN) sampled with MODE low (track-and-hold); with MODE high (the pipeline's first residue
* amplifier, a 1.5-bit x2 MDAC) OUTP - OUTN = 2*(INP - INN) - D*(VRP - VRN), D = DP - DN from the sub-ADC's two
* comparators at +-(VTP - VTN) = +-VR/4 (guash_subadc), applied by the sampler's DAC switches on the Cs halves TA2/TB2.
* VRP, VRN: the DAC references, VCMI +- 0.25 V. MODE is static; while the self-test's TSEL is high the sampler uses
* the track-and-hold configuration whatever MODE says (MDC, the residue configuration, is low). With MODE high the
* second VCR pair guash_vcr2 joins the core's on its stack nodes VP, VN (more current for the halved beta).
* The core's VCTRL (the CMFB's state node) and VCTRLG (the VCR gates) are one net here.
.subckt guash_th VDD VSS INP INN VCMI VRP VRN VTP VTN MODE CLK TEST VTHL VTHH VCML VCMH VSZL VSZH OUTP OUTN DP DN
+ PASS FAIL DONE
xclk  VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB CKD guash_clkgen
xsmp  VDD VSS INP INN VCMI VRP VRN AIP AIN TA1 TA2 TB1 TB2 OUTP OUTN P1 P1B P1E P1EB P2 P2B TSEL TSTEP MODE DP DN MDC
+ guash_sampler
xcore VDD VSS AIP AIN TA1 TA2 TB1 TB2 OUTP OUTN VCMI VCTRL VCTRL VP VN P1 P1B P2 P2B guash_core
xsadc VDD VSS INP INN VCMI VTP VTN P1 P1B P1E P1EB P2 P2B MDC DP DN guash_subadc
xvcr2 VDD VSS VCTRL VP VN MODE guash_vcr2
xst   VDD VSS VCTRL VTHL VTHH VCML VCMH VSZL VSZH OUTP OUTN P2E P1 TSEL SELCM SELSZ STRBEN KICK QA QAN QB QBN
+ guash_selftest
xseq  VDD VSS CKD TEST QA QAN QB QBN TSEL TSTEP STRBEN SELCM SELSZ KICK PASS FAIL DONE guash_seq
.ends guash_th
