* selftest: GUASH whole circuit runs its production self-test at one corner (or one mismatch sample).
*
* Set state: VCTRL at 0.52 VDD (the middle of its range over the corners), three cycles of pre-roll in normal
* mode with the input at VCMI, then TEST rises at 65 ns (mid-track). The sequencer ties the input to VCMI,
* judges VCTRL's window, steps the test capacitor, judges the step's sign and size, and raises PASS or FAIL,
* then DONE. scripts/guash_measure.py selftest prints done_cycles (CKD edges from TEST rising to DONE),
* pass_ok (PASS high and FAIL low 1 ns after DONE) and VCTRL in mV when TEST rises.

VDD vdd 0 {vdd}
.include $ROOT/benches/guash_fixture.inc
.include $ROOT/benches/guash_th.inc

VCK ck_s 0 PULSE(0 {vdd} 0 100p 100p 9.9n 20n)
VIP ip_s 0 {fvcmi*vdd}
VIN in_s 0 {fvcmi*vdd}
VTS test_s 0 PWL(0 0 65n 0 65.1n {vdd})

.ic v(xth.vctrl)={0.52*vdd}
.save v(test) v(done) v(pass) v(fail) v(xth.ckd) v(xth.vctrl) v(outp) v(outn)
+ v(xth.qa) v(xth.qan) v(xth.qb) v(xth.qbn) v(xth.tsel) v(xth.sel) v(xth.tstep) v(xth.strben)
.control
tran 20p 330n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata selftest.dat v(test) v(done) v(pass) v(fail) v(xth.ckd) v(xth.vctrl)
.endc
.end
