* nyquist: GUASH whole circuit (extracted core) on a full-scale sine near Nyquist; SFDR of 32 held samples.
* Outside CI (make nyquist, at ss_cold and tt): it compares the transistors with the model's SFDR on the same
* input (scripts/guash_model.py sine), which the model bench's sfdr row is judged on.
*
* Input: 1.0 Vpp differential (0.25 V peak a side about VCMI, INN in antiphase) at 15/32 of the 50 MHz clock,
* 23.4375 MHz: coherent, 15 periods in 32 samples, so the samples need no window and each harmonic falls on its
* own bin (HD2 on bin 2, HD3 on bin 13). Clock: 20 ns period, high (track) first, 100 ps edges.
* Holds 0-7 let VCTRL settle from its start value (0.6 VDD, as tran); holds 8-39 are read 8.5 ns after P2 rises
* (the settle row's read). scripts/guash_model.py nyquist (post) reads nyquist.dat and prints sfdr_dbc.

VDD vdd 0 {vdd}
.include $ROOT/benches/guash_fixture.inc
.include $ROOT/benches/guash_th.inc

.param vcm={fvcmi*vdd} fin={50e6*15/32}
VCK ck_s 0 PULSE({vdd} 0 10n 100p 100p 9.9n 20n)
VIP ip_s 0 SIN({vcm} 0.25 {fin} 0 0 0)
VIN in_s 0 SIN({vcm} 0.25 {fin} 0 0 180)
VTS test_s 0 0

.ic v(xth.vctrl)={0.6*vdd}
.save v(clk) v(xth.p2) v(xth.p1e) v(outp) v(outn) v(inp) v(inn) v(vcmi) v(xth.vctrl)
.control
set num_threads=1
tran 10p 812n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata nyquist.dat v(clk) v(xth.p2) v(xth.p1e) v(outp) v(outn) v(inp) v(inn) v(vcmi) v(xth.vctrl)
.endc
.end
