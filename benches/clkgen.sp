* clkgen: guash_clkgen at 50 MHz into its transmission-gate gate loads; timing budgets, pair skew, power
* CLK from a 50 ohm source with 100 ps edges; CLK high = track (P1), low = hold (P2).
* Period 20 ns; CLK rises at 5 + 20k ns. Figures are read in the 4th cycle (falling CLK at 75 ns,
* rising at 85 ns), power over the 3 whole cycles 45..105 ns.
* Times at 50 % of VDD unless named: gap_* are strict non-overlap (the next line at 10 % of its
* rise after the last one is at 10 % of its fall), d_* signed pair offsets (complement minus true,
* _h at the hold edge, _t at the track edge), edge figures 10-90 %.
* A failed measure leaves its vector undefined, so its figures are not printed.
vdd vdd 0 {vdd}
vl  vl  0 {vdd}
vclk clks 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clks clk 50
x1 vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb ckd guash_clkgen
* Loads: gates of the switches the lines drive. A true line drives nfet gates (S/D/B at VSS),
* a complement line pfet gates (S/D/B at the load supply vl). Widths give the stated charge
* C = Q/VDD at tt: nfet_01v8 L=0.15 1.27 fF/um, pfet_01v8 1.05 fF/um.
* P1 400 fF, P1B 400 fF
xl1  0  p1  0  0  sky130_fd_pr__nfet_01v8 w=31.5 l=0.15 m=10 ad=9.14 as=9.14 pd=63.6 ps=63.6
xl1b vl p1b vl vl sky130_fd_pr__pfet_01v8 w=38.1 l=0.15 m=10 ad=11.05 as=11.05 pd=76.8 ps=76.8
* P1E 200 fF, P1EB 200 fF
xl2  0  p1e  0  0  sky130_fd_pr__nfet_01v8 w=31.5 l=0.15 m=5 ad=9.14 as=9.14 pd=63.6 ps=63.6
xl2b vl p1eb vl vl sky130_fd_pr__pfet_01v8 w=38.1 l=0.15 m=5 ad=11.05 as=11.05 pd=76.8 ps=76.8
* P2 300 fF, P2B 300 fF
xl3  0  p2  0  0  sky130_fd_pr__nfet_01v8 w=31.5 l=0.15 m=7.5 ad=9.14 as=9.14 pd=63.6 ps=63.6
xl3b vl p2b vl vl sky130_fd_pr__pfet_01v8 w=38.1 l=0.15 m=7.5 ad=11.05 as=11.05 pd=76.8 ps=76.8
* P2E 60 fF, P2EB 60 fF
xl4  0  p2e  0  0  sky130_fd_pr__nfet_01v8 w=47.2 l=0.15 m=1 ad=13.7 as=13.7 pd=95 ps=95
xl4b vl p2eb vl vl sky130_fd_pr__pfet_01v8 w=57.1 l=0.15 m=1 ad=16.6 as=16.6 pd=114.8 ps=114.8
* CKD 20 fF: a flip-flop clock input, half nfet, half pfet
xl5n 0  ckd 0  0  sky130_fd_pr__nfet_01v8 w=7.9 l=0.15 m=1 ad=2.29 as=2.29 pd=16.4 ps=16.4
xl5p vl ckd vl vl sky130_fd_pr__pfet_01v8 w=9.5 l=0.15 m=1 ad=2.76 as=2.76 pd=19.6 ps=19.6
.save v(vdd) v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(ckd) i(vdd)
.control
tran 10p 120n
let vs = mean(v(vdd))
let vh = vs/2
let v1 = 0.1*vs
let v9 = 0.9*vs
* hold start: CLK falls at 75 ns
meas tran t_p1e_f when v(p1e)=vh fall=1 td=73n
meas tran t_p1_f  when v(p1)=vh  fall=1 td=73n
meas tran t_p1b_r when v(p1b)=vh rise=1 td=73n
meas tran t_p1eb_r when v(p1eb)=vh rise=1 td=73n
meas tran t_p2_r  when v(p2)=vh  rise=1 td=73n
meas tran t_p2b_f when v(p2b)=vh fall=1 td=73n
meas tran t_p2e_r when v(p2e)=vh rise=1 td=73n
meas tran t_p2eb_f when v(p2eb)=vh fall=1 td=73n
meas tran t_ckd_r when v(ckd)=vh rise=1 td=73n
meas tran t_p1_lo when v(p1)=v1  fall=1 td=73n
meas tran t_p2_st when v(p2)=v1  rise=1 td=73n
meas tran t_p1e_lo when v(p1e)=v1  fall=1 td=73n
meas tran t_p1_st when v(p1)=v9  fall=1 td=73n
* track start: CLK rises at 85 ns
meas tran t_p2e_f when v(p2e)=vh fall=1 td=83n
meas tran t_p2_f  when v(p2)=vh  fall=1 td=83n
meas tran t_p2_fs when v(p2)=v9  fall=1 td=83n
meas tran t_p2b_r when v(p2b)=vh rise=1 td=83n
meas tran t_p2eb_r when v(p2eb)=vh rise=1 td=83n
meas tran t_p1_r  when v(p1)=vh  rise=1 td=83n
meas tran t_p1e_r when v(p1e)=vh rise=1 td=83n
meas tran t_p1b_f when v(p1b)=vh fall=1 td=83n
meas tran t_p1eb_f when v(p1eb)=vh fall=1 td=83n
meas tran t_p2_lo when v(p2)=v1  fall=1 td=83n
meas tran t_p1_st2 when v(p1)=v1  rise=1 td=83n
meas tran t_p1e_st when v(p1e)=v1  rise=1 td=83n
* edges 10-90 % of the big lines
meas tran tf_p1 trig v(p1) val=v9 fall=1 td=73n targ v(p1) val=v1 fall=1 td=73n
meas tran tr_p1 trig v(p1) val=v1 rise=1 td=83n targ v(p1) val=v9 rise=1 td=83n
meas tran tf_p1b trig v(p1b) val=v9 fall=1 td=83n targ v(p1b) val=v1 fall=1 td=83n
meas tran tr_p1b trig v(p1b) val=v1 rise=1 td=73n targ v(p1b) val=v9 rise=1 td=73n
meas tran tf_p1e trig v(p1e) val=v9 fall=1 td=73n targ v(p1e) val=v1 fall=1 td=73n
meas tran tr_p1eb trig v(p1eb) val=v1 rise=1 td=73n targ v(p1eb) val=v9 rise=1 td=73n
meas tran tr_p2 trig v(p2) val=v1 rise=1 td=73n targ v(p2) val=v9 rise=1 td=73n
meas tran tf_p2 trig v(p2) val=v9 fall=1 td=83n targ v(p2) val=v1 fall=1 td=83n
meas tran tf_p2b trig v(p2b) val=v9 fall=1 td=73n targ v(p2b) val=v1 fall=1 td=73n
meas tran tr_p2b trig v(p2b) val=v1 rise=1 td=83n targ v(p2b) val=v9 rise=1 td=83n
* crossing level of the P1 pair on the sampling edge
meas tran t_x1 when v(p1)=v(p1b) td=73n
meas tran v_x1 find v(p1) at=t_x1
meas tran iavg avg i(vdd) from=45n to=105n
let p1e_lead_ns = (t_p1_f - t_p1e_f)*1e9
let p1_to_p2_ns = (t_p2_r - t_p1_f)*1e9
let lead_plus_no_ns = p1e_lead_ns + p1_to_p2_ns
let p2_to_p1_ns = (min(t_p1_r, t_p1e_r) - t_p2_f)*1e9
let p2e_lead_ns = (t_p2_f - t_p2e_f)*1e9
let p2_width_ns = (t_p2_f - t_p2_r)*1e9
* the settling error is read 8.5 ns after P2 rises; P2's fall must start (90 %) >= 0.2 ns later
let read_margin_ns = (t_p2_fs - t_p2_r)*1e9 - 8.5
let skew_p1_ps = max(abs(t_p1b_r - t_p1_f), abs(t_p1b_f - t_p1_r))*1e12
let skew_p1e_ps = max(abs(t_p1eb_r - t_p1e_f), abs(t_p1eb_f - t_p1e_r))*1e12
let skew_p2_ps = max(abs(t_p2b_f - t_p2_r), abs(t_p2b_r - t_p2_f))*1e12
let skew_p2e_ps = max(abs(t_p2eb_f - t_p2e_r), abs(t_p2eb_r - t_p2e_f))*1e12
let d_p1_h = (t_p1b_r - t_p1_f)*1e12
let d_p1_t = (t_p1b_f - t_p1_r)*1e12
let d_p1e_h = (t_p1eb_r - t_p1e_f)*1e12
let d_p1e_t = (t_p1eb_f - t_p1e_r)*1e12
let d_p2_h = (t_p2b_f - t_p2_r)*1e12
let d_p2_t = (t_p2b_r - t_p2_f)*1e12
let d_p2e_h = (t_p2eb_f - t_p2e_r)*1e12
let d_p2e_t = (t_p2eb_r - t_p2e_f)*1e12
let cross_p1_frac = v_x1/vs
let gap_p1_p2_ns = (t_p2_st - t_p1_lo)*1e9
let gap_p1e_p1_ns = (t_p1_st - t_p1e_lo)*1e9
let gap_p2_p1_ns = (min(t_p1_st2, t_p1e_st) - t_p2_lo)*1e9
let ckd_after_p1_ns = (t_ckd_r - t_p1_f)*1e9
let edge_worst_ps = max(max(max(tf_p1, tr_p1), max(tf_p1b, tr_p1b)), max(max(tf_p2, tr_p2), max(tf_p2b, tr_p2b)))*1e12
let edge_p1e_ps = max(tf_p1e, tr_p1eb)*1e12
let clk_power_mw = -iavg*vs*1e3
print p1e_lead_ns p1_to_p2_ns lead_plus_no_ns p2_to_p1_ns p2e_lead_ns p2_width_ns read_margin_ns
print skew_p1_ps skew_p1e_ps skew_p2_ps skew_p2e_ps cross_p1_frac clk_power_mw
print gap_p1_p2_ns gap_p1e_p1_ns gap_p2_p1_ns ckd_after_p1_ns edge_worst_ps edge_p1e_ps
print d_p1_h d_p1_t d_p1e_h d_p1e_t d_p2_h d_p2_t d_p2e_h d_p2e_t
let tf_p1_ps = tf_p1*1e12
let tr_p1b_ps = tr_p1b*1e12
let tf_p1e_ps = tf_p1e*1e12
let tr_p1eb_ps = tr_p1eb*1e12
let tr_p2_ps = tr_p2*1e12
let tf_p2b_ps = tf_p2b*1e12
print tf_p1_ps tr_p1b_ps tf_p1e_ps tr_p1eb_ps tr_p2_ps tf_p2b_ps
.endc
.end
