# guash_selftest: the sampled latch inputs and the held test step (design review O2)

Two figures of the design review's O2 row, printed by the selftest bench (scripts/guash_measure.py, selftest):

- `sample_diff_err_mv`: each latch's input difference 20 ps before its strobe (the strobe fires in the next
  track, on capacitors sampled at P2E's fall) against the same difference of its live sources 8.5 ns into the
  hold, the worst over the window, common-mode, kick and recovery judgements. Asked: within 2 mV.
- `step_vs_nominal_pct`: the held test step (OUTP - OUTN at the size hold's P2E fall less the same at the
  common-mode hold's) against 2*Ct*VDD/Cs. Asked: within 10 %.

Every figure below is from a whole-circuit run with the extracted core and the sampler, clock generator and
self-test as schematics (`make netlists rtl layout` first), `taskset -c 5,6 signoff sim signoff/guash.toml
selftest --corner C --samples 0 -j 2` (the nominal run at each corner; `--samples 0` leaves out the
selftest_mismatch row's ten samples). The decompositions come from scratch copies of those run decks with more
nodes saved (the summing nodes, TA/TB, the Ct drivers, SE) and a scratch script that reads the same instants as
the measurement; neither is part of the product.

## 1. sample_diff_err_mv

### Cause (base, main at f9d0d2a, ff_hot)

Each latch input's error split at four instants: the source's own move from 8.5 ns into the hold to P2E's fall
(move), the capacitor against its source just before SE falls (track), the capacitor 0.3 ns after SE falls
against just before (open: the sampling TG's own charge as it opens), and on to 20 ps before the strobe
(drift). At ff_hot the open part is the error: per capacitor -7.6 mV when it samples VTHL (0.69 V), -4.5 mV at
VCML (0.81 V), +2.2 to +5.0 mV at 1.05-1.07 V, +12.3 mV at 1.31 V, +22.2 mV at VTHH (1.72 V) and +25.3 mV at
the kicked VCTRL (1.91 V). The n device's negative channel charge shrinks and the p device's positive charge
grows with the level, so the charge left on a capacitor rises by about 27 mV per volt sampled, and a latch
whose inputs sample different levels sees the difference: 12.4 mV (window, A), 17.3 mV (window, B), 32.8 mV
(kick, A). Track error is under 1.1 mV, drift under 3 mV, move 0.2 mV or less except in the kick hold (below).

The kick hold at the hot corners: VCTRL, kicked to within 0.1 V of VDD, falls 5.2-5.7 mV between 8.5 ns into
the hold and P2E's fall at ff_hot (0.05 mV at ff_cold, 0.47 mV at ss_hot). Cause: the off p lvt devices of the
TGs hanging on VCTRL's net (in window mode VCTRL, CAP and CBN are one net) sit at Vsg of about -0.1 V. A scratch
DC deck at ff, 125 C, 0.97 V across each device: p lvt 1/0.35 with its source at 1.90 V leaks 173 nA (397 nA at
1.95 V); a regular p 1/0.35 0.01 nA; the n lvt 1/0.15 0.015 nA. Six such p devices load the net: the
common-mode and size TGs of CAP and CBN (four, guash_selftest) and the CMFB's two P1 TGs (guash_core).

### Attempts

Dummy switches on the four sampling capacitors (sources and drains on the capacitor), turned on three (n) and
four (p) gates after SE falls, when the TGs have opened. Attempt 1 committed as 3499cc2; attempts 2 and 3 are
the same circuit with the dummy widths named (attempt 3 is what guash_selftest holds).

| | base (f9d0d2a) | attempt 1 (3499cc2) | attempt 2 | attempt 3 (kept) |
|---|---|---|---|---|
| dummies on each capacitor | none | n 0.5/0.15 lvt, p 0.5/0.35 lvt (half each switch) | n 0.7/0.15, p 0.7/0.35 | n 0.75/0.15, p 0.5/0.35 |
| sample_diff_err_mv tt / ss_cold / ss_hot / ff_cold / ff_hot | 30.43 / 19.12 / 22.06 / 37.79 / 25.00 | 6.50 / 4.69 / 3.90 / 8.98 / 6.34 | 4.14 / 2.34 / 3.46 / 5.21 / 12.51 | 5.35 / 4.18 / 2.59 / 7.23 / 6.86 |
| step_vs_nominal_pct (same five) | -6.85 / -4.60 / -4.85 / -9.46 / -10.79 | unchanged | unchanged | unchanged |
| smallest latch input (size_a_mv, the smallest everywhere), mV | 41.8 / 30.1 / 40.8 / 39.5 / 36.0 | 45.9 / 33.5 / 44.2 / 44.6 / 41.3 | 47.3 / 34.6 / 45.4 / 46.2 / 43.1 | 47.2 / 34.5 / 45.3 / 46.1 / 42.9 |
| latch_resolve_ns, slowest | 0.497 (ss_cold) | 0.475 | 0.457 | 0.457 |
| size_low_edge_pct, ff_hot .. ss_cold | 81.15 .. 87.14 | 79.97 .. 86.18 | 79.57 .. 85.87 | 79.60 .. 85.90 |
| size_high_edge_pct, ff_hot .. ss_cold | 108.90 .. 115.18 | 106.80 .. 113.48 | 106.14 .. 112.88 | 106.45 .. 113.11 |
| PASS, DONE in 17 cycles at all five | yes | yes | yes | yes |

The base's ss_cold and ff_hot came from one run and its tt, ss_hot and ff_cold from another, both on f9d0d2a.

- Attempt 1: the open part fell from a 33 mV spread over the levels to about 5 mV at ff_hot (per capacitor -5.3
  mV at 0.69 V, -1.6 to -3.3 at 1.05-1.07 V, -0.3 to -1.6 mV from 1.31 to 1.91 V): the p side about cancelled,
  the n side not, since the opening n leaves more than half its charge on the capacitor. Kept until attempt 3.
- Attempt 2, both dummies to 0.7: the low levels improved (-3.6 mV at 0.69 V) but the p dummy overshot at the
  high ones (-10 mV at 1.72 and 1.91 V): ff_hot 12.51 mV (kick, A: VCTRL's own fall, -5.7 mV, and -5.8 mV of open
  part). Not kept.
- Attempt 3, n dummy 0.75 with the p dummy left at 0.5 (the n dummy's width from attempt 1's residue at 0.69 V
  and the n charge's level dependence read from attempts 1 and 2): the open part per capacitor spans -0.6 to
  +3.5 mV at ff_hot (0.69-1.91 V) and +0.2 to +5.6 mV at ff_cold (0.69-2.04 V). Every judgement but the kick
  reads within 4.0 mV at every corner (window 2.8 mV, common mode 1.7 mV, recovery 4.0 mV at the worst
  corner). Kept: the best worst case over the corners (7.23 against 8.98 mV), better than attempt 1 at four
  corners of five.

What is left, after attempt 3: the kick judgement, at every corner. At ff_hot VCTRL's own fall in the kick hold
(move -5.6 mV, the leak above). At ff_cold the capacitors that sample VCTRL at 2.04 V, above VDD, keep +5.6 mV
after their TGs open, against +0.2 to +3.7 mV at the other levels (the off p TG's gate at VDD leaves it at a
positive Vsg there; not separated further). At tt, ss_cold and ss_hot CAP drifts 2.8-3.1 mV more than CAN between
the TGs' opening and the strobe, while VCTRL, which CAP and CBN hang on through off TGs, drops about 0.5 V at the
next P1 (a coupling not separated further). What could remove them and was not attempted (three attempts
made): p devices on the other modes' TGs of CAP and CBN with a higher threshold (a regular p leaks 10^4 times
less at these biases, but the size TG needs the lvt p to follow OUTP at ss_cold, doc/failures.md, 25, and the
CMFB's two P1 TGs in the core are a third of the leak); a kick that stops further below VDD (it sets the kick
judgement's margin, kick_b 178-323 mV).

### The size window re-placed

The dummies changed the charge that the size mode's capacitors keep, and the edges as the latches saw them
moved down by 1.4 points (low) and 2.3 points (high). By the rule of benches/guash_fixture.inc (edges at 84 %
and 112 % of the nominal step, with the sampling divider a = 0.88, so 3.92 points per 0.01 VDD), fszl 0.212 ->
0.215 and fszh 0.277 -> 0.283. Run after the change (final table below).

### Final circuit (attempt 3 and the re-placed window)

Run: `taskset -c 5,6 signoff sim signoff/guash.toml selftest --corner ff_hot,ss_cold,ff_cold,tt,ss_hot --samples
0 -j 2` on the committed circuit (extracted core).

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| sample_diff_err_mv (asked 2) | 5.35 | 4.18 | 2.59 | 7.23 | 6.86 |
| step_vs_nominal_pct (asked +-10) | -6.85 | -4.61 | -4.86 | -9.46 | -10.79 |
| pass_ok, done_cycles | 1, 17 | 1, 17 | 1, 17 | 1, 17 | 1, 17 |
| smallest latch input, size_a_mv | 42.5 | 30.2 | 41.0 | 41.0 | 37.8 |
| size_b_mv (the high edge's margin) | 71.4 | 73.2 | 62.1 | 84.3 | 86.8 |
| latch_resolve_ns (half a phase: 5) | 0.179 | 0.455 | 0.305 | 0.100 | 0.141 |
| size_low_edge_pct / size_high_edge_pct | 82.66 / 110.85 | 87.09 / 115.51 | 83.89 / 112.23 | 81.37 / 109.54 | 80.74 / 108.78 |
| kick_b_mv | -282.1 | -224.4 | -231.3 | -321.9 | -179.8 |
| step_edge_after_p1e_ps | 737.8 | 1086.6 | 1053.4 | 545.3 | 613.0 |

The edges' means over the corners, 83.9 % and 112.2 %, against 84.1 % and 112.0 % before the dummies; the
smallest latch input, 30.2 mV at ss_cold, against 30.1 mV before. The window, common-mode and recovery
judgements read within 2.8, 1.7 and 4.0 mV of their live sources at every corner; the kick judgement sets the
figure at every corner.

Coverage on this circuit: `COVERAGE_OUT=build/cov taskset -c 5,6 bash scripts/selftest_coverage.sh --cases
listed --corners tt,ss_cold,ff_hot --jobs 2` (schematic core, as the script runs it): the good circuit PASSes at
the three corners; dead_amp, inverted_step, nmos_vcr_off, no_step, vctrl_at_vcmi and vctrl_at_vss FAIL at all
three; open_ccm PASSes at all three, the miss already struck from the list (doc/design_review.rst, R3).

Mismatch at tt (the selftest_mismatch row): `taskset -c 5,6 signoff sim signoff/guash.toml selftest --corner tt
--samples 10 -j 2`, extracted core: PASS in 17 cycles in all ten samples; the smallest latch input 36.1 mV,
sample_diff_err_mv 3.8-5.8 mV, the slowest decision 0.191 ns, the edges at 82.4-83.0 % and 110.5-111.0 %. The
same at ss_cold (`--corner ss_cold --samples 10`), the corner with the least margin: PASS in 17 cycles in all
ten; the smallest latch input 25.0 mV, sample_diff_err_mv 3.4-4.6 mV, the slowest decision 0.520 ns, the edges
at 86.2-87.7 % and 115.0-117.1 %. The mismatch runs at the other corners and the crossings (make
selftest-mismatch) were not repeated.

## 2. step_vs_nominal_pct

### Cause (base f9d0d2a; the self-test changes above leave the figure unchanged to 0.01 point)

A charge budget at AIN between the common-mode hold and the size hold (both at P2E's fall): the charge the Ct
driver pushes, Ct*dDB, against each capacitor's charge change, with Ct, Cs and the neutralising Cn from the
kit's MIM model at the run's capacitor corner, the extracted core's couplings (its netlist), and the node
voltages of the run; what is left is the charge of the amplifier's input devices (gate capacitance, Miller to
the outputs) and the switch junctions. Each line in % of STEP_NOMINAL/2*VDD (one side):

| part | ff_hot (ff, 1.98 V, 125 C, MIM low) | ss_cold (ss, 1.62 V, -40 C, MIM high) |
|---|---|---|
| the kit's Ct/Cs at the corner against STEP_NOMINAL's | -1.58 | +0.72 |
| the Ct drivers' swing (1979.6 of 1980 mV; 1620.0 of 1620 mV) | -0.02 | -0.00 |
| finite loop gain: Cs and Ct at the summing node's own move (-5.8 / -4.6 mV) | -2.90 | -2.80 |
| Cn, AIN-OUTN MIM (3.4 x 3.4 um) | +3.99 | +4.56 |
| extracted AIN-TA coupling (26.4 fF, in parallel with Cs) | -5.25 | -4.24 |
| the other extracted couplings at AIN | -0.25 | -0.18 |
| remainder: the amplifier's input devices (Miller), junctions | -4.86 | -3.19 |
| sum (side A alone; the figure averages both sides) | -10.86 | -5.12 |

The Ct path is not the cause: the drivers swing fully and the step's edge comes 545-1087 ps after P1E's fall
(final run above), after P1E has opened the bottom-plate switches.
The causes sit in the core (its extracted Cs fringe, the amplifier's input devices, the loop gain) and in the
kit's MIM model (the perimeter term makes Ct/Cs 1.6 % smaller at the low capacitor corner). Side A at ff_hot
loses 5.7 points more than at ss_cold: 2.3 from the kit's Ct/Cs (the ff corner runs with the low MIM), 1.7 from
the amplifier's input devices, 1.0 from the fringe, which weighs more against the smaller Cs, and 0.8 from Cn,
the loop gain and the other couplings together. No attempt was made: the core (guash_core, guash_amp, layout/)
is not to change, and a larger Ct would only trim the step to a nominal that no longer describes the circuit.

Found on the way, in STEP_NOMINAL (not changed): its capacitances use 0.19 fF per um of edge, while the kit's
model is 2.0 fF/um2 * (W + 0.15)(L + 0.15) at the typical corner (models_capacitors.spice, sw_cap_mim_dw =
0.15 um), that is 0.15 fF/um of edge plus 0.045 fF. With the kit's typical values 2*Ct/Cs is 0.22359 against
STEP_NOMINAL's 0.22452, so the figure reads about 0.4 point low at every corner (ff_hot's -10.79 % would read
-10.42 %).

## 3. The held step: attempts in the core

Base: this branch at 47426ec (STEP_NOMINAL from the kit's MIM model), `make netlists rtl layout`, then
`taskset -c 5,6,7 signoff sim signoff/guash.toml tran ac selftest --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3
--samples 0` (extracted core; sampler, clock generator and self-test as schematics). The attempts ran the same
command in scratch copies of the tree with the one change named below (both XCNA/XCNB in xschem/guash_core.sch
and CN_W/CN_L in layout/guash_core.tcl, kept equal), after `make netlists rtl layout` there, and
`taskset -c 5,6,7 signoff run signoff/guash_core.toml` in the same copy (DRC, LVS, extraction, the core's gain
row; the lock check had no ../shared/lock to compare with there and was not applicable).

### Attempt 1: Cn 3.4 -> 3.7 um

Cn's model capacitance 25.2 -> 29.6 fF (2.0 fF/um2 * (W + 0.15)^2). The core's sign-off: PASS (DRC, LVS,
extraction; core_gain 32.19-34.81 dB). The extracted AIN-OUTN coupling beside XCNA grows 1.84 -> 2.06 fF; AIN-TA
stays 26.42 fF.

### Attempt 2: where the 26.4 fF of AIN-TA comes from (no change drawn)

The extracted core (the base run's netlists/guash_core.spice) holds AIN-TA 26.42 fF. A scratch
Magic run extracted one kit cell alone, the 8 x 8 um cap_mim_m3_1 that `make layout` generates for the Cs units,
with the same commands as the sign-off's extraction (`extract do local`, `ext2spice cthresh 0`, no
resistance): beside the device (w=8 l=8) it gives 6.23 fF from the top plate to the bottom plate, 5.87 fF of it
with the cell's via3/metal4 strip (the generator's bottom-plate contact, 1.2 um from the top plate's edge)
removed. So of the 26.42 fF:

| part | fF | % of nominal at ff_hot (one side, the budget's 0.2 point per fF) |
|---|---|---|
| the four A units' own edge: the extractor's fringe of the kit cell, from the top plate's edge to the bottom plate that extends 0.2 um beyond it | 4 x 5.87 = 23.5 | -4.7 |
| the generator's via3/metal4 strip of each unit, beside the top plate | 4 x 0.36 = 1.4 | -0.3 |
| wiring: the difference (the four A top-plate taps in metal4 cross the TA line in metal3); not separated further | 1.5 | -0.3 |

The coupling is the Cs units' own edge, not routing. The kit's model already carries an edge term for the
same cell (sw_cap_mim_dw = 0.15 um: about 4.8 fF a unit); whether the extractor's fringe counts the same field
a second time was not settled here. What a drawing could remove without moving anything else: the wiring
share (at most 1.5 fF, +0.3 point) and the generator strip only by drawing the MIM by hand instead of with the
kit's generator (1.4 fF, +0.3 point). The units' own edge stays while Cs is four 8 x 8 um units a side, which the
schematic and STEP_NOMINAL's CS_FF both fix (fewer, larger units would have less edge, but change Cs and its
common-centroid order). Not drawn in this round: the two parts together give at most +0.6 point (ff_hot near
-9.8 % with Cn left at 3.4 um and the inner loop untouched), and need the wiring share located first and the
Cs units drawn outside the kit's generator.

### Attempt 3: Cn 3.4 -> 3.6 um

Attempt 1 put the cross-coupled inner loop at ss_cold too close to 1 (figures below), so Cn was backed off to 3.6 um
(28.1 fF). The core's sign-off: PASS (DRC, LVS, extraction; core_gain 32.19-34.81 dB).

### Figures (five corners: tt / ss_cold / ss_hot / ff_cold / ff_hot)

| figure (row, limit) | base, Cn 3.4 | attempt 3, Cn 3.6 | attempt 1, Cn 3.7 |
|---|---|---|---|
| step_vs_nominal_pct (asked +-10) | -6.46 / -4.21 / -4.46 / -9.08 / -10.42 | -5.96 / -3.71 / -3.95 / -8.61 / **-9.96** | -5.70 / -3.45 / -3.69 / -8.36 / -9.72 |
| pass_ok, done_cycles (selftest_pass, selftest_time) | 1, 17 at all five | 1, 17 at all five | 1, 17 at all five |
| size_a_mv, the smallest latch input (>= 15) | 42.5 / 30.2 / 41.0 / 41.0 / 37.8 | 44.5 / 31.9 / 42.8 / 43.1 / 39.9 | 45.5 / 32.8 / 43.7 / 44.2 / 40.9 |
| size_b_mv | 71.4 / 73.2 / 62.1 / 84.3 / 86.8 | 69.4 / 71.5 / 60.3 / 82.2 / 84.8 | 68.4 / 70.6 / 59.3 / 81.1 / 83.7 |
| sample_diff_err_mv | 5.35 / 4.18 / 2.59 / 7.23 / 6.86 | 5.37 / 4.18 / 2.60 / 7.22 / 6.93 | 5.38 / 4.18 / 2.60 / 7.21 / 6.95 |
| size_low_edge_pct / size_high_edge_pct, ff_hot .. ss_cold | 81.08 .. 87.46 / 109.2 .. 116.0 | 81.08 .. 87.49 / 109.2 .. 116.0 | 81.08 .. 87.50 / 109.2 .. 116.0 |
| vctrl_drift_pct (selftest_settled, 1) | 0.075 at ff_hot, worst | 0.075 | 0.074 |
| tran gain_err_pct (gain_error, 6) | 2.56 / 1.28 / 2.02 / 3.76 / 4.65 | 2.04 / 0.75 / 1.50 / 3.26 / 4.17 | 1.77 / 0.47 / 1.23 / 2.99 / 3.92 |
| tran settle_err_pct (held_tt, settle, 0.2) | 0.00037 / 0.0638 / 0.0032 / 0.00003 / 0.00004 | 0.00035 / 0.0679 / 0.0035 / 0.00001 / 0.00005 | 0.00036 / 0.0701 / 0.0036 / 0.00001 / 0.00004 |
| tran power_mw at tt (power, 1) | 0.873 | 0.873 | 0.873 |
| ac gain_db (ol_gain_*, 30; the spread goal) | 34.54 / 34.81 / 33.88 / 34.39 / 32.17 | unchanged to 0.01 dB | unchanged to 0.01 dB |
| ac pm_deg (phase_margin, 60) | 86.6 / 85.4 / 86.8 / 87.3 / 88.0 | 86.3 / 85.5 / 86.6 / 87.0 / 87.7 | 86.2 / 86.3 / 86.6 / 86.8 / 87.6 |
| ac cm_pm_deg (cm_phase_margin, 45) | 95.3 worst (ss_cold) | 95.7 | 95.8 |
| ac cm_track_pm_deg (cm_track_phase_margin, 45) | 78.0 worst (ss_cold) | 78.1 | 78.2 |
| ac a0_check_db (a0_crosscheck, 1) | 0.31 / 0.11 / 0.66 / 0.21 / **0.956** | 0.31 / 0.11 / 0.67 / 0.21 / **0.969** | 0.31 / 0.11 / 0.68 / 0.22 / **0.976** |
| ac beta (DC loop gain at TA/TB over A0) | 0.87 / **1.75** / 1.27 / 0.59 / 0.56 | 1.16 / **3.67** / 1.92 / 0.71 / 0.64 | 1.40 / **8.53** / 2.62 / 0.80 / 0.69 |
| inner loop gain at ss_cold, estimated | 0.70 | 0.86 | 0.94 |

The inner loop's estimate: beta rises as 1/(1 - g) with the cross-coupled inner loop's gain g, the rest of the
loop (A0 and the capacitive feedback) being unchanged (gain_db moved by under 0.01 dB). Taking g = 0.70 for the
base at ss_cold (failure note 19), g = 1 - 0.525/beta. 1/beta at ss_cold falls on a straight line with Cn's model
capacitance (0.571, 0.273, 0.117 at 25.2, 28.1, 29.6 fF; slope -0.102 per fF in both intervals) and reaches 0,
the inner loop at 1, near 30.8 fF: a 3.77 um unit. Each 0.1 um of Cn's side moves the step by 0.23-0.25 point and
the inner loop's distance from 1 (0.30 at the base) by about 0.08.

Offset at tt (offset_sigma, at most 3 mV; `taskset -c 5,6,7 signoff sim signoff/guash.toml offset --corner tt
-j 3`, 30 samples, extracted core): base 2.787 mV, attempt 3 2.886 mV (not run for attempt 1). Rows an attempt
could move that were not run: startup (settle_cycles, alive_gain, alive_cm), the model rows (the model is fitted
to the extracted core: settle_match_pct, sfdr), the selftest_mismatch samples at tt and the crossings.

### Outcome: no attempt landed

- Attempt 1 (3.7 um) brings the step within 10 % at every corner (-9.72 % at ff_hot, 0.28 point of margin) and
  every tran/ac row holds, with the gain error lower everywhere (a0_crosscheck at ff_hot 0.976 dB of 1), but
  the inner loop at ss_cold reaches about 0.94 (beta 8.5, from 1.75): 0.07 um of Cn from a loop gain of 1. Not
  clearly below 1; its offset and mismatch runs were not made.
- Attempt 3 (3.6 um) holds every tran/ac row and the self-test (PASS, DONE 17, smallest latch input 31.9 mV),
  with the step at -9.96 % at ff_hot: within 10 % by 0.04 point. The inner loop at ss_cold rises from about 0.70 to
  0.86 (beta 3.67, twice the base), 0.17 um of Cn from 1, and a0_crosscheck's margin at ff_hot falls from 0.044
  to 0.031 dB and offset_sigma's at tt from 0.21 to 0.11 mV. Over ten mismatch samples at ff_hot (`taskset -c
  5,6,7 signoff sim signoff/guash.toml selftest --corner ff_hot --samples 10 -j 3`, extracted core) the step
  reads -9.94 to -10.01 %: sample 4 misses 10 % (-10.0096 %); PASS in 17 cycles in all ten, the smallest latch
  input 33.9 mV. Not landed: the step does not hold over mismatch, and what it gains is bought with half the
  inner loop's distance from 1.
- The corners pull Cn apart: the step's deficit is largest at ff_hot (the input devices' Miller charge, -4.9
  points, and the kit's low MIM corner), while the over-cancellation is at ss_cold, where the input devices'
  gate-drain capacitance is smallest (the schematic's note beside XCNA/XCNB). A fixed MIM cannot serve both.
  What could, not attempted: a neutralising capacitance that follows the input devices over the corners (a
  cross-coupled copy of part of the inverters' gate-drain overlap, a MOS device from each summing node to the
  other output, in place of part of the MIM), so that Cn tracks Cgd rather than being set for ss_cold; and the
  0.6 point at most of attempt 2 (the wiring share and the generator strip of the Cs units' AIN-TA coupling),
  which alone would leave ff_hot near -9.8 %, with no margin to speak of.

The circuit is unchanged (Cn 3.4 um): the step stays at -10.42 % at ff_hot, -9.08 % at ff_cold.
