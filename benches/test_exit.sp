* test_exit: GUASH whole circuit leaving the self-test (design review L4): TEST dropped at one point of the
* period, the next three held outputs against the same inputs held before TEST.
*
* Set state as the selftest bench (VCTRL preset, eight cycles in normal mode). The input alternates between
* +0.2 V and -0.2 V differential about VCMI, changing in the middle of each hold. TEST rises at 165 ns (its
* first three CKD edges leave the T/H in normal mode: the holds at 150, 170 and 190 ns are the reference, a run
* without TEST); the self-test puts its step in the hold that starts at 370 ns (its 11th CKD edge). TEST falls
* at tdrop, one of six points of that period (make test-exit sweeps 370 ns + 0, 1/6, ..., 5/6 of 20 ns with
* --at). One transient a run: the sequencer's co-simulation does not survive a reset in one deck.
* scripts/guash_measure.py test_exit reads the held OUTP - OUTN 8.5 ns into the holds starting at 390, 410 and
* 430 ns and at 150, 170 and 190 ns (the same input polarities) and prints exit_err_pct: the worst departure,
* in % of the 1 V differential full scale (the design review asks 0.2 %).

VDD vdd 0 {vdd}
.include $ROOT/benches/guash_fixture.inc
.include $ROOT/benches/guash_th.inc

VCK ck_s 0 PULSE(0 {vdd} 0 100p 100p 9.9n 20n)
.param vpk=0.1
VIP ip_s 0 PULSE({fvcmi*vdd-vpk} {fvcmi*vdd+vpk} 15n 100p 100p 19.9n 40n)
VIN in_s 0 PULSE({fvcmi*vdd+vpk} {fvcmi*vdd-vpk} 15n 100p 100p 19.9n 40n)
.param ten=1 tdrop=370n
VTS test_s 0 PWL(0 0 165n 0 165.1n {ten*vdd} {tdrop} {ten*vdd} {tdrop+0.1n} 0)

* The preset of benches/selftest.sp (its note there).
BPRE vpre 0 V = 0.864 + 0.495 * ({vdd} - 1.8) + 0.76e-3 * (temper - 27)
VPRS prs 0 PWL(0 1 9.5n 1 9.6n 0)
.model presw sw vt=0.5 vh=0.1 ron=1 roff=1e15
SPRE vpre xth.vctrl prs 0 presw
.save v(test) v(xth.p2) v(outp) v(outn)
.control
tran 20p 445n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata test_exit.dat v(test) v(xth.p2) v(outp) v(outn)
.endc
.end
