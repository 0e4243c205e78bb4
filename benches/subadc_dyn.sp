* subadc_dyn: GUASH whole circuit (extracted core) in the residue-amplifier mode (MODE high) on a full-scale sine
* near Nyquist; each hold's decision D against the held input rebuilt from its residue (design review M2: the
* sub-ADC must decide on the instant that Cs holds, not on the pins).
*
* Input as benches/nyquist.sp: 1.0 Vpp differential (0.25 V peak a side about VCMI, INN in antiphase) through the
* fixture's 50 ohm, at 15/32 of the 50 MHz clock, 23.4375 MHz (78 mV/ns at the zero crossings): coherent, so the
* 32 read holds fall on 32 distinct phases 11.25 degrees apart, four groups of them crossing the thresholds
* +-125 mV. Clock: 20 ns period, high (track) first, 100 ps edges.
* Start: VCTRL at 0.46 VDD, near where the residue mode settles at the corners (0.44-0.48 VDD, tran_mdac); holds
* 0-3 take up the rest and are not read; holds 4-35 are read 8.5 ns after P2 rises (the mdac rows' read).
* scripts/subadc_dyn.py (post) reads subadc_dyn.dat: DP - DN and OUTP - OUTN at each read, a least-squares fit of
* the residues to a sine at the known frequency plus the DAC step and an offset, the held input rebuilt from it,
* and each decision judged against +-125 mV (mdac_dyn_thr_mv, the worst wrong-side distance).

VDD vdd 0 {vdd}
.include $ROOT/benches/guash_fixture.inc
.include $ROOT/benches/guash_th.inc
.param mode=1

.param vcm={fvcmi*vdd} fin={50e6*15/32}
VCK ck_s 0 PULSE({vdd} 0 10n 100p 100p 9.9n 20n)
VIP ip_s 0 SIN({vcm} 0.25 {fin} 0 0 0)
VIN in_s 0 SIN({vcm} 0.25 {fin} 0 0 180)
VTS test_s 0 0

.ic v(xth.vctrl)={0.46*vdd}
* The comparators' sampled nodes (input and reference samples of each) and their strobe CK: what each
* comparator decides on, against the held input (the sampling-instant difference of design review M2).
.save v(xth.p2) v(xth.p1e) v(outp) v(outn) v(inp) v(inn) v(vcmi) v(xth.vctrl) v(dp) v(dn) v(xth.xsmp.drp)
+ v(xth.xsmp.drn) v(xth.xsadc.ck) v(xth.xsadc.gup) v(xth.xsadc.gun) v(xth.xsadc.gutp) v(xth.xsadc.gutn)
+ v(xth.xsadc.glp) v(xth.xsadc.gln) v(xth.xsadc.gltp) v(xth.xsadc.gltn)
.control
set num_threads=1
tran 10p 725n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata subadc_dyn.dat v(xth.p2) v(xth.p1e) v(outp) v(outn) v(inp) v(inn) v(vcmi) v(xth.vctrl) v(dp) v(dn) v(xth.xsmp.drp) v(xth.xsmp.drn) v(xth.xsadc.ck) v(xth.xsadc.gup) v(xth.xsadc.gun) v(xth.xsadc.gutp) v(xth.xsadc.gutn) v(xth.xsadc.glp) v(xth.xsadc.gln) v(xth.xsadc.gltp) v(xth.xsadc.gltn)
.endc
.end
