* tran: GUASH whole circuit at one corner, normal mode (TEST low): full-scale steps of both polarities,
* then the same holds stretched to 70 ns for their own final values.
*
* Schedule (CLK high = track, 20 ns period): cycles 0-11 regular, the input alternating +FS / -FS
* (1.0 Vpp differential about VCMI); cycles 2-11 give the supply power. Holds 10 (+FS) and 11 (-FS) are
* read 8.5 ns after P2 rises; holds 12 (+FS) and 13 (-FS) are stretched to 70 ns and give each polarity's
* final value 55 ns after P2 rises. scripts/guash_measure.py (post) reads tran.dat and prints the figures.
* Start: VCTRL set to 0.6 VDD (mid-range over the corners), every other node from the first time point.
*
* Power split (architecture, "Power budget"): the blocks are instantiated one by one, as in guash_th, each
* on its own zero-volt source from the bench supply (VDD, whose current stays the total): the core (the
* amplifier's stack; the CMFB's wells), the clock generator (with the switches' gate charge), the sampler
* (the test capacitor's driver and the DAC switches' logic), the sub-ADC (idle with MODE low), the self-test (idle) and the sequencer's pin buffers. The measurement prints
* each block's power over the same 10 regular cycles as power_mw, and the stack current. The connections are
* guash_th's (spice/guash_th.spice), with VCTRL and VCTRLG joined as there: keep them in step.

VDD vdd 0 {vdd}
.include $ROOT/benches/guash_fixture.inc

VSCORE vdd vdd_core 0
VSCLK  vdd vdd_clk 0
VSSMP  vdd vdd_smp 0
VSST   vdd vdd_st 0
VSSEQ  vdd vdd_seq 0
VSADC  vdd vdd_adc 0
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

.param vhi={fvcmi*vdd+0.25} vlo={fvcmi*vdd-0.25}
VCK ck_s 0 PWL(
+ 0n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n
+ {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0
+ 120.1n {vdd} 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n
+ 0 180n 0 180.1n {vdd} 190n {vdd} 190.1n 0 200n 0 200.1n {vdd} 210n {vdd} 210.1n 0 220n 0 220.1n {vdd} 230n
+ {vdd} 230.1n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0 320n 0 320.1n {vdd} 330n {vdd} 330.1n 0 400n 0 400.1n {vdd})
* Input: changes in each hold, 100 ps edges; INN is INP's mirror about VCMI.
VIP ip_s 0 PWL(0 {vhi} 15n {vhi} 15.1n {vlo} 35n {vlo} 35.1n {vhi} 55n {vhi} 55.1n {vlo} 75n {vlo} 75.1n {vhi}
+ 95n {vhi} 95.1n {vlo} 115n {vlo} 115.1n {vhi} 135n {vhi} 135.1n {vlo} 155n {vlo} 155.1n {vhi} 175n {vhi}
+ 175.1n {vlo} 195n {vlo} 195.1n {vhi} 215n {vhi} 215.1n {vlo} 235n {vlo} 235.1n {vhi} 290n {vhi} 290.1n {vlo})
VIN in_s 0 PWL(0 {vlo} 15n {vlo} 15.1n {vhi} 35n {vhi} 35.1n {vlo} 55n {vlo} 55.1n {vhi} 75n {vhi} 75.1n {vlo}
+ 95n {vlo} 95.1n {vhi} 115n {vhi} 115.1n {vlo} 135n {vlo} 135.1n {vhi} 155n {vhi} 155.1n {vlo} 175n {vlo}
+ 175.1n {vhi} 195n {vhi} 195.1n {vlo} 215n {vlo} 215.1n {vhi} 235n {vhi} 235.1n {vlo} 290n {vlo} 290.1n {vhi})
VTS test_s 0 0

.ic v(vctrl)={0.6*vdd}
.save v(p2) v(p1e) v(outp) v(outn) v(inp) v(inn) v(vcmi) v(vctrl) i(VDD)
+ v(vp) v(vn) i(vscore) i(vsclk) i(vssmp) i(vsadc) i(vsst) i(vsseq)
.control
tran 10p 410n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tran.dat v(p2) v(p1e) v(outp) v(outn) v(inp) v(inn) v(vcmi) v(vctrl) i(VDD) v(vp) v(vn) i(vscore) i(vsclk) i(vssmp) i(vsadc) i(vsst) i(vsseq)
.endc
.end
