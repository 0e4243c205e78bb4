* subadc_circuit.inc: the sub-ADC's block bench circuit, shared by benches/subadc.sp (trip points and the
* function run) and benches/subadc_trip.sp (trip points alone, for the mismatch samples): the clock generator
* with its loads, the references, the input schedule, the sub-ADC under test and the deadline DUT.
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vl vl 0 {vdd}
vclk clks 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rclk clks clk 50
xclk vddc 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb ckd guash_clkgen
* Clock bench loads (benches/clkgen.sp): nfet gates on the true lines, pfet gates on the complements.
xl1  0  p1  0  0  sky130_fd_pr__nfet_01v8 w=31.5 l=0.15 m=10 ad=9.14 as=9.14 pd=63.6 ps=63.6
xl1b vl p1b vl vl sky130_fd_pr__pfet_01v8 w=38.1 l=0.15 m=10 ad=11.05 as=11.05 pd=76.8 ps=76.8
xl2  0  p1e  0  0  sky130_fd_pr__nfet_01v8 w=31.5 l=0.15 m=5 ad=9.14 as=9.14 pd=63.6 ps=63.6
xl2b vl p1eb vl vl sky130_fd_pr__pfet_01v8 w=38.1 l=0.15 m=5 ad=11.05 as=11.05 pd=76.8 ps=76.8
xl3  0  p2  0  0  sky130_fd_pr__nfet_01v8 w=31.5 l=0.15 m=7.5 ad=9.14 as=9.14 pd=63.6 ps=63.6
xl3b vl p2b vl vl sky130_fd_pr__pfet_01v8 w=38.1 l=0.15 m=7.5 ad=11.05 as=11.05 pd=76.8 ps=76.8
xl4  0  p2e  0  0  sky130_fd_pr__nfet_01v8 w=47.2 l=0.15 m=1 ad=13.7 as=13.7 pd=95 ps=95
xl4b vl p2eb vl vl sky130_fd_pr__pfet_01v8 w=57.1 l=0.15 m=1 ad=16.6 as=16.6 pd=114.8 ps=114.8
xl5n 0  ckd 0  0  sky130_fd_pr__nfet_01v8 w=7.9 l=0.15 m=1 ad=2.29 as=2.29 pd=16.4 ps=16.4
xl5p vl ckd vl vl sky130_fd_pr__pfet_01v8 w=9.5 l=0.15 m=1 ad=2.76 as=2.76 pd=19.6 ps=19.6

* References.
ecm vcm_s 0 vdd 0 0.47
rcm vcm_s vcmi 50
btp vtp_s 0 v = 0.47*v(vdd) + 0.0625
rtp vtp_s vtp 50
btn vtn_s 0 v = 0.47*v(vdd) - 0.0625
rtn vtn_s vtn 50

* Input difference: the bisection's candidates (vdu in holds 1, vdl in hold 2) or, with vfun at 1, the function
* run's schedule, whose overdrive levels vd2u / vd2l are set from the trip points found.
vdu vdu 0 0.125
vdl vdl 0 -0.125
vd2u vd2u 0 0.127
vd2l vd2l 0 -0.127
vfun fun 0 0
bsch sch 0 v = time < 24n ? -0.5 : time < 44n ? v(vd2u) : time < 64n ? v(vd2l) : time < 84n ? 0 :
+ time < 104n ? 0.5 : time < 124n ? -0.5 : 0.5
bvd vd 0 v = v(fun) > 0.5 ? v(sch) : (time < 24n ? v(vdu) : v(vdl))
bip ip_s 0 v = 0.47*v(vdd) + 0.5*v(vd)
bin in_s 0 v = 0.47*v(vdd) - 0.5*v(vd)
rip ip_s inp 50
rin in_s inn 50
* EN: high, except low from 84 ns to 115 ns in the function run
ben en 0 v = (v(fun) > 0.5 && time > 84n && time < 115n) ? 0 : v(vdd)

xdut vdd 0 inp inn vcmi vtp vtn p1 p1b p1e p1eb p2 p2b en dp dn guash_subadc
cdp dp 0 30f
cdn dn 0 30f

* Deadline check: a second sub-ADC (own supply) whose P2 pair comes from the bench, rising 2 ns before CLK falls,
* so that its deadline passes before its comparators fire: each of its decisions is late and DPL/DNL must stay
* low. Its other clocks are ideal copies of the clock generator's lines (no load on them); enabled and clocked
* only in the function run (in the bisection its clocks stand still, so that it costs no time).
vddl vddl 0 {vdd}
blp1 lp1 0 v = v(fun) > 0.5 ? v(p1) : 0
blp1b lp1b 0 v = v(fun) > 0.5 ? v(p1b) : v(vdd)
blp1e lp1e 0 v = v(fun) > 0.5 ? v(p1e) : 0
blp1eb lp1eb 0 v = v(fun) > 0.5 ? v(p1eb) : v(vdd)
vlp2 lp2s 0 pulse(0 {vdd} 10n 300p 300p 12.4n 20n)
rlp2 lp2s lp2 50
blp2b lp2b 0 v = v(fun) > 0.5 ? v(vdd) - v(lp2) : v(vdd)
blen len 0 v = v(fun) > 0.5 ? v(vdd) : 0
xlate vddl 0 inp inn vcmi vtp vtn lp1 lp1b lp1e lp1eb lp2 lp2b len dpl dnl guash_subadc
cdpl dpl 0 30f
cdnl dnl 0 30f

