* kick_exit: GUASH whole circuit leaving the self-test in its kick cycle (design review, repair 5).
*
* Set state as the selftest bench (VCTRL preset, eight cycles in normal mode); TEST rises at 165 ns. The
* sequencer kicks VCTRL to VDD at its 12th CKD edge (the hold starting at 390 ns) for one cycle; TEST falls at
* tdrop = 409 ns, at the end of that cycle, so the kick has lasted the whole cycle; the sequencer's outputs fall
* with TEST. The input alternates between +FS and -FS (1.0 Vpp differential about VCMI), changing in the middle of
* each hold, so every hold after TEST has a known input. 24 cycles follow.
* scripts/guash_review.py kick_exit reads each hold after TEST falls (cycle 1 = the hold starting at 410 ns) 8.5 ns
* after P2 rises: the signed gain error (OUTP - OUTN over INP - INN held), the common mode less VCMI and VCTRL,
* and prints the count of cycles after which each stays within the normal rows and within 0.1 % / 2 mV (1 % for
* VCTRL) of its settled value (the last four holds).

VDD vdd 0 {vdd}
.include $ROOT/benches/guash_fixture.inc
.include $ROOT/benches/guash_th.inc

VCK ck_s 0 PULSE(0 {vdd} 0 100p 100p 9.9n 20n)
.param vpk=0.25 tdrop=409n
VIP ip_s 0 PULSE({fvcmi*vdd-vpk} {fvcmi*vdd+vpk} 15n 100p 100p 19.9n 40n)
VIN in_s 0 PULSE({fvcmi*vdd+vpk} {fvcmi*vdd-vpk} 15n 100p 100p 19.9n 40n)
VTS test_s 0 PWL(0 0 165n 0 165.1n {vdd} {tdrop} {vdd} {tdrop+0.1n} 0)

* The preset of benches/selftest.sp (its note there).
BPRE vpre 0 V = 0.864 + 0.495 * ({vdd} - 1.8) + 0.76e-3 * (temper - 27)
VPRS prs 0 PWL(0 1 9.5n 1 9.6n 0)
.model presw sw vt=0.5 vh=0.1 ron=1 roff=1e15
SPRE vpre xth.vctrl prs 0 presw
.save v(test) v(xth.kick) v(xth.p2) v(outp) v(outn) v(inp) v(inn) v(vcmi) v(xth.vctrl)
.control
tran 20p 895n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata kick_exit.dat v(test) v(xth.kick) v(xth.p2) v(outp) v(outn) v(inp) v(inn) v(vcmi) v(xth.vctrl)
.endc
.end
