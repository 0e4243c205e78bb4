# guash_subadc: notes

The residue mode's sub-ADC (architecture, "The residue-amplifier mode", Sub-ADC; design review M2, M4):
two comparators decide D in {-1, 0, +1} at +-VR/4 = +-125 mV differential, with the decisions returned to
zero in every track and a fixed deadline in the hold. Schematic `xschem/guash_subadc.sch` (+ `.sym`), 134
devices; benches `benches/subadc.sp` (with `scripts/subadc_measure.py`) and `benches/subadc_tau.sp`.

Ports (fixed): `VDD VSS INP INN VCMI VTP VTN P1 P1B P1E P1EB P2 P2B EN DP DN`. P1, P1B and P2 are not used
inside (kept for the top level); the block uses P1E/P1EB (sampling, strobe), P2B (deadline) and EN.

## How it works

- **Sampling cells (eight).** Each comparator has four sampled nodes: INP, INN, VTP and VTN, each on its own
  4 x 4 um MIM (about 35 fF) through a scaled copy of the main input path: the mux TG (static, on EN/ENB), the
  sampling TG (on P1E/P1EB) and the bottom-plate TG to VCMI (static, on EN/ENB). The sampling TG opens at P1E's
  fall, the instant the main Cs holds (its bottom plate opens on P1E). The references sample exactly as the
  input does, so the channel charge of the opening TGs and the comparators' kickback reach the input pair and
  the reference pair alike and cancel at the trip point, where INP - INN = VTP - VTN (each input sample then sits
  at the voltage of a reference sample). Nothing the comparators do reaches the held Cs sample: they fire
  0.18 ns (tt) after P1E has opened both the cells and the Cs bottom plates.
- **Comparators.** guash_latch's StrongARM with four inputs: the upper one has the INP and VTN samples on XP,
  INN and VTP on XN, so XP falls first (OXP falls, SETU rises) when INP - INN > VTP - VTN; the lower one has
  INN and INP swapped. CK = not NAND(P1EB, ENL) strobes them right after P1E falls and resets them (precharge)
  when P1E rises.
- **Outputs.** One domino gate per output: DPB is precharged while CK is low, and pulled down by a stack of WIN
  (the window), DNB (the other output: DP and DN exclude each other) and SETU; a weak keeper holds DPB for the
  rest of the hold, and an inverter drives DP. So DP rises as soon as the decision comes, holds to the end of
  the hold, and clears when CK falls in the next track.
- **Deadline.** WIN = P2B through a NAND (with EN) and three inverters: it falls 0.37-0.82 ns after P2 rises
  (five corners), and a decision after that is not passed: DP/DN stay 0 for the rest of the hold (the keeper
  holds DPB high). The chain is asymmetric: WIN reopens through long devices about 2 ns after P2 falls, when CK
  has fallen and SET is reset, so a late decision can never slip through at the start of the track.
- **EN.** EN is latched while P1E is high: a change acts at the next track, so a comparator never fires on
  samples that did not track. EN low: CK stays low (no strobe, no dynamic power in the block), WIN stays shut,
  the domino is held precharged by a second precharge device on EN: DP = DN = 0 at once.

## Sizes and reasons

| part | size | reason |
|---|---|---|
| Cc | 4 x 4 um MIM (~35 fF) | kT/C 0.35 mV; ~8 fF of comparator gate on it; clock load of its TG (below) |
| mux replica | n 3.8/0.15 + p 37/0.35 lvt | the main 40 + 480 um scaled by k = 0.078 (Cc + gate over Cs); n +25 % |
| sampling TG | n 6.5/0.15 + p 6.2/0.35 lvt, on P1E/P1EB | the main 70 + 80 um by k; n +20 % |
| bottom replica | n 4/0.15 + p 4.7/0.35 lvt | the main bottom-plate TG 33 + 60 um by k; n +55 %: a 2.6 um n conducts 35 % less per um than the main's 8 um fingers at VCMI, ss_cold |
| input devices | 4/0.35 nfet_01v8_lvt, 4 per comparator, own instances | WL 1.4 um2: 6.5 mV a pair (kit 7.7 mV um / sqrt(WL)), two pairs ~9 mV; lvt and L 0.35 for current at 0.76 V common mode |
| tail, latch, precharge, inverters | 8/0.15; n 1.5/0.15, p 1/0.15; 0.84/0.15; 0.84/2 | guash_latch's, tail doubled for four input devices |
| CK | NAND n 2/0.15, p 1/0.15; driver 6/3 | CK rises 0.18 ns after P1E falls (tt) into ~35 fF |
| deadline | NAND 0.42/0.15; fast devices 0.42/0.15, slow 0.42/1.5 | deadline 0.37-0.82 ns after P2; reopening ~2 ns after P2 falls |
| domino | stack 1.5/0.15 x3, precharge 0.84/0.15 + 0.42 on EN, keeper 0.42/1, output 3/1.5 | output rises ~0.1 ns after SET into 33 fF |

Track time constant, cell against the main path (`subadc_tau`, step of 20 mV at five levels over +-0.25 V):
cell/main 0.98-1.01 at tt (main 119-260 ps), 1.05-1.11 at ss_cold (main 76-405 ps). With the first sizes
(k alone) the cell was 1.04-1.14 slow at tt and up to 1.27 at ss_cold (failures.md, 53).

Clock load added by the block: P1E 52 um of lvt n gate, P1EB 50 um of lvt p gate (about 70 and 110 fF), P2B
one 0.42 um inverter. The clock generator's power with the clock bench's loads and the block: 364.8 uW at tt
(349 uW in the clock bench without it): about +16 uW in both modes, since P1E toggles in T/H mode too.

## Bench (benches/subadc.sp, scripts/subadc_measure.py)

guash_clkgen (CLK 50 MHz through 50 ohm, 100 ps edges, the clock bench's gate loads on its lines, own supply)
drives guash_subadc; VCMI = 0.47 VDD through 50 ohm, VTP/VTN = VCMI +- 62.5 mV through 50 ohm, INP/INN about
VCMI from 50 ohm, DP/DN loaded with 30 fF.

1. Bisection, in the deck: ten runs of two cycles (42 ns); the first hold tries the upper comparator's candidate,
   the second the lower one's; DP/DN read at the end of each hold, so a decision after the deadline counts as
   none. Interval +-80 mV about each threshold, 0.16 mV after ten halvings. `trip_err_hi_mv` (trip - 125 mV) and
   `trip_err_lo_mv` (trip + 125 mV), signed.
2. Function, one run of seven holds (-FS, upper trip + 2 mV, lower trip - 2 mV, 0, EN low with +FS, EN rising
   in the hold with -FS, +FS), written to subadc.dat; the post script prints the decision times (after P1E's fall
   and against P2's rise), the deadline, func_ok / func_margin_v (every hold's DP/DN against the expected D, from
   1 ns after P2 rises to the end of the hold), rtz_ok / rtz_max_v / rtz_clear_ns, both_high_v, en_low_ok /
   en_low_max_v, and the power. A second sub-ADC in the same run gets its P2 from the bench, rising 2 ns before
   CLK falls, so its deadline passes before its comparators fire: late_ok / late_max_v / late_after_deadline_ns
   check that such late decisions never reach its outputs (it is idle, clocks still, during the bisection).

One run takes about 57 s on an idle core (the bisection's ten short runs are most of it). Rows
`mdac_thresholds` and `mdac_thresholds_low` (signoff/guash.toml): 30 fixed-seed mismatch samples at tt,
statistic "3sigma", which judges mean - 3 sigma and mean + 3 sigma against +-62.5 mV (the mean is inside).

## Figures (schematic)

Runs: `signoff sim signoff/guash.toml subadc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2`,
`... --corner tt --samples 30 -j 2`, `signoff sim benches/crossings.toml subadc --corner sf_cold_lv,fs_cold_lv
--samples 0 -j 2`; all on the schematics of guash_subadc and guash_clkgen, on branch subadc at the commit
that adds this file.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold_lv | fs_cold_lv |
|---|---|---|---|---|---|---|---|
| trip_err_hi_mv (nominal) | -0.08 | +0.39 | -0.08 | -0.08 | -0.08 | +0.08 | +0.23 |
| trip_err_lo_mv (nominal) | +0.08 | -0.23 | +0.08 | +0.08 | +0.08 | -0.08 | -0.23 |
| dec_p_ns (2 mV, after P1E falls) | 0.70 | 1.46 | 1.01 | 0.49 | 0.49 | 1.11 | 1.23 |
| dec_p_vs_p2_ns | +0.13 | +0.55 | +0.28 | +0.06 | +0.08 | +0.25 | +0.54 |
| dec_n_vs_p2_ns | +0.13 | +0.56 | +0.28 | +0.06 | +0.08 | +0.24 | +0.54 |
| dec_fs_ns (full scale) | 0.52 | 0.88 | 0.73 | 0.39 | 0.39 | 0.75 | 0.72 |
| dec_fs_vs_p2_ns | -0.04 | -0.03 | +0.004 | -0.05 | -0.02 | -0.12 | +0.03 |
| deadline_ns (after P2 rises) | 0.54 | 0.77 | 0.82 | 0.37 | 0.43 | 0.69 | 0.59 |
| func_ok (margin, V) | 1 (0.18) | 1 (0.16) | 1 (0.16) | 1 (0.20) | 1 (0.20) | 1 (0.16) | 1 (0.16) |
| rtz_ok (max V, clear ns) | 1 (1e-4, 0.77) | 1 (2e-4, 1.26) | 1 (2e-4, 1.08) | 1 (3e-6, 0.59) | 1 (4e-4, 0.62) | 1 (1e-4, 1.23) | 1 (2e-4, 0.94) |
| late_ok (max V) | 1 (0.001) | 1 (0.001) | 1 (0.001) | 1 (0.001) | 1 (0.003) | 1 (0.001) | 1 (0.001) |
| en_low_ok (max V) | 1 (1e-4) | 1 (5e-5) | 1 (9e-5) | 1 (1e-4) | 1 (5e-4) | 1 (8e-5) | 1 (6e-5) |
| both_high_v | 0.002 | 0.001 | 0.002 | 0.002 | 0.003 | 0.001 | 0.002 |
| power_uw (EN high) | 36.9 | 28.6 | 31.1 | 44.2 | 57.4 | 28.3 | 28.6 |
| power_en_low_uw | 0.58 | 0.39 | 0.70 | 0.59 | 6.42 | 0.31 | 0.59 |
| clk_power_uw (clock generator) | 364.8 | 271.0 | 295.3 | 448.4 | 493.7 | 274.5 | 281.4 |

The nominal trip errors are the bisection's resolution: the input and reference samples are built alike, so
without mismatch the trip points sit on +-125 mV. The 2 mV decisions come after P2 rises at every corner
(0.06-0.56 ns), before the deadline with 0.22 ns to spare at ss_cold but only 0.05 ns at fs_cold_lv (fast n,
slow p: the deadline chain speeds up, the comparator does not), where an input within about 1-2 mV of a
threshold gives D = 0 (inside the redundancy; the bisection's trip point already includes it); the full-scale ones come within 0.05 ns of
P2's rise (before it except at ss_hot, +4 ps, and fs_cold_lv, +34 ps). EN low: what the block still draws is the clock lines' coupling
through its gates and, at ff_hot, leakage (6.4 uW).

Mismatch, 30 samples at tt (`mdac_thresholds`, `mdac_thresholds_low`): upper trip error mean +4.84 mV, sigma
9.43 mV, mean - 3 sigma -23.47, mean + 3 sigma +33.14 mV (values -20.5 .. +22.0 mV); lower mean -1.39 mV, sigma
9.43 mV, -29.69 .. +26.90 mV (values -20.4 .. +17.3 mV). Both within +-62.5 mV with about 29 mV left for the
sampling-instant difference, which this static bench does not see. In every sample func_ok, rtz_ok, late_ok
and en_low_ok are 1; the 2 mV decisions come 0.07-0.19 ns after P2 rises, the deadline 0.51-0.57 ns.

![decision timing](guash_subadc_timing.png)

`doc/guash_subadc_timing.png` (`python3 scripts/subadc_measure.py plot build/h_subadc/spec
doc/guash_subadc_timing.png "..."` after the five-corner run): DP of the 2 mV hold and the window WIN against the
time after P2 rises. WIN dips to about 0.8 VDD when a decision discharges the domino (the stack's top device
couples onto it, and WIN's high level is held by the chain's weak 0.42/1.5 p); its n devices stay on.

## Near Nyquist on the whole circuit (subadc_dyn, design review M2)

`benches/subadc_dyn.sp` with `scripts/subadc_dyn.py` (tests `tests/test_subadc_dyn.py`): guash_th with the
extracted core, MODE high, a 1.0 Vpp differential sine at 23.4375 MHz (15/32 of the clock) through the fixture's
50 ohm, 4 warm-up holds and 32 read holds. At each read (8.5 ns after P2 rises) the residue r and D = DP - DN
(clean logic levels or the run fails); r_k = a sin(w t_k) + b cos(w t_k) - S D_k + c fitted by least squares (t_k
= P1E's falls), G = sqrt(a^2 + b^2) / A with A the sine's amplitude fitted at the pins, and the held input
v_k = (r_k + S D_k - c) / G. This assumes the held sine has the pins' amplitude: the track's loss (1 - cos of the
held lag, 0.35 % at ss_cold) is neglected, 0.4 mV at a threshold. Each D is judged against +-125 mV. The deck also
saves the sub-ADC's eight sampled nodes and its strobe CK, so the post script reads what each comparator decided
on (input samples scaled by 125 mV over its own reference samples' difference, at CK's 10 % rise) and fits it
against the held input: trip point on a still input, and sampling time against Cs (dt > 0: later than Cs).

Run: `signoff sim signoff/guash.toml subadc_dyn --corner ss_cold,ff_hot --samples 0 -j 2 --out build/h_dyn3`
(`make subadc-dyn`), extracted core, schematic clock generator, sampler, sub-ADC, VCR pair and self-test; branch
dyn at commit cb7dacc. One run is about 7 minutes of one core (6.8-8.0 min of CPU a run on the shared machine,
load 7-10 on 8 cores), so it stays outside CI (no row mdac_dyn_thr; the bench's comment in signoff/guash.toml).

| figure | ss_cold | ff_hot |
|---|---|---|
| mdac_dyn_thr_mv (worst wrong-side distance; row would be <= 62.5) | 0 | 0 |
| wrong_side (count of 32) | 0 | 0 |
| min_margin_mv (smallest right-side distance) = closest_thr_mv | 12.65 | 9.51 |
| fit_rms_mv / fit_max_mv (residue fit) | 1.61 / 3.12 | 0.87 / 1.44 |
| gain (G) / dac_step_mv (S) / dac_ratio | 1.943 / 483.5 / 0.996 | 1.839 / 450.6 / 0.980 |
| amp_pins_mv / held_lag_ps (held sample behind P1E's fall at the pins) | 498.4 / 571 | 498.7 / 209 |
| n_dp / n_dn / d_dac_mismatch | 14 / 14 / 0 | 14 / 14 / 0 |
| seen_dt_u_ps, seen_dt_l_ps (comparators' sampling time after Cs) | 168, 168 | 90, 90 |
| seen_trip_u_mv, seen_trip_l_mv (still input) | +125.17, -125.17 | +123.71, -123.72 |
| seen_dyn_err_mv (trip error at full-scale slope across a threshold) | 12.1 | 7.7 |
| seen_err_mv (worst seen - held, reads within 62.5 mV of a threshold) | 12.7 | 8.5 |
| seen_min_od_mv (smallest overdrive a comparator saw) | 0.001 | 5.1 |
| cell_gain (reference samples' difference / 125 mV) | 1.071 | 1.269 |
| d_after_p2_ns / dac_after_p2_ns (latest, D != 0) | 0.92 / 1.21 | 0.34 / 0.46 |
| vctrl_span_mv (over the reads) | 0.56 | 0.87 |

Every decision is on its side at both corners. The test's reach is set by where the samples fall: sample k + 16
is sample k negated, so there are 16 distinct |v|, and the ones next to 125 mV are 137.7 and 152.3 mV (above) and
58.6 mV (below) at ss_cold: a trip error up to 12.6 mV upward or 66 mV downward cannot show as a wrong side. The
seen_* figures measure the mechanism directly. The comparators sample 168 ps (ss_cold) and 90 ps (ff_hot) later than
Cs; at the sine's slope across a threshold (71 mV/ns) that moves a trip point by up to 12.1 mV, about three times
the estimate made before the bench (under 5 mV: +-20 ps of the TG's opening and up to 11 % between the
track time constants). With the 3-sigma mismatch at tt (-29.7 to +33.1 mV,
above) that is about 45 mV of the 62.5 mV budget. The held lag itself (571 ps at ss_cold) is the Cs path's,
the comparators following it at 0.40 ns.

Seen on the way:
- At ss_cold read 5 (v = +137.65 mV) the upper comparator's sampled input equals its sampled threshold to 1 uV at
  the strobe (its 168 ps later sample cost exactly the 12.6 mV margin); it resolved the right way, DP at 0.92 ns
  after P2 rises, 0.08 ns inside the port's "valid from 1 ns after P2", and the DAC control 1.21 ns after P2.
  In the whole circuit P2 rises only 0.45 ns (ss_cold) and 0.25 ns (ff_hot) after P1E falls (the block bench's
  clock generator, with the clock bench's loads, gave 0.91 ns), so even full-scale decisions come after P2 rises
  (0.30 ns at ss_cold, 0.25 ns at ff_hot).
- The cells gain 7 % (ss_cold) to 27 % (ff_hot) on what they sample: the sampling TG's channel charge as it opens
  (the reference samples jump from 125 to 159 mV at ff_hot as P1E falls). It is the same on input and reference
  samples, so the trip point holds (123.7 mV at ff_hot); a mismatch between input and reference cells turns a
  share of it into threshold error, and the mismatch row runs at tt only, where it is smaller.
- The fit's dac_ratio is 0.980 at ff_hot (S against G*VR/2, with G from the sine's amplitude at the pins; the row
  mdac_dac_ratio, 0.99-1.01, is judged by tran_mdac on steps and was not compared here).
- DRP/DRN (the D applied) matched DP/DN (the D reported) at every read.

## Not yet shown

- Kickback onto the held sample: the comparators fire after P1E has opened both the cells and the Cs bottom
  plates; the precharge's kick at the start of the track reaches INP through the mux replica and settles in the
  track (10 ns against a tau under 0.5 ns). Not measured on the whole circuit.
- The trip points at the other corners under mismatch (the rows run at tt); the crossings nominal only.
