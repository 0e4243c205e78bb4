* Known loop for tests/test_measure.py: an inverting transconductor (gm into R1 || C1) whose output feeds a
* divider R2 - (R3 || Cy) back to its input. One loop, no reverse path, so the loop gain at the break and the
* transconductor's return ratio are the same: gm * (R1 || C1 || Z) * (R3 || Cy) / Z, Z = R2 + (R3 || Cy).
* The probe is the ac bench's: a voltage source from the driver side (o) to the load side (f), a current source
* into f. Run 1 injects a unit voltage, run 2 a unit current; wrdata writes both.
.param gm=2m r1=20k c1=1p r2=10k r3=10k cy=0.5p
g1 o 0 y 0 {gm}
r1 o 0 {r1}
c1 o 0 {c1}
vi o f dc 0 ac 1
ii 0 f dc 0 ac 0
r2 f y {r2}
r3 y 0 {r3}
cy y 0 {cy}
.control
ac dec 10 1k 10G
alter vi acmag=0
alter ii acmag=1
ac dec 10 1k 10G
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata tian_known_loop.dat real(ac1.v(f)) imag(ac1.v(f)) real(ac1.i(vi)) imag(ac1.i(vi)) real(ac2.v(f)) imag(ac2.v(f)) real(ac2.i(vi)) imag(ac2.i(vi))
.endc
.end
