* subadc: guash_subadc (the residue mode's two comparators) driven by the real clock generator
*
* CLK 50 MHz from 50 ohm, 100 ps edges, low at t = 0 (hold), rising at 2 ns: track k runs from 2 + 20(k-1) ns,
* hold k from 12 + 20(k-1) ns (CLK falling). The clock generator has its own supply and the clock bench's gate
* loads on its lines (the sampler's budgets); the sub-ADC adds its own. VCMI = 0.47 VDD through 50 ohm (bench
* divider), VTP/VTN = 0.47 VDD +- 62.5 mV through 50 ohm each, INP/INN = 0.47 VDD +- vd/2 through 50 ohm each.
* DP, DN loaded with 30 fF (the DAC logic's ~10 fF and the pins' 20 fF).
*
* 1. Bisection (deck): ten runs of two cycles. Hold 1 decides the upper comparator's candidate vdu, hold 2 the
*    lower one's vdl (the input moves at 24 ns, in track 2). DP is read at the end of hold 1 (21.9 ns), DN at the
*    end of hold 2 (41.9 ns): a decision later than the block's deadline is no decision. Each comparator's
*    interval starts at its threshold +-80 mV (0.16 mV after ten halvings; a dead or always-on comparator reads
*    +-80 mV). trip_err_hi_mv = upper trip point - 125 mV, trip_err_lo_mv = lower trip point + 125 mV (signed).
* 2. Function (one run of seven cycles, written to subadc.dat for scripts/subadc_measure.py):
*    hold 1: -FS (vd = -0.5 V), DN;           hold 2: upper trip + 2 mV, DP (after the opposite D);
*    hold 3: lower trip - 2 mV, DN (after DP); hold 4: vd = 0, neither;
*    hold 5: EN low (from 84 ns, in track 5), +FS, neither; hold 6: -FS, EN rises 3 ns into the hold (115 ns):
*    the block latches EN in the track, so nothing fires before the next track, and DP/DN stay 0;
*    hold 7: EN high, +FS, DP. Inputs change 2 ns into each track.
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

.save v(clk) v(p1) v(p1e) v(p2) v(dp) v(dn) v(en) v(inp) v(inn) v(xdut.win) v(xdut.setu) v(xdut.setl)
+ v(xdut.ck) v(vdd) i(vdd) i(vddc) v(lp2) v(dpl) v(dnl) v(xlate.setu) v(xlate.setl) v(xlate.win)
.control

set lou = 0.045
set hiu = 0.205
set lol = -0.205
set hil = -0.045
let k = 0
while k < 10
  let mu = ($lou + $hiu)/2
  let ml = ($lol + $hil)/2
  alter vdu dc = $&mu
  alter vdl dc = $&ml
  tran 50p 42n
  let vh = 0.5*v(vdd)[0]
  let dpu = 0
  let dnl = 0
  meas tran dpu find v(dp) at=21.9n
  meas tran dnl find v(dn) at=41.9n
  if dpu > vh
    set hiu = "$&mu"
  else
    set lou = "$&mu"
  end
  if dnl > vh
    set lol = "$&ml"
  else
    set hil = "$&ml"
  end
  echo bisect step $&k upper $&mu dp $&dpu lower $&ml dn $&dnl
  destroy all
  let k = k + 1
end
let tripu = ($lou + $hiu)/2
let tripl = ($lol + $hil)/2
let trip_err_hi_mv = 1e3*(tripu - 0.125)
let trip_err_lo_mv = 1e3*(tripl + 0.125)
print trip_err_hi_mv trip_err_lo_mv
* function run, 2 mV past each trip point found
let v2u = tripu + 0.002
let v2l = tripl - 0.002
alter vd2u dc = $&v2u
alter vd2l dc = $&v2l
alter vfun dc = 1
tran 10p 152n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata subadc.dat v(clk) v(p1) v(p1e) v(p2) v(dp) v(dn) v(en) v(xdut.win) v(xdut.setu) v(xdut.setl) v(xdut.ck) i(vdd) i(vddc) v(lp2) v(dpl) v(dnl) v(xlate.setu) v(xlate.setl) v(xlate.win)
.endc
.end
