* model_dc: the model bench's DC transfer deck (whole circuit, extracted core, normal mode): the held output
* against the input at nine levels over +-0.25 V a side (design review B4), read late in a stretched hold, and
* the track time constant of each side at each level, and the plates on full-scale ramps in a long track.
*
* Schedule (CLK high = track): cycles 0-7 regular (20 ns), the input alternating +FS / -FS, so that VCTRL
* starts from tran's state; then nine levels of 60 ns (three cycles' time), each a regular cycle (10 ns track,
* 10 ns hold) and a stretched one (10 ns track, 30 ns hold):
*   level   0     1      2      3       4       5       6       7       8
*   a side  0   +0.25  -0.25  +0.125  -0.125  +0.1875 -0.1875 +0.0625 -0.0625  V about VCMI (INN mirrors INP)
*   level i starts at 160 + 60 i ns; its stretched track at +20 ns, its stretched hold from +30 to +60 ns
* Each level's input changes 5 ns into the hold before it (as in tran). The levels alternate in sign and size, so
* that a drift over the run does not read as curvature. The regular cycle brings the sampling capacitors' top
* plates to the level (in its hold they sit at the held output, close to it), so that 5 ns into the stretched
* track a small step of both sides by ds = 5 mV away from VCMI (10 mV differential, kept to the level's end) is
* followed by the top plates TA (INP's) and TB (INN's) from rest, with the track time constant at that level
* through the 50 ohm source, the input mux and the sampling switches (bottom plates held at VCMI), 5 ns or ten
* time constants before P1E falls.
* scripts/guash_model.py reads model_dc.dat: each stretched hold's sampled input (INP-INN 0.5 ns before P1E
* falls) and its held OUTP-OUTN and output common mode 25 ns after P2 rises, and fits gain, offset and the K2, K3
* terms; and the time constant of each side's step, which it fits against the side's level about VCMI.
* Then a long track (CLK high from 700 to 750 ns): each source goes to -+fr (0.27 V a side, INN mirrored), ramps
* to the other end at sr, the full-scale sine's steepest slope near Nyquist (0.0368 V/ns a side), rests 5 ns and
* ramps back. The plates' error behind the sources on the two ramps gives the model's ramp correction
* (scripts/guash_model.py ramp_terms): the large-signal tracking that the 5 mV steps at rest do not show.
* Start: VCTRL set to 0.6 VDD (as tran), every other node from the first time point.
* Not included here: the models and cells (the command puts $SIGNOFF_HEADER and $SIGNOFF_NETLIST first).

VDD vdd 0 {vdd}
.include $ROOT/benches/guash_fixture.inc
.include $ROOT/benches/guash_th.inc

.param vcm={fvcmi*vdd} fs=0.25 ds=0.005
* the ramps: +-fr a side at sr V/s, the full-scale sine's steepest slope near Nyquist (2 pi 23.4375 MHz x 0.25 V)
.param fr=0.27 sr={2*3.14159265*23.4375e6*0.25} tr={2*fr/sr}
.param l0=0 l1=0.25 l2=-0.25 l3=0.125 l4=-0.125 l5=0.1875 l6=-0.1875 l7=0.0625 l8=-0.0625
VCK ck_s 0 PWL(0n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd}
+ 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd}
+ 110.1n 0 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd}
+ 170n {vdd} 170.1n 0 180n 0 180.1n {vdd} 190n {vdd} 190.1n 0 220n 0 220.1n {vdd} 230n {vdd} 230.1n 0 240n 0
+ 240.1n {vdd} 250n {vdd} 250.1n 0 280n 0 280.1n {vdd} 290n {vdd} 290.1n 0 300n 0 300.1n {vdd} 310n {vdd}
+ 310.1n 0 340n 0 340.1n {vdd} 350n {vdd} 350.1n 0 360n 0 360.1n {vdd} 370n {vdd} 370.1n 0 400n 0 400.1n {vdd}
+ 410n {vdd} 410.1n 0 420n 0 420.1n {vdd} 430n {vdd} 430.1n 0 460n 0 460.1n {vdd} 470n {vdd} 470.1n 0 480n 0
+ 480.1n {vdd} 490n {vdd} 490.1n 0 520n 0 520.1n {vdd} 530n {vdd} 530.1n 0 540n 0 540.1n {vdd} 550n {vdd}
+ 550.1n 0 580n 0 580.1n {vdd} 590n {vdd} 590.1n 0 600n 0 600.1n {vdd} 610n {vdd} 610.1n 0 640n 0 640.1n {vdd}
+ 650n {vdd} 650.1n 0 660n 0 660.1n {vdd} 670n {vdd} 670.1n 0 700n 0 700.1n {vdd} 750n {vdd} 750.1n 0)
VIP ip_s 0 PWL(0n {vcm+fs} 15n {vcm+fs} 15.1n {vcm-fs} 35n {vcm-fs} 35.1n {vcm+fs} 55n {vcm+fs} 55.1n {vcm-fs}
+ 75n {vcm-fs} 75.1n {vcm+fs} 95n {vcm+fs} 95.1n {vcm-fs} 115n {vcm-fs} 115.1n {vcm+fs} 135n {vcm+fs}
+ 135.1n {vcm+l0} 185n {vcm+l0} 185.1n {vcm+l0+ds} 195n {vcm+l0+ds} 195.1n {vcm+l1} 245n {vcm+l1}
+ 245.1n {vcm+l1+ds} 255n {vcm+l1+ds} 255.1n {vcm+l2} 305n {vcm+l2} 305.1n {vcm+l2+ds} 315n {vcm+l2+ds}
+ 315.1n {vcm+l3} 365n {vcm+l3} 365.1n {vcm+l3+ds} 375n {vcm+l3+ds} 375.1n {vcm+l4} 425n {vcm+l4}
+ 425.1n {vcm+l4+ds} 435n {vcm+l4+ds} 435.1n {vcm+l5} 485n {vcm+l5} 485.1n {vcm+l5+ds} 495n {vcm+l5+ds}
+ 495.1n {vcm+l6} 545n {vcm+l6} 545.1n {vcm+l6+ds} 555n {vcm+l6+ds} 555.1n {vcm+l7} 605n {vcm+l7}
+ 605.1n {vcm+l7+ds} 615n {vcm+l7+ds} 615.1n {vcm+l8} 665n {vcm+l8} 665.1n {vcm+l8+ds}
+ 701n {vcm+l8+ds} 701.1n {vcm-fr} 706n {vcm-fr} {706e-9+tr} {vcm+fr} 726n {vcm+fr} {726e-9+tr} {vcm-fr})
VIN in_s 0 PWL(0n {vcm-fs} 15n {vcm-fs} 15.1n {vcm+fs} 35n {vcm+fs} 35.1n {vcm-fs} 55n {vcm-fs} 55.1n {vcm+fs}
+ 75n {vcm+fs} 75.1n {vcm-fs} 95n {vcm-fs} 95.1n {vcm+fs} 115n {vcm+fs} 115.1n {vcm-fs} 135n {vcm-fs}
+ 135.1n {vcm-l0} 185n {vcm-l0} 185.1n {vcm-l0-ds} 195n {vcm-l0-ds} 195.1n {vcm-l1} 245n {vcm-l1}
+ 245.1n {vcm-l1-ds} 255n {vcm-l1-ds} 255.1n {vcm-l2} 305n {vcm-l2} 305.1n {vcm-l2-ds} 315n {vcm-l2-ds}
+ 315.1n {vcm-l3} 365n {vcm-l3} 365.1n {vcm-l3-ds} 375n {vcm-l3-ds} 375.1n {vcm-l4} 425n {vcm-l4}
+ 425.1n {vcm-l4-ds} 435n {vcm-l4-ds} 435.1n {vcm-l5} 485n {vcm-l5} 485.1n {vcm-l5-ds} 495n {vcm-l5-ds}
+ 495.1n {vcm-l6} 545n {vcm-l6} 545.1n {vcm-l6-ds} 555n {vcm-l6-ds} 555.1n {vcm-l7} 605n {vcm-l7}
+ 605.1n {vcm-l7-ds} 615n {vcm-l7-ds} 615.1n {vcm-l8} 665n {vcm-l8} 665.1n {vcm-l8-ds}
+ 701n {vcm-l8-ds} 701.1n {vcm+fr} 706n {vcm+fr} {706e-9+tr} {vcm-fr} 726n {vcm-fr} {726e-9+tr} {vcm+fr})
VTS test_s 0 0

.ic v(xth.vctrl)={0.6*vdd}
.save v(clk) v(xth.p2) v(xth.p1e) v(outp) v(outn) v(inp) v(inn) v(vcmi) v(xth.ta1) v(xth.tb1) v(ip_s) v(in_s)
.control
set num_threads=1
tran 10p 752n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_dc.dat v(clk) v(xth.p2) v(xth.p1e) v(outp) v(outn) v(inp) v(inn) v(vcmi) v(xth.ta1) v(xth.tb1) v(ip_s) v(in_s)
.endc
.end
