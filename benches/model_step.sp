* model_step: the model bench's step deck (whole circuit, extracted core, normal mode): full-scale steps of both
* polarities, then the same holds stretched to 70 ns for their own final values. The schedule is tran's
* (benches/tran.sp), so its settling error is the one of the settle row; the whole circuit is guash_th here
* (benches/guash_th.inc), not tran's block-by-block power split.
*
* Schedule (CLK high = track, 20 ns period): cycles 0-11 regular, the input alternating +FS / -FS (1.0 Vpp
* differential about VCMI); holds 10 (+FS) and 11 (-FS) are read 8.5 ns after P2 rises; holds 12 (+FS) and 13
* (-FS) are stretched to 70 ns and give each polarity's final value 60 ns after P2 rises.
* scripts/guash_model.py (the model bench's command) reads model_step.dat: the settling error, the hold's slew
* and time constant, the delay from CLK's fall to P2's rise and the output at the hold's start; then it runs the
* model on the same CLK and input and compares the settling errors.
* Start: VCTRL set to 0.6 VDD (mid-range over the corners), every other node from the first time point.
* Not included here: the models and cells (the command puts $SIGNOFF_HEADER and $SIGNOFF_NETLIST first).

VDD vdd 0 {vdd}
.include $ROOT/benches/guash_fixture.inc
.include $ROOT/benches/guash_th.inc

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

.ic v(xth.vctrl)={0.6*vdd}
.save v(clk) v(xth.p2) v(xth.p1e) v(outp) v(outn) v(inp) v(inn) v(vcmi)
.control
set num_threads=1
tran 10p 410n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_step.dat v(clk) v(xth.p2) v(xth.p1e) v(outp) v(outn) v(inp) v(inn) v(vcmi)
.endc
.end
