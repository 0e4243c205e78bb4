* input_cm: GUASH whole circuit, normal mode, with the input's common mode offset from VCMI (design review,
* repair 4). A flip-around track-and-hold carries the input's common mode onto the held output.
*
* The input alternates between +FS and -FS (1.0 Vpp differential) about VCMI + dcm, changing in the middle of
* each hold; make input-cm sweeps dcm with --at. Set state: the selftest bench's VCTRL preset, then 16 cycles
* (the CM loop settles to the new common mode). scripts/guash_review.py input_cm reads the last four holds 8.5 ns
* after P2 rises and prints the input's common mode less VCMI at the sampling instant (in_cm_mv), the held common
* mode less VCMI (ocm_mv, the mean of the four; ocm_pos_mv, ocm_neg_mv each polarity's last), its change over the
* last two cycles (ocm_drift_mv) and the signed gain error; scripts/guash_review.py input_cm_sweep reads a sweep's
* runs at one corner and gives the transfer and the range.

VDD vdd 0 {vdd}
.include $ROOT/benches/guash_fixture.inc
.include $ROOT/benches/guash_th.inc

VCK ck_s 0 PULSE(0 {vdd} 0 100p 100p 9.9n 20n)
.param vpk=0.25 dcm=0
VIP ip_s 0 PULSE({fvcmi*vdd+dcm-vpk} {fvcmi*vdd+dcm+vpk} 15n 100p 100p 19.9n 40n)
VIN in_s 0 PULSE({fvcmi*vdd+dcm+vpk} {fvcmi*vdd+dcm-vpk} 15n 100p 100p 19.9n 40n)
VTS test_s 0 0

* The preset of benches/selftest.sp (its note there).
BPRE vpre 0 V = 0.864 + 0.495 * ({vdd} - 1.8) + 0.76e-3 * (temper - 27)
VPRS prs 0 PWL(0 1 9.5n 1 9.6n 0)
.model presw sw vt=0.5 vh=0.1 ron=1 roff=1e15
SPRE vpre xth.vctrl prs 0 presw
.save v(xth.p2) v(outp) v(outn) v(inp) v(inn) v(vcmi) v(xth.vctrl)
.control
tran 20p 335n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata input_cm.dat v(xth.p2) v(outp) v(outn) v(inp) v(inn) v(vcmi) v(xth.vctrl)
.endc
.end
