# guash_clkgen: design notes

Two-phase non-overlapping clock generator, 62 devices (nfet_01v8 / pfet_01v8, L = 0.15 except
the P2E delay pair at L = 0.45). Schematic: xschem/guash_clkgen.sch. Bench: benches/clkgen.sp.

## How it works
- CLK -> ckb -> ck (two small inverters). P1 latch: a1 = NAND(ck delayed by 2 inverters, P2B);
  P2 latch: a2 = NAND(ckb delayed by 2 inverters, P1B). Each latch waits for the other phase's
  complement line itself to be high, so the non-overlap holds for whatever load is on the lines.
- Early phases: P1E = NOR(ckb, a1) falls straight from ckb, while P1 waits for the delayed ck,
  so P1E falls first. P2E = NOR(ck, a2) falls from ck, before P2 (which waits for the delayed ckb).
  On the other edge P1E/P1 and P2E/P2 rise together, after the other phase is low.
- Each pair: one line by predriver + driver, the other by an always-on TG + driver; the TG
  stands in for the predriver's delay so both lines cross together. CKD = not a2.
- Power: the gate loads alone take C V^2 f = 1.94 pF x 1.8^2 x 50 MHz = 0.314 mW at tt. This
  leaves 36 uW for everything else, and that sets the driver sizes (fan-out ~25-30 at the last stage).

## Bench
CLK from 50 ohm with 100 ps edges, 120 ns (6 cycles); figures read in the 4th cycle, power over
whole cycles 45-105 ns, from the IP's own supply. Loads: nfet_01v8 gates on the true lines,
S/D/B at VSS, and pfet_01v8 gates on the complements, S/D/B at a separate bench supply. Their
widths give the stated C as charge per volt over a 0-1.8 V swing at tt (1.27 fF/um nfet, 1.05 fF/um
pfet, measured with a 1 ns ramp). This is the largest charge a TG gate can take, so the power figure is a worst case.
Strict-gap figures (gap_*) compare the 10 % points; the budgets use 50 % points.

## Figures (signoff sim signoff/guash.toml clkgen --corner C, schematic netlist)
| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| p1e_lead_ns | 0.141 | 0.235 | 0.19 | 0.103 | 0.104 |
| p1_to_p2_ns | 0.493 | 0.74 | 0.635 | 0.383 | 0.381 |
| lead_plus_no_ns | 0.635 | 0.975 | 0.825 | 0.486 | 0.484 |
| p2_to_p1_ns | 0.473 | 0.717 | 0.61 | 0.374 | 0.367 |
| p2e_lead_ns | 0.477 | 0.668 | 0.657 | 0.352 | 0.404 |
| p2_width_ns | 9.65 | 9.45 | 9.6 | 9.71 | 9.75 |
| read_margin_ns | 0.883 | 0.639 | 0.727 | 0.996 | 0.994 |
| skew_p1_ps | 11.9 | 71.2 | 43.4 | 24.9 | 60.7 |
| skew_p1e_ps | 11 | 72 | 53.2 | 53.5 | 25.1 |
| skew_p2_ps | 6.06 | 63.8 | 44.7 | 29 | 57.6 |
| skew_p2e_ps | 11.4 | 8.98 | 42.3 | 15.8 | 20.1 |
| cross_p1_frac | 0.491 | 0.457 | 0.524 | 0.477 | 0.519 |
| clk_power_mw | 0.349 | 0.26 | 0.283 | 0.429 | 0.471 |
| gap_p1_p2_ns | 0.0513 | 0.223 | 0.0316 | 0.0274 | -0.061 |
| gap_p1e_p1_ns | -0.359 | -0.31 | -0.525 | -0.285 | -0.396 |
| gap_p2_p1_ns | 0.0251 | 0.192 | -0.00015 | 0.0171 | -0.076 |
| ckd_after_p1_ns | 0.296 | 0.479 | 0.368 | 0.227 | 0.203 |
| tf_p1_ps | 497 | 542 | 705 | 386 | 495 |
| tr_p1b_ps | 573 | 733 | 724 | 468 | 548 |
| tf_p1e_ps | 484 | 524 | 701 | 371 | 483 |
| tr_p1eb_ps | 566 | 720 | 711 | 483 | 561 |
| tr_p2_ps | 655 | 890 | 789 | 559 | 580 |
| tf_p2b_ps | 499 | 488 | 742 | 374 | 542 |
| edge_worst_ps | 663 | 903 | 799 | 559 | 580 |

Budgets: lead_plus_no <= 1.0 ns, read_margin >= 0.2 ns, p2e_lead >= 0.2 ns, power <= 0.35 mW at tt: met
at all five corners (lead_plus_no 0.975 ns at ss_cold, power 0.349 mW at tt: both close to the limit).

## Not met
- Pair skew < 60 ps: met at tt, ss_hot and ff_cold. Missed at ss_cold (P1 71 ps, P1E 72 ps, P2 64 ps)
  and ff_hot (P1 61 ps). Cause: one line of each pair ends in an nfet edge and the other in a pfet
  edge, and temperature moves the n/p drive ratio. With 0.5-0.9 ns edges this moves the crossings by
  about +-60 ps from -40 C to 125 C (for example P1 at the track edge: -71 ps cold, +61 ps hot). Centring
  the sizes cannot fix a spread that wide. Possible fixes: faster edges (needs more than
  0.35 mW), or paths in which each line sees one n-limited and one p-limited stage of similar weight
  (slower predrivers). Not tried yet.
- Edges: 0.5-0.9 ns 10-90 % at ss_cold, not the ~100-150 ps asked. Edges that fast need
  drivers at fan-out ~6 (about 0.3 pF of driver gates). A rough estimate (not simulated; gate charge scaled from the runs above) puts that at about 0.39-0.40 mW at tt,
  which breaks the power budget. One of the two must give: a decision for the lead.
- Strict non-overlap at 10 % points: P2 starts rising (10 %) 61 ps before P1 is at 10 % at ff_hot
  (and P1 before P2 by 76 ps). Both lines are below 0.2 V there, so both switches are off. The 50 %
  gaps are >= 0.37 ns at every corner. P1E and P1 overlap at the 10 % points at every corner: the 50 %
  lead is 0.10-0.24 ns against 0.37-0.70 ns edges.

## Failures on the way (cause, fix)
- Feedback through extra inverters and a NAND-of-delayed-copy for the late phase gave 4 gate stages
  from P1 to P2, with lead+gap 0.97 ns at ss_cold for the bigger drivers. Fix: the latch NAND output
  itself drives the P2 pair (through TG and predriver), and the early phases come from a NOR of the
  raw clock. This leaves 2 stages and gives back ~0.25 ns, which paid for smaller drivers.
- Asymmetric drivers (strong edge only where it matters) saved little power and doubled the skew
  spread over temperature on the weak edges (up to 200 ps at ss_hot). Fix: symmetric drivers.
- Cross-coupled aligners on the outputs: +20 uW of contention at tt and no better skew. Dropped.
- Scratch tuning used netlists without nrd/nrs. With the kit's nrd/nrs from xschem the edges are
  about 10 % slower, and skew at ss_cold rose from ~63 to ~72 ps.
