# guash_sampler: tracking near Nyquist, and the clock pair skew

Two findings of the last design review: the sampling path's track time constant at ss_cold (0.23-0.62 ns over
the +-0.25 V swing against the architecture's 0.3 ns budget), whose HD3 set the SFDR near Nyquist, and the clock
pairs' skew at ss_cold (71 ps on P1/P1B, 72 ps on P1E/P1EB against 60 ps, benches/clkgen.sp).

Every figure below is from a whole-circuit run with the extracted core and the sampler, clock generator and
self-test as schematics (`make netlists rtl layout` first), unless it is named as a switch-bench figure
(schematic devices alone) or the model's. Runs with `signoff sim signoff/guash.toml BENCH --corner C`. The
attempts were run on scratch copies of the tree under build/ that differ from the base (main at 661ca91) only in
the sizes named; attempt 2 is what the sampler now holds.

## Where the level dependence comes from

Switch bench style sweep at ss_cold (each TG alone, gates fully on, 1 mV across, swept over VCMI +- 0.25 V;
scratch deck, schematic devices): the first cut's mux (40 n / 160 p) peaks at 187 ohm and the sampling TG
(20 n / 80 p) at 375 ohm, both at +75 mV, against 33 and 66 ohm at -0.25 V. The bottom-plate TG and the 50 ohm
source do not depend on the level. So the HD3 comes from the mux and the sampling TG, through the even part of
tau(v) (the odd part cancels between the sides). At the same gate charge (1.30 fF/um for the n lvt at L = 0.15,
2.25 fF/um for the p lvt at L = 0.35, tt, 0-VDD ramp with S/D at the off rail) no n/p split of the sampling TG
lowers its peak (20/80 375 ohm, 30/68 375, 40/56 404, 10/92 471, 50/44 466 ohm): the peak sits where both are
weak. But the two devices are not equal in clock cost: the real load on P1 (n gates) was about 60 fF against
the clock bench's 400 fF, while P1B (p gates) carries about 375 fF against its 400 fF. A wider n costs clock
power only in the whole circuit (tran's power_clk_mw), inside the clock bench's assumed load; a wider p needs
the bench's P1B load raised.

A first-order estimate (scratch script: each side's top plate follows d(vc)/dt = (v - vc)/tau(vc) with tau from
the swept resistances plus a constant part, fitted to the model bench's 0.23 and 0.62 ns ends) ranked about 70
size pairs by HD3 and HD5; it read 42.1 dBc for the base, 2.5 dB below the transistors, and was used only to
choose the attempts.

## Attempts

| run | base (20/80 sampling, 40/160 mux) | attempt 1 | attempt 2 (kept) | attempt 3 |
|---|---|---|---|---|
| sizes changed | - | sampling n 20 -> 60 um | sampling n 70 um, mux input p 160 -> 480 um, TSQ inverter 4/8 -> 12/24 um | as 2, sampling p 80 -> 120 um, clock bench P1B load 400 -> 555 fF |
| model, ss_cold: track tau over the levels (ns) | 0.233-0.622 | 0.198-0.561 | 0.197-0.460 | 0.196-0.416 |
| model, ss_cold: sfdr_dbc (stretch row, >= 50) | 43.73 | 56.10 | 60.27 | 53.64 |
| model, ss_cold: settle_match_pct | 0.0038 | 0.0046 | 0.0047 | 0.0046 |
| nyquist, ss_cold: SFDR on transistors (spur) | 44.55 dBc (HD3) | 51.11 dBc (HD5) | 54.68 dBc (HD5) | 54.49 dBc (HD3) |
| nyquist, ss_cold: sample_delay_ps | 14.5 | 67.7 | 91.6 | 101.9 |
| nyquist, tt: SFDR (spur) | 66.51 dBc (HD3) | 64.17 dBc (HD3) | 65.36 dBc (HD3) | not run |
| nyquist, tt: sample_delay_ps | 108.9 | 132.9 | 99.3 | not run |
| clkgen ss_cold / tt: clk_power_mw | 0.260 / 0.349 | same bench loads: unchanged | same bench loads: unchanged | 0.278 / 0.375 |
| clkgen ss_cold / tt: skew_p1_ps | 71.2 / 11.9 | unchanged | unchanged | 252 / 144 |
| clkgen ss_cold: lead_plus_no_ns (<= 1.0) | 0.975 | unchanged | unchanged | 1.208 |

The model bench: `signoff sim signoff/guash.toml model --corner ss_cold` (track tau is each side's top plate
after a 5 mV step at nine levels; the per-level list below is from the record, scripts/guash_model.py
track_taus). The nyquist bench: `make nyquist`'s deck, `--corner ss_cold` and `--corner tt` as two runs.

Track tau at ss_cold at each level (ns, from each run's model_dc record with scripts/guash_model.py's
track_taus; the mean of the two sides, whose levels lie 10 mV apart):

| level (mV about VCMI) | -250 | -187 | -125 | -62 | 0 | +62 | +125 | +188 | +250 |
|---|---|---|---|---|---|---|---|---|---|
| base | 0.236 | 0.255 | 0.285 | 0.337 | 0.449 | 0.607 | 0.572 | 0.466 | 0.397 |
| attempt 1 | 0.201 | 0.214 | 0.234 | 0.265 | 0.342 | 0.501 | 0.560 | 0.477 | 0.406 |
| attempt 2 | 0.200 | 0.211 | 0.230 | 0.259 | 0.317 | 0.396 | 0.455 | 0.412 | 0.369 |
| attempt 3 | 0.198 | 0.210 | 0.229 | 0.261 | 0.321 | 0.390 | 0.411 | 0.374 | 0.346 |

Whole circuit, tran at the five corners (`signoff sim signoff/guash.toml tran --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot`), base -> attempt 1 -> attempt 2:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| settle_err_pct (row, <= 0.2) | 0.00025 / 0.00033 / 0.00034 | 0.0552 / 0.0621 / 0.0638 | 0.0027 / 0.0032 / 0.0033 | 0.00002 / 0.00001 / 0.00001 | 0.0131 / 0.0123 / 0.0122 |
| gain_err_pct (row, <= 6) | 2.68 / 2.78 / 2.56 | 1.26 / 1.29 / 1.28 | 2.14 / 2.15 / 2.02 | 3.95 / 4.02 / 3.76 | 4.75 / 4.66 / 4.63 |
| power_mw (row at tt, <= 1.0) | 0.856 / 0.870 / 0.873 | 0.253 / 0.262 / 0.265 | 0.524 / 0.535 / 0.538 | 1.548 / 1.565 / 1.569 | 1.787 / 1.805 / 1.815 |
| power_clk_mw (the clock generator with the real gate loads) | 0.123 / 0.135 / 0.138 | 0.089 / 0.098 / 0.100 | 0.103 / 0.112 / 0.115 | 0.152 / 0.165 / 0.169 | 0.193 / 0.207 / 0.211 |
| ocm_err_mv, hold CM - VCMI (own row +-30) | +9.2 / +9.1 / +8.9 | +19.4 / +19.1 / +19.0 | +11.9 / +11.8 / +11.7 | +1.4 / +1.0 / +0.8 | -23.8 / -26.6 / -27.0 |

Self-test with attempt 2 (`signoff sim signoff/guash.toml selftest`, the mux's larger gate load on TSQ): at
ss_cold PASS in 17 cycles, and in each of its ten mismatch samples, VCTRL drift 0.010 %; at tt and ff_hot
(`--samples 0`) PASS in 17 cycles, drift 0.012 and 0.073 %.

ac (`signoff sim signoff/guash.toml ac --corner ...`), base -> attempt 2, at the corners where its operating
point check passes:

| figure | tt | ss_cold | ff_cold |
|---|---|---|---|
| gain_db | 34.545 / 34.544 | 34.813 / 34.813 | 34.396 / 34.395 |
| pm_deg | 86.61 / 86.60 | 85.15 / 85.36 | 87.26 / 87.26 |
| cm_pm_deg | 95.79 / 95.75 | 95.29 / 95.35 | 96.37 / 96.35 |
| cm_track_pm_deg | 84.86 / 84.86 | 77.98 / 77.98 | 87.35 / 87.35 |
| a0_check_db | 0.306 / 0.306 | 0.110 / 0.110 | 0.212 / 0.212 |

At ss_hot and ff_hot the ac bench stops on its own check (the operating point differs from the transient by more
than 2 mV) for the base as well: 2.24 and 7.61 mV on the base (main at 661ca91, a scratch copy), 2.29 and 7.82 mV
with attempt 2. That failure is not this change's; its cause was not looked for here.

startup with attempt 2 (`signoff sim signoff/guash.toml startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`):
settle_cycles 0 at every corner; alive_gain_err_pct 2.56 / 1.35 / 2.02 / 3.77 / 4.63 and alive_ocm_mv +8.9 /
+19.2 / +11.9 / +0.9 / -26.9 (tt / ss_cold / ss_hot / ff_cold / ff_hot; rows 6 % and +-30 mV).
The drawn core's own bench (benches/core_ac.sp, signoff/guash_core.toml) carries the sampling TGs as bench
loads on TA/TB; they follow the new size (70/0.15 n): `signoff sim signoff/guash_core.toml ac --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot` gives 34.53 / 34.81 / 33.88 / 34.38 / 32.19 dB (core_gain, at least 30),
against 34.53 / 34.81 / 33.88 / 34.37 / 32.19 dB with the old 20 um load. Its bottom-plate load (30/0.15 n)
was already not the sampler's 33 um and is left as it was.

offset (`signoff sim signoff/guash.toml offset --corner tt --samples 30`): sigma 2.787 mV with attempt 2 against
2.788 mV on the base (main at 661ca91, scratch copy); same fixed-seed samples, offsets -6.50..+7.09 mV.

Not run for attempt 2: the crossings, the mismatch runs other than the self-test's at ss_cold, and the
whole `signoff run`.

Harmonics of the 32 held samples at ss_cold (nyquist records, dBc; scratch script over
scripts/guash_model.py's reads), and the model on the same input (`python3 scripts/guash_model.py sine
build/.../model_params.txt 0.7614 32`, each attempt's model bench parameters at ss_cold):

| run | HD3 (bin 13) | HD5 (bin 11) | HD7 (bin 9) | HD2 (bin 2) | model, same 32 samples at 23.4375 MHz |
|---|---|---|---|---|---|
| base | 44.6 | 64.6 | 57.6 | 108.2 | 44.0 dBc (HD3) |
| attempt 1 | 57.3 | 51.1 | 54.0 | 107.0 | 56.4 dBc (HD3) |
| attempt 2 | 62.2 | 54.7 | 59.5 | 110.4 | 60.5 dBc (HD3) |
| attempt 3 | 54.5 | 61.4 | 62.6 | 114.1 | 53.9 dBc (HD3) |

With the base the model read 0.6 dB below the transistors. With attempts 1 and 2 the transistors' worst spur
is HD5, which the model's quartic tau(v) under-reads (its fit leaves 25-48 ps of residual, against 74 ps with
the base; the model bench's own sfdr row uses 64 samples at 24.22 MHz, the column above 32 at 23.44 MHz): the model's SFDR reads 5.3-5.8 dB above the transistors.
Its HD3 stays below the transistors' (60.5 against 62.2 dBc with attempt 2). So the stretch row sfdr, judged on
the model, now flatters the circuit by about 6 dB; on transistors the SFDR is still above 50 dBc (54.7 dBc).
The model (model/guash_th.sv and its fit) is unchanged here.

What each attempt showed:

1. **Attempt 1, sampling n 20 -> 60 um.** The largest single lever: SFDR on transistors 44.6 -> 51.1 dBc at
   ss_cold, the model 43.7 -> 56.1 dBc. HD3 fell below HD5 (bin 11), which the model's quartic tracking term
   under-reads: the model now reads 5 dB above the transistors. At tt the SFDR fell 2.3 dB (66.5 -> 64.2,
   HD3). Peak tau 0.56 ns.
2. **Attempt 2, sampling n 70 um and the mux's input-path p 160 -> 480 um** (TSQ's inverter 3x for the 3x gate
   load; static, no clock power). The wider p lowers the peak above VCMI, where the p carries, and the HD5 it
   gave: 54.7 dBc on transistors (HD5), 60.3 dBc on the model, peak tau 0.46 ns. At tt 65.4 dBc.
3. **Attempt 3, as 2 with the sampling p 80 -> 120 um.** Peak tau 0.42 ns, but SFDR no better (54.5 dBc on
   transistors, now HD3 again; 53.6 dBc on the model), and the clock budgets break with P1B's load set to the
   larger gates (clock bench, P1B 555 fF): 0.375 mW at tt (budget 0.35), lead plus non-overlap 1.21 ns at
   ss_cold (budget 1.0), P1 pair skew 252 ps at ss_cold. Not kept.

## The track time constant budget: not closed

The switch bench (`signoff sim signoff/guash.toml switch --corner ss_cold,ss_hot,ff_hot`, schematic devices,
attempt 2's sizes): worst over the swing mux 97 / 48 / 19 ohm, sampling TG 271 / 142 / 42 ohm; its estimate
track_tau_ns = (50 ohm + mux + sampling + bottom TG at VCMI) * 0.54 pF reads 0.293 / 0.186 / 0.082 ns (0.42 ns
at ss_cold with the base). That estimate leaves out the top plates' parasitics, the junctions and the summing
node's load; the measured time constant (model bench, above) peaks at 0.455 ns at ss_cold, and that is the
figure held against the budget.

Best: 0.197-0.460 ns at ss_cold (attempt 2) against 0.3 ns. With 0.2 ns at -0.25 V already taken by the parts
that do not depend on the level (50 ohm source, bottom-plate TG, Cs and the top plates' parasitics), a 0.3 ns
peak asks the level-dependent part to fall from 0.26 ns to 0.1 ns. The n side is not the lever above VCMI (the n
is weak there), the mux's p is at 3x, and the sampling p is paid on P1B: attempt 3's 1.5x already breaks the
clock generator's power and timing budgets. The budget stays unmet; what it was for, the SFDR near Nyquist,
is now above the 50 dBc stretch row on the model (60.3 dBc) and on transistors (54.7 dBc) at ss_cold.

## Costs of attempt 2 (against the base, same runs)

- Hold common mode at ff_hot: -23.8 -> -27.0 mV (own row +-30 mV: met; the +-20 mV margin goal was already
  missed by the base). A likely cause, not isolated by a run: the sampling n's larger channel and overlap
  charge reaches the bottom plate while the bottom-plate TG is still closing (P1E leads P1 by only 0.10 ns at
  ff_hot on the clock bench, against 0.48 ns edges). The bottom-plate TG was not changed.
- Settling at ss_cold 0.0552 -> 0.0638 % (row 0.2 %); presumably the top plates' added junction capacitance,
  which the flip switches put on the outputs in hold (not isolated by a run).
- Power at tt 0.856 -> 0.873 mW (row 1.0 mW), of which the clock generator 0.123 -> 0.138 mW.
- SFDR at tt 66.5 -> 65.4 dBc.

## Clock pair skew

`make nyquist-skew` = `signoff sim signoff/guash.toml nyquist_skew --corner ss_cold --at cske=0,300f -j 2` and
`--at cskp=300f` (benches/nyquist_skew.sp: the nyquist deck, with bench-only capacitors on P1EB and on P1B; the
pair offsets are read in the same run at the CLK fall of 550 ns, 50 % points; attempt 2's sampler):

| run | P1EB rise - P1E fall (ps) | P1B rise - P1 fall (ps) | SFDR (dBc, spur) | sample_delay_ps |
|---|---|---|---|---|
| no added load | +11.6 | -43.6 | 54.679 (HD5) | 91.557 |
| +300 fF on P1EB | +635 | -43.6 | 54.708 (HD5) | 94.323 |
| +300 fF on P1B | +11.5 | +281.6 | 54.720 (HD5) | 91.484 |

The sampling instant is P1E's fall: the bottom-plate TG's n device opens first and both its terminals sit at
VCMI, so the instant does not depend on the signal. Widening the P1E/P1EB offset 55-fold (+623 ps) moved the
held samples' fitted instant by +2.8 ps and the SFDR by +0.03 dB; a P1/P1B offset of 282 ps moved them by
-0.07 ps and +0.04 dB. The skew acts at most as a fixed delay of a few ps, and no spur grows with it.

Two further facts from the same runs:

- In the whole circuit the pairs are much closer than on the clock bench: +11.6 ps (P1E/P1EB) and -43.6 ps
  (P1/P1B) at ss_cold, against the clock bench's +72 and +63 ps at the same (hold) edge. The bench drives equal
  assumed loads (P1 and P1B 400 fF, P1E and P1EB 200 fF); the real ones are unequal (P1 about 190 fF of n gates
  with attempt 2, P1B about 375 fF of p gates; 1.30 and 2.25 fF/um at tt, an estimate from the gate widths).
- The clock bench's skew rows (skew_p1_ps 71.2, skew_p1e_ps 72.0 at ss_cold, unchanged: the bench does not
  include the sampler) still miss 60 ps. The budget was not closed in the clock generator; the runs above show
  that the sampling does not depend on it. Only the one edge at 550 ns and only ss_cold were run.

## Near Nyquist at the crossings (review repair 3)

The review measured the sf crossing (1.62 V, -40 C) below 50 dBc near Nyquist. `make nyquist-crossings` runs the
nyquist bench (32 held samples of the 1.0 Vpp sine at 23.4375 MHz) at the five crossings of
benches/crossings.toml named below and at ss_cold, tt and ff_hot; scripts/guash_sweeps.py prints the table
and the lowest SFDR, and the post (scripts/guash_model.py nyquist) now prints HD2-HD7 beside the SFDR. Runs on
the tree at 64d5f5b (the residue mode's sampler: split sampling and flip TGs, DAC switches, guash_vcr2 idle with
MODE low), extracted core (the `[[cell]]` layout entry kept), sampler, clock generator and self-test as
schematics, with the ideal stand-in for guash_subadc (/work/standin/subadc_ideal.spice, idle with MODE low)
through a development configuration under build/ that adds the crossings' corners (`make nyquist-crossings
CONFIG=build/dev.toml CROSS_CONFIG=build/dev.toml`; the runs were made as `signoff sim build/dev.toml nyquist
--corner C`, the same bench and corners). Not run: ss_cold_rclow and ff_hot_rchigh (the passives' crossings),
ss_hot, ff_cold.

| corner | SFDR (dBc) | spur | HD3 | HD5 | HD7 | sample delay (ps) |
|---|---|---|---|---|---|---|
| sf_cold_lv (sf, 1.62 V, -40 C) | **48.12** | HD3 | 48.1 | 61.3 | 72.3 | 202.5 |
| fs_cold_lv (fs, 1.62 V, -40 C) | 53.00 | HD3 | 53.0 | 71.5 | 68.4 | 68.1 |
| sf_hot_hv (sf, 1.98 V, 125 C) | 62.64 | HD3 | 62.6 | 84.3 | 100.7 | 73.8 |
| fs_hot_hv (fs, 1.98 V, 125 C) | 55.17 | HD3 | 55.2 | 84.3 | 113.1 | 98.2 |
| ff_hot_lv (ff, 1.62 V, 125 C) | 53.63 | HD3 | 53.6 | 76.7 | 108.2 | 67.8 |
| ss_cold | 54.27 | HD5 | 61.3 | 54.3 | 59.0 | 72.0 |
| tt | 65.87 | HD3 | 65.9 | 78.9 | 95.0 | 90.1 |
| ff_hot | 57.92 | HD3 | 57.9 | 83.9 | 106.7 | 69.3 |

At ss_cold and tt the residue mode's sampler reads as the T/H's did (54.68 and 65.35 dBc above). The sf
crossing misses 50 dBc by 1.9 dB; every other corner run holds it. At the hot, fast corners (ff_hot,
ff_hot_lv, fs_hot_hv) the spur is HD3 with HD5 below 76 dBc, which points to the amplifier's full-scale
compression (a0_check 1.0-1.5 dB at the hot, fast crossings, doc/sizing.md) rather than the tracking; no run here
separates the two there.

Where the sf crossing's HD3 comes from (base circuit, sf_cold_lv):

- **Not the static transfer.** The nyquist deck with the sine at 1/32 of the clock (1.5625 MHz, a scratch copy,
  same reads): HD3 66.9 dBc. Near Nyquist it is 48.1 dBc, so it is dynamic.
- **It is on the plates before the sampling edge.** A scratch copy of the nyquist_skew deck that also writes the
  plates, the summing nodes, the mux nodes and the four clock lines: the charge on the two Cs,
  (TA1 - AIN) - (TB1 - AIP), at each CLK fall (before P1E falls) carries HD3 48.6 dBc (held: 48.1); the pins
  INP - INN 57.6 dBc, the mux nodes MXA - MXB 63.7 dBc. So the sampling TG (between the mux node and the plate)
  makes it. The bottom plate opens first: P1E falls 566 ps and P1EB rises 558 ps after CLK's fall, P1 falls at
  790 ps and P1B rises at 746 ps (50 % points, mean of the 32 reads; at tt 457 / 501 / 606 / 608 ps, the plates'
  HD3 67.9 against 65.9 held). The edges' order rules out the top plate sampling first; the 202 ps sample
  delay (72 ps at ss_cold) was not traced further.
- **The switch curves** (a scratch copy of the switch bench, schematic devices, each TG at its size, gates fully
  on, over VCMI +- 0.25 V): the sampling TG (70 n / 80 p a side) reads 14.5 ohm at -0.25 V, 33 ohm at VCMI and
  189 ohm at +0.2 V at sf_cold_lv, rising all the way (the n gives out above VCMI and at sf the lvt p is no
  stronger than at ss: the mux's 480 um p reads 32 ohm at +0.25 V against 28 at ss_cold); at ss_cold it peaks at
  259 ohm at +0.15 V and falls to 166 ohm. A time constant that rises monotonically with the level has a large
  even part, hence HD3; at ss_cold the mux's own peak at VCMI (95 ohm) partly cancels the sampling TG's, and the
  rest shows as HD5.

### Attempts at the sf crossing

Each on copies of the built netlists (build/h2_X/, the sampler's netlist edited, the rest as built), run with a
copy of the development configuration whose `schematic` points at them; extracted core. SFDR in dBc (spur);
power_clk_mw and power_mw from `tran` at tt (whole circuit: the clock generator's supply with the real gate
loads); track tau the switch bench's estimate, (50 ohm + mux + sampling TG at their worst sum + bottom TG at
VCMI) * 0.54 pF, from the scratch switch curves (schematic devices; the estimate leaves out the plates' and the
mux node's parasitics: the model bench measured 0.20-0.46 ns at ss_cold where it reads 0.29 ns).

| run | change (each side; the sampler has two halves a side) | sf_cold_lv | ss_cold | tt | ff_hot | power_clk_mw / power_mw at tt | track tau est. sf_cold_lv / ss_cold / tt (ns) |
|---|---|---|---|---|---|---|---|
| base | sampling TG 35 n / 40 p a half | 48.12 (HD3) | 54.27 (HD5) | 65.87 (HD3) | 57.92 (HD3) | 0.127 / 0.881 | 0.190 / 0.292 / 0.114 |
| A (winner, not applied) | sampling p 40 -> 80 um a half (XMP_SA1, SA2, SB1, SB2: W=80 nf=4) | **51.48** (HD3) | 51.49 (HD3) | 59.12 (HD3) | 57.45 (HD3) | 0.151 / 0.904 | 0.150 / 0.240 / 0.093 |
| B | as A, and the mux's input p 480 -> 960 um (XMP_MXA_IN, MXB_IN: W=960 nf=48) | 50.22 (HD3) | not run | not run | not run | not run | 0.137 / 0.220 / 0.089 |
| C | the mux's input p 480 -> 960 um alone | 47.07 (HD3) | not run | not run | not run | not run | 0.179 / 0.277 / 0.110 |
| D | as A, and the mux's input n 40 -> 80 um (XMN_MXA_IN, MXB_IN: W=80 nf=8) | 48.24 (HD3) | not run | not run | not run | not run | 0.148 / 0.235 / 0.093 |
| E | sampling p 40 -> 60 um a half (W=60 nf=3) | 50.25 (HD3) | not run | not run | not run | not run | 0.163 / 0.257 / 0.101 |

Run: `signoff sim build/h2_X.toml nyquist --corner C` and `... tran --corner tt,ss_cold,sf_cold_lv` (base:
build/dev.toml). The clock generator's own bench with the P1B load that each change adds (a scratch copy of
benches/clkgen.sp, the P1B load 400 fF -> 760 fF for A's +160 um of lvt p gate, 580 fF for E's +80 um, 2.25
fF/um; `signoff sim ... --schematic`, clock generator schematic):

| figure (budget) | base tt / ss_cold / sf_cold_lv | A: P1B 760 fF | E: P1B 580 fF |
|---|---|---|---|
| clk_power_mw (<= 0.35 at tt) | 0.349 / 0.260 / 0.263 | **0.408** / 0.302 / 0.305 | **0.379** / 0.281 / 0.284 |
| lead_plus_no_ns (<= 1.0) | 0.635 / 0.975 / 0.931 | 0.989 / **1.508** / **1.417** | 0.814 / **1.243** / **1.176** |
| read_margin_ns (>= 0.2) | 0.883 / 0.639 / 0.718 | 0.529 / **0.107** / 0.232 | 0.704 / 0.371 / 0.473 |
| skew_p1_ps (60, pending) | 11.9 / 71.2 / 99.5 | 317 / 500 / 513 | 165 / 282 / 301 |

In the whole circuit (tran, real gate loads; base -> A): settle_err_pct 0.00043 -> 0.00040 % (tt), 0.0852 ->
0.0872 % (ss_cold), 0.160 -> 0.168 % (sf_cold_lv; its own row in signoff/guash_crossings.toml, at most 0.2 %);
read_margin_ns 1.246 -> 1.103 (tt), 1.203 -> 1.016 (ss_cold), 1.269 -> 1.114 (sf_cold_lv): P2 rises about 0.15
ns later, since the non-overlap latch waits for the slower P1B; power_clk_mw 0.127 -> 0.151 (tt), 0.092 -> 0.109
(ss_cold, sf_cold_lv); power_mw at tt 0.881 -> 0.904 (row 1.0 mW).

What the attempts showed:

- **A, the sampling p at twice its width, closes the sf crossing: 51.48 dBc**, and holds 50 dBc at ss_cold
  (51.49), tt (59.12) and ff_hot (57.45). It lowers the sampling TG's top-end resistance at sf (189 -> 110 ohm
  at +0.2 V), where the HD3 is made. It costs SFDR where the base's balance was better: at ss_cold the mux's
  peak at VCMI and the sampling TG's above it had partly cancelled (54.27 with HD5 its spur; now HD3 at 51.49),
  and at tt 65.87 -> 59.12. Its clock cost is on P1B: within the whole circuit small (+24 uW at tt, P2 0.15 ns
  later, settling unchanged in the rows), but on the clock generator's own bench, whose loads are the assumed
  worst-case gate charges, the added 360 fF breaks three budgets (power at tt 0.408 mW, lead plus non-overlap
  1.51 ns and read margin 0.11 ns at ss_cold), as the earlier attempt 3 (P1B 555 fF) did. To keep them, the
  clock generator's P1B driver would have to grow with it (not tried: its file is not this work's).
- **B and C, the mux's input p wider, make it worse** (50.22 with A, 47.07 alone): the mux's resistance
  already falls above VCMI at sf (its p carries there); by the switch curves a wider p deepens the mux's dip
  at the ends against its peak at VCMI, the opposite of the sampling TG's rise, and it adds junction
  capacitance on the pins and the mux nodes. Which of the two made it worse was not separated.
- **D, the mux's input n wider with A, undoes A** (48.24): it flattens the mux's peak at VCMI (54 -> 28 ohm at
  sf), which by the switch curves had been working against part of the sampling TG's rise.
- **E, the sampling p at 1.5 times, reaches 50.25 dBc at sf** (0.25 dB of margin) for half of A's P1B load,
  which still breaks the clock bench's power (0.379 mW at tt) and lead-plus-non-overlap (1.24 ns at ss_cold)
  budgets. Not kept: too little margin at sf for the same kind of clock cost; its other corners were not run.

The balance between the mux's peak and the sampling TG's rise differs from corner to corner (at ss_cold the mux
dominates, at sf the sampling TG), so no width moves every corner the same way; the first-order estimate of
doc/notes_track.md's attempts (each side's plate through tau(v)) ranked these runs wrongly at sf (it read 57.5
dBc for the base) and was not used to choose. Winner for the lead to apply: A, in xschem/guash_sampler.sch the
four sampling p devices MP_SA1, MP_SA2, MP_SB1, MP_SB2 at W = 80 um, nf = 4 (from 40 um, nf = 2), L = 0.35 um
unchanged; with it the clock generator's P1B driver (or the clock bench's P1B load, 400 -> 760 fF, and its
budgets) must be revisited. Not run with A: the crossings other than sf_cold_lv, ss_hot, ff_cold, the model
bench (its measured track tau), ac, startup, selftest, offset, tran_mdac, and the layout (the sampler is a
schematic).
