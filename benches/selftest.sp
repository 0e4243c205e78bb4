* selftest: GUASH whole circuit runs its production self-test at one corner (or one mismatch sample).
*
* Set state: VCTRL preset near its settled value, then normal mode with the input at VCMI until VCTRL has
* settled: eight cycles, the loop's own pull-in (three cycles) and the five cycles over which the drift is
* judged. TEST rises at 165 ns (mid-track). The sequencer ties the input to VCMI, judges VCTRL's window, the
* held common mode, the symmetric test step's size window, then kicks VCTRL to VDD for one cycle and judges it
* outside the window and, a fixed count later, back inside; it raises PASS or FAIL, then DONE.
* scripts/guash_measure.py selftest prints done_cycles (CKD edges from TEST rising to DONE), pass_ok (PASS
* high and FAIL low 1 ns after DONE), VCTRL in mV when TEST rises, vctrl_drift_pct (VCTRL's spread over the last
* six hold ends before TEST, five cycles, relative), and the design review's figures of each judgement: the
* latch inputs at the strobe, the slowest decision, the sampled against the live values, the held step against
* 2*Ct*VDD/Cs, and the step's edge after P1E's fall.

VDD vdd 0 {vdd}
.include $ROOT/benches/guash_fixture.inc
.include $ROOT/benches/guash_th.inc
* MODE comes from the fixture's source, set by {mode}: 0 here (the T/H's rows); the residue mode's rows set 1.

VCK ck_s 0 PULSE(0 {vdd} 0 100p 100p 9.9n 20n)
VIP ip_s 0 {fvcmi*vdd}
VIN in_s 0 {fvcmi*vdd}
VTS test_s 0 PWL(0 0 165n 0 165.1n {vdd})

* The preset: a bench-only switch holds VCTRL (reached by its flattened name, xth.vctrl) at VPRE through the
* initial operating point and the first track, and opens at 9.5 ns, before the first hold: the CMFB
* capacitors then start from the track state that belongs to VPRE. (Opened at 0.5 ns, in the middle of the
* first track, it let the outputs' settling from the initial operating point drag VCTRL 240 mV low at ff_hot.)
* VPRE follows the settled VCTRL over supply and temperature. The line was fitted to the stack with MP at
* 40 um (ac's hold op, schematic: 729, 857, 849, 900, 1033 mV at ss_cold, tt, ss_hot, ff_cold, ff_hot; within
* 0.9 % of each); the kept stack (MP 48 um, extracted) settles at 739, 874, 859, 923, 1054 mV (tran, whole run at
* bb32adf), which the line meets within 2.5 %; eight cycles close the rest (vctrl_drift_pct <= 0.10 %). From
* the old preset of 0.52 VDD (18 % low at ff_hot) VCTRL took six cycles to come within 1 % there (scratch
* run): a stale preset shows as vctrl_drift_pct, which the own row selftest_settled judges.
BPRE vpre 0 V = 0.864 + 0.495 * ({vdd} - 1.8) + 0.76e-3 * (temper - 27)
VPRS prs 0 PWL(0 1 9.5n 1 9.6n 0)
.model presw sw vt=0.5 vh=0.1 ron=1 roff=1e15
SPRE vpre xth.vctrl prs 0 presw
.save v(test) v(done) v(pass) v(fail) v(xth.ckd) v(xth.vctrl) v(outp) v(outn)
+ v(xth.qa) v(xth.qan) v(xth.qb) v(xth.qbn) v(xth.tsel) v(xth.selcm) v(xth.selsz) v(xth.kick) v(xth.tstep)
+ v(xth.strben) v(xth.p2) v(xth.p2e) v(xth.p1e) v(xth.xst.cks) v(xth.xst.cap) v(xth.xst.can) v(xth.xst.cbp)
+ v(xth.xst.cbn) v(xth.xsmp.da) v(xth.xsmp.db) v(xth.xst.xla.oxp) v(xth.xst.xla.oxn)
+ v(xth.xst.xlb.oxp) v(xth.xst.xlb.oxn) v(vthl) v(vthh) v(vcml) v(vcmh)
.control
tran 20p 600n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata selftest.dat v(test) v(done) v(pass) v(fail) v(xth.ckd) v(xth.vctrl) v(xth.strben) v(xth.p2) v(xth.p2e)
+ v(xth.p1e) v(xth.xst.cks) v(xth.xst.cap) v(xth.xst.can) v(xth.xst.cbp) v(xth.xst.cbn) v(xth.qa) v(xth.qan)
+ v(xth.qb) v(xth.qbn) v(outp) v(outn) v(xth.xsmp.da) v(xth.xsmp.db) v(xth.xst.xla.oxp) v(xth.xst.xla.oxn)
+ v(xth.xst.xlb.oxp) v(xth.xst.xlb.oxn) v(vthl) v(vthh) v(vcml) v(vcmh)
.endc
.end
