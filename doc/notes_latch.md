# guash_latch: notes

StrongARM comparator (nfet_01v8_lvt input pair 5/0.35, clocked tail, X and output nodes precharged
to VDD) followed by two skewed inverters (trip 0.77 V at tt, 0.71 V at ss_cold, found by a DC sweep of the
inverter alone) and a NOR SR latch. CK high evaluates; CK low precharges and the SR latch holds.
Q = 1 when INP > INN. Schematic: `xschem/guash_latch.sch`; bench: `benches/latch.sp`.

## Bench (benches/latch.sp)

- CK: 100 ps edges through 50 ohm. The decision DUT has a 20 ns period, CK high 14 ns, so that
  the slow decisions at CM 0.55 V still fit in the window. The offset DUT has a 5 ns period.
- Decisions (xa): 50 ohm sources; +5/-5/+5/-5 mV at CM 0.8 V, then +5/-5 mV at CM 0.55 V and at 1.15 V.
  Every strobe toggles Q. `t_resolve_ns` is CK 50 % to the Q/QB crossing, the worst of the CM 0.8 V
  strobes; `t_resolve_cm055_ns` and `t_resolve_cm115_ns` are the same at the CM extremes. `q_ok`
  checks the sign and full levels (|Q-QB| > 0.9 VDD) at the end of each evaluation and at the
  end of each hold. A missed decision reads as 13 ns.
- Kickback (xk): each input is a 30 fF sampled node held through 1 Gohm. `kick_mv` is the larger
  single-node step from before the strobe to 5 ns into the evaluation. `kick_diff_mv` is the
  differential step. `kick_left_*` is what remains after the next precharge.
- Offset (xo): a differential ramp from -40 to +40 mV at CM 0.8 V, 0.5 mV a strobe, from 50 ohm.
  `offset_mv` is the input at the strobe where Q first goes to 1, minus half a step.
- Idle current: `idle_ua` is read with CK low long after the precharge (CK stopped at 200 ns).
  `idle_5ns_ua` is read 4.5-5.9 ns after CK fell, while the floating tail node still charges
  through the pair. `idle_ckhigh_ua` is read with CK high after the decision.
- One run takes about 14 s. Measures are written so that none can fail; a failed measure
  would void the run under signoff.

## Figures (schematic, `signoff sim signoff/guash.toml latch --corner ...`, nominal, no mismatch)

| corner  | t_resolve_ns (CM 0.8) | CM 0.55 | CM 1.15 | q_ok | idle_ua | idle_ckhigh_ua | kick_mv | kick_diff_mv | kick_left_mv | offset_mv |
|---------|------|------|------|---|--------|--------|-------|-------|-------|-------|
| tt      | 0.454 | 2.53 | 0.374 | 1 | 0.0019 | 0.0013 | 162 | -0.94 | -25.0 | -0.15 |
| ss_cold | 0.631 | **11.9** | 0.546 | 1 | 0.0008 | 0.00002 | 133 | -0.93 | -20.5 | -0.15 |
| ss_hot  | 0.610 | 2.06 | 0.541 | 1 | 0.018 | 0.023 | 165 | -0.84 | -23.9 | -0.14 |
| ff_cold | 0.340 | 3.10 | 0.274 | 1 | 0.0009 | 0.0003 | 159 | -0.96 | -19.9 | -0.15 |
| ff_hot  | 0.381 | 1.09 | 0.313 | 1 | 0.89 | 0.79 | 191 | -0.73 | -22.3 | -0.15 |

The ff_hot idle current is junction and subthreshold leakage at 125 C. `both_high_v`, the highest
level that Q and QB reach together, includes the crossing level of each normal toggle. It is
0.15-0.30 V over the corners, so the pair never shows both outputs high.

Mismatch, `--samples 30 -j 2` at tt: offset_mv mean +0.67 mV, **sigma 6.35 mV** (limit 10 mV;
the input pair alone gives 5.8 mV by Pelgrom with the kit's 5.46 mV um). The figure is
quantised to 0.5 mV. The offset is read on the offset DUT xo. The decision DUT xa has its own
mismatch draw, so q_ok at +-5 mV is 0 in 23 of 30 samples: the 5 mV input is below the offset
spread, as the offset sigma predicts. Among the samples where the +-5 mV decisions were right,
the worst t_resolve_ns was 0.516.

## Failures and fixes

1. **No decision at CM 0.55 V within 2.4 ns.** The first bench had a 5 ns CK period. At tt the
   +5 mV strobe at CM 0.55 V read as a wrong decision: the decision had not resolved when CK fell.
   Cause: at Vgs = 0.55 V the LVT pair is near or below threshold. At ss -40 C a DC sweep gave
   0.08-0.7 uA per square, almost the same per um of width for any L, so a bigger pair does not help.
   Fix: the bench now evaluates for 14 ns, and the CM 0.55 V decisions are reported on their own
   figure. Still open: 11.9 ns at ss_cold. An NMOS-only input cannot meet 1 ns at CM 0.55 V, ss,
   -40 C. A fix would need a complementary (PMOS plus NMOS) input stage, at more area and
   kickback. For the self-test comparisons at low CM the sequencer must allow >= 12 ns of
   evaluation.
2. **Slow first cut (0.875 ns at ss_cold, CM 0.8 V).** The latch devices were 1/0.3 and the
   back-end was weak (inverter pmos 0.42, NOR 2/1). Fix: latch nmos 1.5/0.15, latch pmos
   1/0.15, tail 6/0.15, inverters 0.84/2, NOR pmos 4 and nmos 1.5. Result: 0.63 ns.
3. **Bench: failed measures void the run.** Under mismatch, a wrong decision, or a latch already in
   the wanted state, left the Q/QB crossing measure with nothing to find. Fix: the measured
   signal is held low before the strobe and forced high 13 ns into it. Such a strobe then reads
   as 13 ns, and q_ok = 0.

## Open points

- Kickback is mostly common mode: about 160 mV (4.9 fC) on a 30 fF node during evaluation, and
  -20 to -25 mV left after the precharge. The cause is the input pair's channel charge, which
  forms when the tail falls. The differential part is under 1 mV nominal, and -4.3..+0.8 mV
  over the 30 samples. A smaller pair lowers the kick but raises the offset; the 1.75 um2
  pair was kept for the offset margin.
- Tried and dropped: removing the X-node precharge (M9/M10). It saved only 20 ps at CM 0.8 V and
  2 ns of 12 at CM 0.55 V, and it weakens the reset between decisions.
