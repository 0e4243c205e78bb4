* subadc: guash_subadc (the residue mode's two comparators) driven by the real clock generator
*
* CLK 50 MHz from 50 ohm, 100 ps edges, low at t = 0 (hold), rising at 2 ns: track k runs from 2 + 20(k-1) ns,
* hold k from 12 + 20(k-1) ns (CLK falling). The clock generator has its own supply and the clock bench's gate
* loads on its lines (the sampler's budgets); the sub-ADC adds its own. VCMI = 0.47 VDD through 50 ohm (bench
* divider), VTP/VTN = 0.47 VDD +- 62.5 mV through 50 ohm each, INP/INN = 0.47 VDD +- vd/2 through 50 ohm each.
* DP, DN loaded with 30 fF (the DAC logic's ~10 fF and the pins' 20 fF). The circuit is benches/subadc_circuit.inc
* and the bisection benches/subadc_bisect.inc, both shared with benches/subadc_trip.sp.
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
.include $ROOT/benches/subadc_circuit.inc
.save v(clk) v(p1) v(p1e) v(p2) v(dp) v(dn) v(en) v(inp) v(inn) v(xdut.win) v(xdut.setu) v(xdut.setl)
+ v(xdut.ck) v(vdd) i(vdd) i(vddc) v(lp2) v(dpl) v(dnl) v(xlate.setu) v(xlate.setl) v(xlate.win)
.include $ROOT/benches/subadc_bisect.inc
.control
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
