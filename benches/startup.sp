* startup: GUASH whole circuit from all nodes at 0 V, VDD and VCMI ramped over 1 us, clock running, TEST low.
*
* VCTRL is read at each hold's end; cycles count from the end of the ramp. The final value is the mean of
* cycles 100-119 and must agree with cycles 80-99 within 0.1 %; settle_cycles is the first cycle after which
* VCTRL never leaves +-1 % of it. The input sits at VCMI until cycle 120; holds 121 and 122 then take a known
* input of each polarity (+-0.25 V a side), and the circuit must hold them with a signed gain within 6 % of +1
* and an output common mode within 30 mV of VCMI (alive_gain_err_pct, alive_ocm_mv): a loop that sits in a dead
* state, with VCTRL steady, cannot pass. scripts/guash_measure.py startup reads startup.dat.

VDD vdd 0 PWL(0 0 1u {vdd})
.include $ROOT/benches/guash_fixture.inc
.include $ROOT/benches/guash_th.inc
* MODE comes from the fixture's source, set by {mode}: 0 here (the T/H's rows); the residue mode's rows set 1.

* The tester's clock and input follow the supply during the ramp.
VCKU cku 0 PULSE(0 1 0 100p 100p 9.9n 20n)
BCK ck_s 0 V = v(vdd) * v(cku)
VDS dstep 0 PWL(0 0 3400n 0 3400.1n 0.5 3420n 0.5 3420.1n -0.5)
BIP ip_s 0 V = v(vcm_s) + v(dstep) / 2
BIN in_s 0 V = v(vcm_s) - v(dstep) / 2
VTS test_s 0 0

.save v(xth.p2) v(xth.p1e) v(outp) v(outn) v(inp) v(inn) v(vcmi) v(xth.vctrl)
.control
tran 20p 3450n uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup.dat v(xth.p2) v(xth.p1e) v(outp) v(outn) v(inp) v(inn) v(vcmi) v(xth.vctrl)
.endc
.end
