* nyquist_skew: the nyquist bench (benches/nyquist.sp: same input, clock, start and read) with bench-only loads
* that widen the clock pairs' skew, to show whether the skew moves the sampling instant only as a fixed delay.
* Outside CI (make nyquist-skew); results in doc/notes_track.md.
*
* The whole circuit is guash_th's blocks, connected as in spice/guash_th.spice (keep them in step), plus two
* bench-only capacitors: CSKE on P1EB (the bottom-plate TG's p gate: P1E's fall opens the bottom plate and
* sets the sampling instant) and CSKP on P1B (the sampling TG's p gate). With cske = cskp = 0 the deck is the
* nyquist bench. The deck prints each pair's offset at the edge that ends one read track (CLK falls at 550 ns):
* d_p1e_h_ps = P1EB's rise minus P1E's fall, d_p1_h_ps = P1B's rise minus P1's fall (50 % points); the post
* (scripts/guash_model.py nyquist) prints sfdr_dbc and sample_delay_ps, the held samples' fitted sampling
* instant after CLK's fall. Same SFDR and a delay that moves by a fixed amount: the skew is a fixed delay only.

VDD vdd 0 {vdd}
.include $ROOT/benches/guash_fixture.inc

.param cske=0 cskp=0
.subckt guash_th_skew VDD VSS INP INN VCMI VRP VRN VTP VTN MODE CLK TEST VTHL VTHH VCML VCMH VSZL VSZH OUTP OUTN DP DN
+ PASS FAIL DONE
xclk  VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB CKD guash_clkgen
xsmp  VDD VSS INP INN VCMI VRP VRN AIP AIN TA1 TA2 TB1 TB2 OUTP OUTN P1 P1B P1E P1EB P2 P2B TSEL TSTEP MODE DP DN MDC
+ guash_sampler
xcore VDD VSS AIP AIN TA1 TA2 TB1 TB2 OUTP OUTN VCMI VCTRL VCTRL VP VN P1 P1B P2 P2B guash_core
xvcr2 VDD VSS VCTRL VP VN MODE guash_vcr2
xsadc VDD VSS INP INN VCMI VTP VTN P1 P1B P1E P1EB P2 P2B MDC DP DN guash_subadc
xst   VDD VSS VCTRL VTHL VTHH VCML VCMH VSZL VSZH OUTP OUTN P2E P1 TSEL SELCM SELSZ STRBEN KICK QA QAN QB QBN
+ guash_selftest
xseq  VDD VSS CKD TEST QA QAN QB QBN TSEL TSTEP STRBEN SELCM SELSZ KICK PASS FAIL DONE guash_seq
* bench-only skew loads (not part of the IP)
CSKE P1EB VSS {cske}
CSKP P1B VSS {cskp}
.ends guash_th_skew

xth vdd 0 inp inn vcmi vrp vrn vtp vtn mode clk test vthl vthh vcml vcmh vszl vszh outp outn dp dn pass fail done
+ guash_th_skew
CDP dp 0 20f
CDN dn 0 20f
CFP pass 0 20f
CFF fail 0 20f
CFD done 0 20f

.param vcm={fvcmi*vdd} fin={50e6*15/32}
VCK ck_s 0 PULSE({vdd} 0 10n 100p 100p 9.9n 20n)
VIP ip_s 0 SIN({vcm} 0.25 {fin} 0 0 0)
VIN in_s 0 SIN({vcm} 0.25 {fin} 0 0 180)
VTS test_s 0 0

.ic v(xth.vctrl)={0.6*vdd}
.save v(vdd) v(clk) v(xth.p2) v(xth.p1e) v(xth.p1eb) v(xth.p1) v(xth.p1b) v(outp) v(outn) v(inp) v(inn) v(vcmi)
+ v(xth.vctrl)
.control
set num_threads=1
tran 10p 812n
let vh = v(vdd)[0]/2
meas tran t_p1e_f when v(xth.p1e)=vh fall=1 td=549n
meas tran t_p1eb_r when v(xth.p1eb)=vh rise=1 td=549n
meas tran t_p1_f when v(xth.p1)=vh fall=1 td=549n
meas tran t_p1b_r when v(xth.p1b)=vh rise=1 td=549n
let d_p1e_h_ps = (t_p1eb_r - t_p1e_f)*1e12
let d_p1_h_ps = (t_p1b_r - t_p1_f)*1e12
print d_p1e_h_ps d_p1_h_ps
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata nyquist.dat v(clk) v(xth.p2) v(xth.p1e) v(outp) v(outn) v(inp) v(inn) v(vcmi) v(xth.vctrl)
.endc
.end
