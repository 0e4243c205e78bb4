* model_dc: the model bench's DC transfer deck (whole circuit, extracted core, normal mode): the held output
* against the input at nine levels over +-0.25 V a side (design review B4), read late in a stretched hold.
*
* Schedule (CLK high = track): cycles 0-7 regular (20 ns), the input alternating +FS / -FS, so that VCTRL
* starts from tran's state; then nine levels, each a 10 ns track and a 30 ns hold (two cycles' time):
*   level   0     1      2      3       4       5       6       7       8
*   a side  0   +0.25  -0.25  +0.125  -0.125  +0.1875 -0.1875 +0.0625 -0.0625  V about VCMI (INN mirrors INP)
*   track 160-170, 200-210, ..., 480-490 ns; hold to 200, 240, ..., 520 ns
* Each level's input changes 5 ns into the hold before its track (as in tran). The levels alternate in sign and
* size, so that a drift over the run does not read as curvature.
* scripts/guash_model.py reads model_dc.dat: each stretched hold's sampled input (INP-INN at P1E's fall) and its
* held OUTP-OUTN and output common mode 25 ns after P2 rises, and fits gain, offset and the K2, K3 terms.
* Start: VCTRL set to 0.6 VDD (as tran), every other node from the first time point.
* Not included here: the models and cells (the command puts $SIGNOFF_HEADER and $SIGNOFF_NETLIST first).

VDD vdd 0 {vdd}
.include $ROOT/benches/guash_fixture.inc
.include $ROOT/benches/guash_th.inc

.param vcm={fvcmi*vdd} fs=0.25
.param l0=0 l1=0.25 l2=-0.25 l3=0.125 l4=-0.125 l5=0.1875 l6=-0.1875 l7=0.0625 l8=-0.0625
VCK ck_s 0 PWL(0n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd}
+ 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd}
+ 110n {vdd} 110.1n 0 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 160n 0
+ 160.1n {vdd} 170n {vdd} 170.1n 0 200n 0 200.1n {vdd} 210n {vdd} 210.1n 0 240n 0 240.1n {vdd} 250n {vdd}
+ 250.1n 0 280n 0 280.1n {vdd} 290n {vdd} 290.1n 0 320n 0 320.1n {vdd} 330n {vdd} 330.1n 0 360n 0 360.1n {vdd}
+ 370n {vdd} 370.1n 0 400n 0 400.1n {vdd} 410n {vdd} 410.1n 0 440n 0 440.1n {vdd} 450n {vdd} 450.1n 0 480n 0
+ 480.1n {vdd} 490n {vdd} 490.1n 0 520n 0 520.1n {vdd})
VIP ip_s 0 PWL(0n {vcm+fs} 15n {vcm+fs} 15.1n {vcm-fs} 35n {vcm-fs} 35.1n {vcm+fs} 55n {vcm+fs} 55.1n {vcm-fs}
+ 75n {vcm-fs} 75.1n {vcm+fs} 95n {vcm+fs} 95.1n {vcm-fs} 115n {vcm-fs} 115.1n {vcm+fs}
+ 135n {vcm+fs} 135.1n {vcm+l0} 175n {vcm+l0} 175.1n {vcm+l1} 215n {vcm+l1} 215.1n {vcm+l2} 255n {vcm+l2}
+ 255.1n {vcm+l3} 295n {vcm+l3} 295.1n {vcm+l4} 335n {vcm+l4} 335.1n {vcm+l5} 375n {vcm+l5} 375.1n {vcm+l6}
+ 415n {vcm+l6} 415.1n {vcm+l7} 455n {vcm+l7} 455.1n {vcm+l8})
VIN in_s 0 PWL(0n {vcm-fs} 15n {vcm-fs} 15.1n {vcm+fs} 35n {vcm+fs} 35.1n {vcm-fs} 55n {vcm-fs} 55.1n {vcm+fs}
+ 75n {vcm+fs} 75.1n {vcm-fs} 95n {vcm-fs} 95.1n {vcm+fs} 115n {vcm+fs} 115.1n {vcm-fs}
+ 135n {vcm-fs} 135.1n {vcm-l0} 175n {vcm-l0} 175.1n {vcm-l1} 215n {vcm-l1} 215.1n {vcm-l2} 255n {vcm-l2}
+ 255.1n {vcm-l3} 295n {vcm-l3} 295.1n {vcm-l4} 335n {vcm-l4} 335.1n {vcm-l5} 375n {vcm-l5} 375.1n {vcm-l6}
+ 415n {vcm-l6} 415.1n {vcm-l7} 455n {vcm-l7} 455.1n {vcm-l8})
VTS test_s 0 0

.ic v(xth.vctrl)={0.6*vdd}
.save v(clk) v(xth.p2) v(xth.p1e) v(outp) v(outn) v(inp) v(inn) v(vcmi)
.control
set num_threads=1
tran 10p 522n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_dc.dat v(clk) v(xth.p2) v(xth.p1e) v(outp) v(outn) v(inp) v(inn) v(vcmi)
.endc
.end
