* tran_mdac: GUASH whole circuit at one corner in the residue-amplifier mode (MODE high, TEST low): the 1.5-bit
* x2 MDAC's held residues OUTP - OUTN = G*(INP - INN) - D*S at the 8.5 ns read, and the stretched holds' finals.
*
* Schedule (CLK high = track, 20 ns period): cycles 0-15 regular, 16 and 17 with holds stretched to 70 ns. Sampled
* differential inputs (V), cycle by cycle:
*   0-3: +0.5 -0.5 +0.5 -0.5 (warm-up: VCTRL settles from its start value; not read)
*   4-5: +0.5 -0.5 (full scale, D = +1, -1: residues +-0.5 V)
*   6-7: +0.06 -0.06 (D = 0)
*   8-11: -0.3 +0.127 +0.3 -0.127 (2 mV past each threshold +-0.125 V right after a sample of the opposite D:
*        a late decision or one left from the previous cycle shows here; design review M4)
*   12-15: +0.3 +0.123 -0.3 -0.123 (2 mV short of each threshold right after a sample past it: D must return to 0)
*   16-17: +0.5 -0.5 stretched (each polarity's own final value, 60 ns after P2 rises).
* Each input changes in the middle of the hold before its track, 100 ps edges; INN is INP's mirror about VCMI.
* scripts/guash_measure.py tran_mdac (post) reads tran_mdac.dat: it fits G and the DAC step S to the residues read
* at cycles 4-15 with the D that DP/DN report (and an offset), and prints inl_pct, gain, dac_ratio,
* settle_err_pct, ocm_err_mv, power_mw and the decision and DAC switch times after P2 rises.
* Start: VCTRL set to 0.46 VDD, near where the residue mode (with its second VCR pair) settles at the corners
* (0.44-0.48 VDD); the four warm-up cycles take up the rest. The blocks are instantiated one by one on their own zero-volt sources
* (the power split of tran; connections as spice/guash_th.spice: keep them in step).

VDD vdd 0 {vdd}
.include $ROOT/benches/guash_fixture.inc
.param mode=1

VSCORE vdd vdd_core 0
VSCLK  vdd vdd_clk 0
VSSMP  vdd vdd_smp 0
VSADC  vdd vdd_adc 0
VSST   vdd vdd_st 0
VSSEQ  vdd vdd_seq 0
xclk  vdd_clk 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb ckd guash_clkgen
xsmp  vdd_smp 0 inp inn vcmi vrp vrn aip ain ta1 ta2 tb1 tb2 outp outn p1 p1b p1e p1eb p2 p2b tsel tstep mode dp dn mdc
+ guash_sampler
xcore vdd_core 0 aip ain ta1 ta2 tb1 tb2 outp outn vcmi vctrl vctrl vp vn p1 p1b p2 p2b guash_core
xvcr2 vdd_core 0 vctrl vp vn mode guash_vcr2
xsadc vdd_adc 0 inp inn vcmi vtp vtn p1 p1b p1e p1eb p2 p2b mdc dp dn guash_subadc
xst   vdd_st 0 vctrl vthl vthh vcml vcmh vszl vszh outp outn p2e p1 tsel selcm selsz strben kick qa qan qb qbn
+ guash_selftest
xseq  vdd_seq 0 ckd test qa qan qb qbn tsel tstep strben selcm selsz kick pass fail done guash_seq
* a digital input on each flag and decision pin (as benches/guash_th.inc)
CDP dp 0 20f
CDN dn 0 20f
CFP pass 0 20f
CFF fail 0 20f
CFD done 0 20f

.param vcm={fvcmi*vdd}
VCK ck_s 0 PWL(
+ 0n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 60n 0
+ 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0
+ 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd}
+ 170n {vdd} 170.1n 0 180n 0 180.1n {vdd} 190n {vdd} 190.1n 0 200n 0 200.1n {vdd} 210n {vdd} 210.1n 0 220n 0
+ 220.1n {vdd} 230n {vdd} 230.1n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0 260n 0 260.1n {vdd} 270n {vdd}
+ 270.1n 0 280n 0 280.1n {vdd} 290n {vdd} 290.1n 0 300n 0 300.1n {vdd} 310n {vdd} 310.1n 0 320n 0 320.1n {vdd}
+ 330n {vdd} 330.1n 0 400n 0 400.1n {vdd} 410n {vdd} 410.1n 0 480n 0 480.1n {vdd})
VIP ip_s 0 PWL(
+ 0n {vcm+0.25} 15n {vcm+0.25} 15.1n {vcm-0.25} 35n {vcm-0.25} 35.1n {vcm+0.25} 55n {vcm+0.25}
+ 55.1n {vcm-0.25} 75n {vcm-0.25} 75.1n {vcm+0.25} 95n {vcm+0.25} 95.1n {vcm-0.25} 115n {vcm-0.25}
+ 115.1n {vcm+0.03} 135n {vcm+0.03} 135.1n {vcm-0.03} 155n {vcm-0.03} 155.1n {vcm-0.15} 175n {vcm-0.15}
+ 175.1n {vcm+0.0635} 195n {vcm+0.0635} 195.1n {vcm+0.15} 215n {vcm+0.15} 215.1n {vcm-0.0635}
+ 235n {vcm-0.0635} 235.1n {vcm+0.15} 255n {vcm+0.15} 255.1n {vcm+0.0615} 275n {vcm+0.0615} 275.1n {vcm-0.15}
+ 295n {vcm-0.15} 295.1n {vcm-0.0615} 315n {vcm-0.0615} 315.1n {vcm+0.25} 395n {vcm+0.25} 395.1n {vcm-0.25})
VIN in_s 0 PWL(
+ 0n {vcm-0.25} 15n {vcm-0.25} 15.1n {vcm+0.25} 35n {vcm+0.25} 35.1n {vcm-0.25} 55n {vcm-0.25}
+ 55.1n {vcm+0.25} 75n {vcm+0.25} 75.1n {vcm-0.25} 95n {vcm-0.25} 95.1n {vcm+0.25} 115n {vcm+0.25}
+ 115.1n {vcm-0.03} 135n {vcm-0.03} 135.1n {vcm+0.03} 155n {vcm+0.03} 155.1n {vcm+0.15} 175n {vcm+0.15}
+ 175.1n {vcm-0.0635} 195n {vcm-0.0635} 195.1n {vcm-0.15} 215n {vcm-0.15} 215.1n {vcm+0.0635}
+ 235n {vcm+0.0635} 235.1n {vcm-0.15} 255n {vcm-0.15} 255.1n {vcm-0.0615} 275n {vcm-0.0615} 275.1n {vcm+0.15}
+ 295n {vcm+0.15} 295.1n {vcm+0.0615} 315n {vcm+0.0615} 315.1n {vcm-0.25} 395n {vcm-0.25} 395.1n {vcm+0.25})
VTS test_s 0 0

.ic v(vctrl)={0.46*vdd}
.save v(p2) v(p1e) v(outp) v(outn) v(inp) v(inn) v(ip_s) v(in_s) v(vcmi) v(vctrl) i(VDD) v(vp) v(vn) v(dp) v(dn)
+ v(xsmp.drp) v(xsmp.drn) i(vscore) i(vsclk) i(vssmp) i(vsadc) i(vsst) i(vsseq)
.control
tran 10p 485n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tran_mdac.dat v(p2) v(p1e) v(outp) v(outn) v(inp) v(inn) v(ip_s) v(in_s) v(vcmi) v(vctrl) i(VDD) v(vp) v(vn) v(dp) v(dn) v(xsmp.drp) v(xsmp.drn) i(vscore) i(vsclk) i(vssmp) i(vsadc) i(vsst) i(vsseq)
.endc
.end
