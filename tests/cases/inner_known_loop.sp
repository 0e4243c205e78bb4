* Known cross-coupled loop for tests/test_review.py (the inner_loop bench's method on a circuit with a closed-form
* answer). Two inverting transconductors (gm into R || Co), each output fed back to the other input through Cn,
* each input with Cg to ground and the injection capacitor Ci: below the output pole the differential-mode loop
* gain is L = gm * R * Cn / (Cn + Cg + Ci) = 1m * 14k * 20f / 400f = 0.70. Run 1 with the loop active, run 2 with
* the outputs AC-grounded (CGP, CGN altered from 1 aF to 1 mF), as benches/inner_loop.sp; the deck's op stands in
* for its gap op (op_err_mv = 0).
.param gm=1m r=14k co=300f cn=20f cg=379f ci=1f
g1 op 0 a 0 {gm}
r1 op 0 {r}
c1 op 0 {co}
g2 on 0 b 0 {gm}
r2 on 0 {r}
c2 on 0 {co}
cnb op b {cn}
cna on a {cn}
cga a 0 {cg}
cgb b 0 {cg}
* the summing nodes' DC paths (the deck's fixtures stand in here as large resistors)
rda a 0 1e15
rdb b 0 1e15
vijp ijp 0 dc 0 ac 1
vijn ijn 0 dc 0 ac 1 180
cijp ijp b {ci}
cijn ijn a {ci}
cgp op 0 1a
cgn on 0 1a
.control
op
let op_err_mv = 0
print op_err_mv
ac dec 20 1k 10G
alter cgp = 1m
alter cgn = 1m
ac dec 20 1k 10G
let v1 = ac1.v(a) - ac1.v(b)
let v0 = ac2.v(a) - ac2.v(b)
let ag = (ac1.v(op) - ac1.v(on)) / v1
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata inner_loop.dat real(v1) imag(v1) real(v0) imag(v0) real(ag) imag(ag)
.endc
.end
