* offset: GUASH whole circuit with its input at VCMI, one mismatch sample a run.
*
* Set state: VCTRL at 0.52 VDD; three cycles. The held OUTP - OUTN of the third hold, read 8.5 ns after P2
* rises, is the output offset; with the closed-loop gain of 1 it is also the input-referred offset
* (offset_mv, signed; the row takes its sigma over the samples). scripts/guash_measure.py offset.

VDD vdd 0 {vdd}
.include $ROOT/benches/guash_fixture.inc
.include $ROOT/benches/guash_th.inc

VCK ck_s 0 PULSE(0 {vdd} 0 100p 100p 9.9n 20n)
VIP ip_s 0 {fvcmi*vdd}
VIN in_s 0 {fvcmi*vdd}
VTS test_s 0 0

.ic v(xth.vctrl)={0.52*vdd}
.save v(xth.p2) v(outp) v(outn) v(xth.vctrl)
.control
tran 20p 61n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata offset.dat v(xth.p2) v(outp) v(outn) v(xth.vctrl)
.endc
.end
