GUASH design review table
=========================

One table for every finding of GUASH's design reviews, each with its failing case, its severity, the fix and
the run that covers it. The findings come from five rounds:

- the review of the plan (ordinary operation O1-O5, limits and mode changes L1-L5, budgets B1-B5);
- the review of the revised plan after the first circuit (R1-R5);
- the second review of the first circuit (S1);
- the review of the first circuit at the corners (C1-C7);
- the review of the drawn core (N1, N2), whose findings on the sampler and the clocks came with the model's work;
- the repairs review (RR1-RR7, its repairs by number; the figures of its first round are from the core's
  schematic, its drawn layout being redrawn);
- the review of the residue-amplifier plan (M1-M5), built in the same round as the repairs.

Severity: **high**, a row or the product's function fails or a fault ships unseen; **medium**, a margin or a
budget is missed, or a check can judge the wrong state; **low**, the documents or the benches' form.

Runs are ``signoff sim signoff/guash.toml BENCH --corner C`` unless said; "whole run" is ``signoff run
signoff/guash.toml`` in ``.ci/run`` on a clean clone, whose figures the README's results table gives.
Each figure says whether it comes from the schematic or from the extracted core (the drawn ``guash_core``
extracted with capacitance, which every bench of ``signoff/guash.toml`` simulates since the core was drawn).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - ID
     - Finding and failing case
     - Severity
     - Fix
     - Run that covers it, and its result
   * - O1
     - VCTRL was a copy of VCMI, not a loop variable: the CMFB could not set the trip point, and a stuck VCTRL looked
       like a good one.
     - high
     - guash_cmfb: VCTRL is a charge-shared state; no switch ties it to a fixed voltage. The self-test kicks VCTRL
       to VDD for one cycle and judges it outside its window, then back inside three tracks later (R3).
     - ``startup`` at the five corners: VCTRL converges (settle_cycles) and a held signal of each polarity follows at
       cycle 120 (own rows startup_alive_gain, startup_alive_cm). ``make coverage`` (schematic, tt, ss_cold, ff_hot, at 55e7f12): FAIL for VCTRL at VSS and at VCMI, PASS for the good
       part; one CMFB capacitor open passes (struck, see R3 and the coverage section).
   * - O2
     - The test step and the strobe were not tied to the analog phases.
     - high
     - guash_sampler re-latches TSTEP at P2's rise and drives Ct with TSTQ and not P1E (and its symmetric twin DB);
       guash_selftest samples on P2E and fires the latches in the next track.
     - ``selftest`` at the five corners (extracted core, nominal runs of ``make selftest-mismatch`` at 55e7f12): the step's edge 549-1094 ps after P1E's fall
       (asked > 100 ps); the held step -4.2 to -10.42 % from 2*Ct*VDD/Cs (asked within 10 %: ff_hot misses by 0.42
       point, ff_cold -9.08 %; three recorded attempts in the core, none kept: a larger Cn brings the step in but
       the cross-coupled inner loop near 1 at ss_cold, doc/failures.md 46; pending selftest_step_nominal; the size
       window's edges are set from the held step as measured, not from the nominal); the latches' sampled input differences against their live sources' 2.6-7.2 mV (sample_diff_err_mv,
       selftest at the five corners, extracted core, commit 8a940bd; asked 2 mV: missed after three recorded
       attempts; dummy switches on the sampling capacitors took it from 19-38 mV; the kick judgement, VCTRL near
       VDD where the off p lvt switches on its net leak, sets the rest; pending selftest_sample_err,
       doc/notes_selftest_o2.md). The held step's deficit traced by a charge budget at the summing node to the
       core and the kit (doc/notes_selftest_o2.md); the nominal taken from the MIM model the benches simulate
       since commit 47426ec (0.4 % smaller).
   * - O3 (L2)
     - The ac bench had no DC operating point: the hold-state nodes touch only capacitors, so ``.op`` judged a state
       that never occurs.
     - high
     - ``ac`` runs a transient to 40 ns into a stretched hold, holds AIP, AIN and VCTRL through bench-only DC
       fixtures, checks the op against the transient (2 mV, else the post fails); the A0 cross-check against the held
       +-FS values of the same deck (own row a0_crosscheck, 1 dB).
     - op_err_mv <= 0.6 mV at the five corners; a0_check_db 0.11-0.97 dB (extracted core, whole run at bb32adf). The
       2 mV check refused an op taken 8.5 ns into a hold (doc/failures.md, 6).
   * - O4
     - The polarity was not stated.
     - medium
     - Polarity tables in guash_sampler, guash_amp and guash_core; ``tran`` reports the signed gain.
     - Signed gain positive at every corner (``tran``); the measure's test with OUTP/OUTN swapped reads -0.97
       (tests/test_measure.py).
   * - O5
     - The start-up figure's final value fell inside the interval it judged.
     - medium
     - settle_cycles: final value the mean of cycles 100-119, checked against 80-99 within 0.1 %.
     - Unit tests: tau 15 cycles reads 53 +- 1, tau 3 reads 11 +- 1; a short or drifting trace fails
       (tests/test_measure.py).
   * - L1
     - The PMOS half of the stack starves at ss_cold with every gate at VDD/2.
     - high
     - Live VCTRL free to move below VDD/2; VCMI = 0.47 VDD; the stack resized (C1).
     - ``stack`` (sizing run, schematic): 85 uA at ss_cold with 44 mV across MVP; the sf crossing settles to 0.076 %
       (schematic) and 0.083 % (extracted, ``make crossings``); ``startup`` from all nodes at 0 V at the five corners
       (whole run at bb32adf: settle_cycles 0, alive within 4.7 % and 19.9 mV).
   * - L3
     - The latches judged live nodes at the edge that resets them.
     - high
     - Sampled latch inputs on matched 6 x 6 um capacitors; strobe in the next track; the sequencer counts a
       non-complementary or unknown Q/QB as FAIL; the size offsets lift the latch inputs (0.9-1.1 V) where the
       n-input StrongARM decides fast (doc/failures.md, 24).
     - ``selftest`` at the five corners (extracted core, nominal runs of ``make selftest-mismatch`` at 55e7f12): the slowest of the ten decisions 0.10-0.49 ns
       (half a phase is 10 ns); the smallest latch input at a strobe 31 mV (size, ss_cold). ``seq`` at three
       corners: FAIL for a stuck and an unresolved latch, no X.
   * - L4
     - Entering and leaving TEST were timed by the sequencer's clock.
     - medium
     - Step applied at P2's rise, withdrawn with P1E high; TSEL's rise re-latched at P2's rise, its fall reaching
       the input mux at once (doc/failures.md, 39); DB pre-positioned and parked only at a track's start; reset
       asserts at once and releases through two flops.
     - ``make test-exit`` (TEST dropped at six points of the period holding the test step, the next three held
       outputs against the same inputs held before TEST; extracted core): within 0.0150 % at tt and ff_hot (six drop points, at 5515746); at ss_cold 0.222 % for a
       drop 6.7 ns into the track before the sampler's resize (N1), 0.034 % after it (at ae88dbf, the drop points 3.3
       and 6.7 ns into the track; the others read at most 0.0015 % before the resize). A drop in the cycle of the
       kick leaves VCTRL to recover over about three cycles (datasheet, known limits).
   * - L5
     - A fixed window could not both pass every good part and fail a stuck VCTRL.
     - high
     - Window 0.35-0.87 VDD (bench references VTHL, VTHH) from VCTRL's spread, 0.40-0.59 VDD over the corners and
       crossings (extracted); the kick judgement fails a VCTRL that cannot leave the window (tied to VCMI).
     - ``make selftest-mismatch`` (ten mismatch samples at the five corners and seven crossings, extracted core):
       PASS in all 125 runs (the five corners' nominal runs and 50 mismatch samples, 70 samples at the
       crossings; extracted core, at 55e7f12, before the sampler's resize of N1); the smallest latch input at a
       strobe 23.5 mV (the size's low edge, at a crossing), the slowest decision 0.77 ns. Again on the circuit with
       the self-test's dummy switches (the same samples, at 8a940bd-73f69bd, doc/sizing.md): PASS in all 125
       runs, the smallest latch input 24.4 mV, the slowest decision 0.66 ns. ``make coverage``: VCTRL at VSS and at VCMI both FAIL at tt, ss_cold and ff_hot.
   * - B1
     - A0, beta and speed could not all close with Cs <= 300 fF.
     - high
     - Cs 0.54 pF a side (four 8 x 8 um units); the stack resized (C1).
     - ``ac`` (extracted, whole run at bb32adf): A0 32.2-34.8 dB, loop unity gain 181 MHz at ss_cold, phase margin >=
       84.7 deg.
   * - B2
     - Transmission gates at mid-rail barely conduct at 1.62 V.
     - high
     - lvt PMOS in every analog TG (doc/failures.md, 2).
     - ``switch`` (make sizing): <= 375 ohm over VCMI +- 0.25 V at ss_cold. The track time constant over the swing:
       see N1.
   * - B3
     - The settling budget left out slewing, and the read fell near P2's fall.
     - medium
     - ``tran`` prints slew_v_per_ns, read_margin_ns and p2_width_ns.
     - Read margin >= 1.2 ns at every corner (``tran``, extracted, whole run at bb32adf).
   * - B4
     - Gain error was budgeted on small-signal A0.
     - medium
     - ``tran`` measures gain_err_pct large-signal, both polarities; ``ac`` compares the held full-scale A0 with the
       small-signal one (a0_crosscheck); the Cgd gain error found on the way is neutralised (C1); the model bench's
       DC transfer bench (nine levels over +-0.25 V a side).
     - Gain error 1.19-4.65 % at the five corners (``tran``, extracted). DC transfer (``model``, extracted core,
       five corners): gain at 0 / at +0.25 V a side 0.9801 / 0.9754 at tt, 0.9912 / 0.9884 at ss_cold, 0.9616 /
       0.9484 at ff_hot; the cubic term -0.10 to -0.46 % of full scale (doc/notes_model.md).
   * - B5
     - CI time was not planned.
     - low
     - Benches start from set states; short mismatch samples; the crossings, coverage, test exit and Nyquist runs
       outside CI.
     - ``.ci/run`` in a clean clone with an empty HOME: 1491 s on 8 cores at 73f69bd, and 4251 s on 2 cores
       (``taskset -c 0,1``, the other six cores busy with coverage runs) at f9d0d2a (README); both exit 0 with
       SIGNOFF PASS for the three configurations.
   * - S1
     - Second review, case 1: the start-up row passed in a dead state.
     - high
     - ``startup`` holds a known input of each polarity after cycle 120; own rows startup_alive_gain (6 %) and
       startup_alive_cm (30 mV).
     - Fixed; the measure's tests include a dead circuit (no gain, CM at a rail) and an inverting one.
   * - R1
     - Both VCRs cannot sit at the saturation-triode edge on one shared VCTRL with lvt devices; the gain spread was
       4.46 dB.
     - high
     - The stack resized (C1): a wide, short NMOS whose gm/gds moves little with inversion, a longer, wider PMOS, the
       VCRs a little smaller; neutralising capacitors for the gain error that the width brings. The VCRs stay in
       triode: the edge is out of reach on one VCTRL (this finding).
     - ``stack`` prints each VCR's and inverter device's Vds, vdsat, gm/Id, gds/Id and the two stack sums at the five
       corners (schematic; doc/sizing.md). Spread 2.65 dB (``ac``, extracted, whole run at bb32adf).
   * - R2
     - No bench analysed the common-mode loop of the track phase.
     - medium
     - ``ac`` takes a second operating point at the end of a track and breaks the loop between VCTRL and VCTRLG (own
       row cm_track_phase_margin, 45 deg).
     - 78.0-92.3 deg at the five corners (extracted, whole run at bb32adf).
   * - R3
     - The self-test could not fail two faults on its own list (one CMFB capacitor open, VCTRL at VCMI).
     - high
     - The recovery test: KICK drives VCTRL to VDD for one cycle (two 6/0.5 um p devices in series); the latches
       judge it outside the window in the next hold and inside it three tracks later. VCTRL at VCMI cannot leave
       the window and FAILs. One CMFB capacitor open recovers only a little more slowly: after one track VCTRL sat at
       0.655 VDD (good) against 0.740 VDD (open) at tt and 0.599 against 0.697 VDD at ss_cold, while a good part
       reaches 0.729 VDD at ff_hot (scratch kick runs, schematic and extracted); no fraction of VDD parts them over
       the corners, so the open capacitor is struck from the coverage list (architecture, Self-test 3a).
     - ``make coverage`` (schematic, at 55e7f12): VCTRL at VCMI FAILs at tt, ss_cold and ff_hot on the kick judgement
       (VCTRL 660-816 mV inside the window's high edge at the latch); one CMFB capacitor open passes (struck).
   * - R4
     - A size window's low edge at 80 % sat on the fault it must catch.
     - high
     - A symmetric step of 0.2246 VDD differential (0.40 V at 1.8 V; Ct 60 fF a side, DA rising as DB falls, so the
       held common mode stays); a two-edged size window at 84 % and 112 % of the nominal step (VSZL, VSZH), judged
       differentially; a common-mode check in a hold without the step (VCML, VCMH = VCMI -+ 0.06 VDD).
     - ``selftest`` at the five corners (extracted core, nominal runs of ``make selftest-mismatch`` at 55e7f12): the edges as the latches saw them 81.2-86.9 %
       and 108.9-115.0 % of nominal, the good part's held step 89.2-95.4 %. ``make coverage`` with the half-dead
       amplifier (NMOS VCR off, schematic, at 55e7f12): FAIL at tt, ss_cold and ff_hot, on the common-mode
       judgement (OUTP 267-907 mV above VCMH) and on the size judgement. No false FAIL over corners, crossings and ten mismatch samples each:
       PASS in all 125 runs (the five corners' nominal runs and 50 mismatch samples, 70 samples at the
       crossings; extracted core, at 55e7f12, before the sampler's resize of N1); the smallest latch input at a
       strobe 23.5 mV (the size's low edge, at a crossing), the slowest decision 0.77 ns. Again on the circuit with
       the self-test's dummy switches (the same samples, at 8a940bd-73f69bd, doc/sizing.md): PASS in all 125
       runs, the smallest latch input 24.4 mV, the slowest decision 0.66 ns.
   * - R5
     - The extracted core could not give the figures its benches print (``@m`` probes, hierarchical stack names).
     - high
     - VP, VN, VCTRL labelled in the layout; ``ac`` and ``tran`` print drops from node voltages; device figures only
       in the ``stack`` sizing run (``--schematic``, no row). Inner nets of an extracted leaf are named x1_n, not
       x1.n.
     - ``signoff run signoff/guash_core.toml`` (SIGNOFF PASS) and every bench of signoff/guash.toml on the extracted
       core in the whole run.
   * - C1
     - The VCRs did not regulate the current; gain spread 4.46 dB at ff_hot (36.45 dB ss_cold, 31.99 dB ff_hot).
     - high
     - Three recorded attempts (doc/failures.md, 14-16, 19): MN 56/0.27, MP 48/0.85, MVP 40/0.38, MVN 11/0.3 and 3.4
       x 3.4 um neutralising capacitors.
     - Spread 2.65 dB, 32.16-34.81 dB (``ac``, extracted, whole run at bb32adf); the ``stack`` run's figures in
       doc/sizing.md.
   * - C2
     - Thin margins at the crossings (settling 0.159 % at sf 1.62 V -40 C, hold CM +31.1 mV at ss with low RC, gain
       error 5.61 % at fs 1.98 V 125 C).
     - medium
     - The resize (C1); the bottom-plate TG and the CMFB switches re-sized for the hold common mode (doc/failures.md,
       17).
     - Extracted, make crossings (doc/sizing.md): settling <= 0.083 % and gain error <= 4.07 % at every crossing;
       hold CM +26.0 mV (ss, low passives) and +22.1 mV (fs, 1.62 V, -40 C) miss the +-20 mV margin (rows +-30 mV
       met; pending hold_cm_margin); the full-scale A0 1.02-1.46 dB under ac's at the hot, fast crossings (pending
       crossing_misses). The mended cases are rows of signoff/guash_crossings.toml (sf settling, ss-low-passives hold
       CM, sf self-test over mismatch).
   * - C3
     - The self-test bench did not start from the settled operating point.
     - medium
     - VCTRL preset on a line through the settled VCTRL over supply and temperature; normal mode runs eight cycles
       before TEST; own row selftest_settled (1 %).
     - vctrl_drift_pct 0.005-0.10 % at the five corners (extracted, whole run at bb32adf).
   * - C4
     - ``ac`` probed devices with ``@m``, which does not survive extraction; the A0 cross-check and the power split
       were missing.
     - medium
     - Operating-point figures moved to the ``stack`` sizing run; ``ac`` keeps node voltages and loop figures;
       a0_crosscheck; ``tran`` splits the power by block on zero-volt sources.
     - Power at tt 0.86 mW (core 0.73 mW, clock generator 0.12 mW) (``tran``, extracted); the core over its 0.40 mW
       budget: pending power_budget_amp.
   * - C5
     - The track-phase common-mode loop had no margin shown (R2).
     - medium
     - As R2.
     - As R2.
   * - C6
     - Benches could not run on an extracted core (R5).
     - high
     - As R5.
     - As R5.
   * - C7
     - Two review tables and two document folders.
     - low
     - This table; every document in doc/.
     - This file.
   * - N1
     - The last review: tracking is the linearity limit near Nyquist; the track time constant reached 0.41 ns at
       ss_cold against 0.3 ns, and a full-scale sine near Nyquist lost more than 15 dB of SFDR against a slow one.
     - medium
     - The sampler resized (doc/notes_track.md, three recorded attempts): sampling TG n 20 -> 70 um (its gate load on
       P1 is cheap), the mux's input-path p 160 -> 480 um (static) and its gate driver 4/8 -> 12/24 um; the bottom-plate
       and flip TGs unchanged. The model gained the level-dependent tracking term (doc/notes_model.md).
     - ``make nyquist`` (ss_cold, extracted core): SFDR 44.6 dBc (HD3) before, 54.7 dBc (HD5) after; 66.5 and 65.4 dBc
       at tt. The model bench at ss_cold: track time constant 0.197-0.460 ns over the swing (0.233-0.622 ns before),
       against the 0.3 ns budget, unmet after three attempts (pending track_tau_budget); the model's SFDR near Nyquist
       55.4 dBc against the transistors' 54.7 at ss_cold (0.69 dB above, within the 3 dB the review allows) and 65.5
       against 65.4 dBc at tt, with the measured tracking lags as the model's table and a ramp correction measured
       on full-scale ramps (56.5 and 65.6 dBc with the lags alone; doc/notes_model.md).
       Every row still met in tran at the five corners (settling at ss_cold 0.064 %, hold CM -27.0 mV at ff_hot,
       power 0.873 mW at tt; runs in doc/notes_track.md).
   * - N2
     - The last review: clock pair skew 71 ps at ss_cold against the 60 ps budget, with 0.5-0.9 ns edges.
     - low
     - Not closed in the clock generator (its attempts in doc/notes_clkgen.md). Shown to be harmless: the sampling
       instant is P1E's fall, and the bottom plates sit at VCMI, so the switch turns off at a fixed, signal-independent
       time; the skew can only shift that time.
     - ``make nyquist-skew`` (ss_cold, extracted core, bench-only 300 fF on one line of a pair): P1E/P1EB offset 12 ->
       635 ps moved the sampling instant by 2.8 ps and the SFDR by +0.03 dB; P1/P1B -44 -> +282 ps by -0.1 ps and
       +0.04 dB. In the whole circuit the pairs sit at +12 / -44 ps (the clock bench's equal, assumed loads read 72 /
       71 ps). Pending clk_pair_skew keeps the clock bench's figure.
   * - RR1
     - Repair 1: the cross-coupled inner loop (XCNA, XCNB) in the non-overlap gap, where every switch on the summing
       nodes is open, was estimated (0.70 at ss_cold, from the hold's beta), never measured; at 1 the amplifier
       latches in the gap.
     - high
     - Measured on the core's ports: ``benches/inner_loop.sp`` (op in the gap state from a transient, a
       differential injection through 1 fF into the summing nodes, loop active against outputs AC-grounded: L = 1 -
       v0/v1) and its post (``scripts/guash_review.py inner_loop``, tests on a closed-form loop in ngspice); own row
       inner_loop_gain (at most 0.8, both modes). Fix: the CMFB's output equaliser TG5 follows not P2 (was P1), so it
       shorts the outputs in both non-overlap gaps too and the loop has no gain there; the core's layout changed
       its two gate stubs (doc/failures.md 48).
     - ``signoff sim signoff/guash.toml inner_loop --corner <five> --at mode=0,1 --schematic`` and at sf_cold_lv
       (``benches/crossings.toml``), schematic: L = 0.99 (tt), **1.75** (ss_cold), **1.37** (ss_hot), 0.52 (ff_cold),
       0.39 (ff_hot), **1.20** (sf_cold_lv) with TG5 on P1 (doc/failures.md 48, doc/sizing.md); no latch in a 10 ns
       stopped gap (the gap lasts 0.37-0.74 ns). With TG5 on not P2: 0.13 at ss_cold (schematic); the whole run's
       figures at the five corners in both modes (extracted core) are in the README's results table.
   * - RR2
     - Repair 2: the datasheet asks VCMI = 0.47 VDD, a customer's commonest reference is VDD/2, and at 0.50 VDD the
       settling at ss_cold was measured outside the project at about 0.31 % (row 0.2 %); no VCMI range was stated.
     - medium
     - ``make vcmi-range`` (tran, ac, startup, selftest at ss_cold and ff_hot with the bench divider's ``fvcmi``,
       nominal parts) and ``scripts/guash_sweeps.py range`` (every row of signoff/ that the benches print, worst
       over the corners, the widest run of fractions about 0.47 where all hold; tests/test_sweeps.py). The range in
       the datasheet's VCMI row and doc/sizing.md. The circuit is not changed.
     - ``signoff sim build/dev.toml ... --at fvcmi=...`` (stand-in for guash_subadc, tree at 64d5f5b, extracted
       core), ss_cold: settling 0.381 % at 0.50 VDD, 0.250 % at 0.49, 0.152 % at 0.48; held common mode +35.5 mV
       after start-up at 0.44 VDD, +30.1 mV (tran) at 0.45, +24.4 mV at 0.46. At ff_hot on the present circuit the
       held common mode fails +-30 mV at 0.48 VDD (about -35 mV, a review's run). Range: **0.46-0.47 VDD**, VDD/2
       outside (doc/sizing.md, doc/failures.md 62).
   * - RR3
     - Repair 3: SFDR near Nyquist was run on the transistors at ss_cold and tt only; the reviewer measured the sf
       crossing (1.62 V, -40 C) below 50 dBc and ff_hot lower than with the first circuit.
     - medium
     - ``make nyquist-crossings`` (the nyquist bench at five crossings and at ss_cold, tt, ff_hot; the post prints
       HD2-HD7; ``scripts/guash_sweeps.py nyquist`` tabulates and names the lowest). Three attempts and two more on
       netlist copies (doc/notes_track.md, doc/failures.md 61); the winner, the sampling TG's four p devices at 80
       um (nf 4) from 40 um, is reported for the lead to apply, not applied here.
     - ``signoff sim build/dev.toml nyquist --corner ...`` (extracted core, stand-in for guash_subadc): 48.12 dBc at
       sf_cold_lv (HD3, made by the sampling TG before P1E falls), 53.00 fs_cold_lv, 62.64 sf_hot_hv, 55.17
       fs_hot_hv, 53.63 ff_hot_lv, 54.27 ss_cold, 65.87 tt, 57.92 ff_hot (HD3 at the hot, fast corners, with HD5
       below 76 dBc: likely the amplifier's full-scale compression, not separated by a run). With the wider sampling p: 51.48 / 51.49 / 59.12 / 57.45 dBc at
       sf_cold_lv / ss_cold / tt / ff_hot; +24 uW of clock power at tt in tran; the clock generator's bench with
       P1B's load raised to match misses its power, lead-plus-non-overlap and read-margin budgets. Not run with
       it: the other crossings, ss_hot, ff_cold, the model bench, ac, startup, selftest, mismatch.
   * - RR4
     - Repair 4: a flip-around track-and-hold passes the input's common mode to the held output; the datasheet gave
       no transfer and no input common-mode range.
     - medium
     - ``benches/input_cm.sp`` (alternating +-FS about VCMI + dcm, 16 cycles) and its posts
       (``scripts/guash_review.py input_cm`` and ``input_cm_sweep``: the transfer by a least-squares line, the range
       for +-30 mV by linear interpolation); ``make input-cm``; a paragraph under the pins in the datasheet. No
       row.
     - ``input_cm`` at ss_cold, tt and ff_hot, dcm -150..+150 mV in 75 mV steps, schematic: transfer 0.99, 0.99,
       0.97; held CM within +-30 mV for an input CM of -63..-2 mV (ss_cold), -47..+14 mV (tt), -7..+54 mV
       (ff_hot), -7..-2 mV at all three (the held CM's own offset at zero input CM, +31.6 / +15.2 / -23.5 mV on
       the schematic, takes most of the window). Gain error 6.6 % at ff_hot with +150 mV.
   * - RR5
     - Repair 5: leaving TEST in the kick cycle; the datasheet's "VCTRL recovers over about three cycles" named no
       run and said nothing of the held samples.
     - low
     - ``benches/kick_exit.sp`` (the self-test bench's set state, TEST dropped at the end of the kick cycle,
       alternating +-FS inputs after it) and its post (``scripts/guash_review.py kick_exit``): per hold after TEST
       falls, the held gain error, the common mode - VCMI and VCTRL, and the counts until each stays within the
       rows and settled. ``make kick-exit``; no row.
     - ``kick_exit`` at the five corners, schematic: gain within 6 % after 1-2 holds, within 0.1 % of settled after
       2-3; common mode within +-30 mV after 3-5 (ss_cold: its settled +31.6 mV on the schematic is outside with no
       kick too), within 2 mV of settled after 4-6; VCTRL within 1 % after 3-4. The datasheet gives the table.
   * - RR6
     - Repair 6: the datasheet's plots were drawn by a hand-written PNG writer with its own font
       (``scripts/pngplot.py``), code to maintain and test that a plotting library does.
     - low
     - ``scripts/guash_plots.py`` draws the same four plots with matplotlib (Agg), same curves, axes, labels and
       footers; ``pngplot.py`` removed; ``.ci/run`` installs matplotlib; ``make plots`` takes PLOT_OUT.
     - ``tests/test_plots.py`` (the plots' numbers against known records, four PNGs written and under 100 kB, a
       plot with no corner or with notes too long refused); the four PNGs redrawn from a schematic run's records
       (``build/h_rep_plots``, tran and ac at the five corners) into a scratch folder and looked at. The committed
       PNGs are still those of the clean-clone run at 73f69bd (the older writer): ``make plots`` on this round's
       clean-clone run (36a0770) stops on its values.csv, where a 3-sigma row prints twice (pending plots_redraw).
   * - RR7
     - Repair 7: doc/layout.md gave the PMOS inverter fingers as 5/0.85 um; the script draws 6/0.85 (48 um in 8).
     - low
     - doc/layout.md corrected with the split array's description.
     - Read against ``layout/guash_core.tcl`` (MP_W 48, MP_NF 8) and the LVS netlist (w=6 l=0.85).
   * - M1
     - The residue mode's settling budget assumed 8 ns of clean exponential settling; with beta halved (Cf alone
       in the feedback) the loop's unity frequency halves: 0.45 % of the own final value at ss_cold (tran_mdac,
       schematic, no lever), against the goal of 0.4 %.
     - medium
     - A second VCR pair (guash_vcr2, copies of MVP and MVN) on the stack nodes VP, VN with MODE high, its gates at
       the rails with MODE low (the T/H's stack unchanged); the mode's own loops and start-up as rows
       (mdac_phase_margin, mdac_cm_phase_margin, mdac_cm_track_phase_margin, mdac_startup, in benches/mdac_loops.toml,
       ``make mdac-loops`` outside CI for time); settling a goal
       (tran_mdac.settle_err_pct at most 0.4 %); the T/H's rows rerun on the same netlist with MODE low.
     - tran_mdac, schematic, ideal stand-in sub-ADC: 0.152 % at ss_cold and 0.406 % at sf_cold_lv with the pair
       (0.45 % without); on the extracted core with the sub-ADC (commit 9b214e5's circuit): 0.22 % at ss_cold,
       0.04 % at ff_hot. The whole run's figures: the README's results table and doc/notes_mdac.md.
   * - M2
     - The comparators sampled a different instant from the capacitors: they read the input pins (leading the Cs
       plates by the track's time constant) at P1's fall, 0.6-0.9 ns of skew, 45-70 mV near Nyquist plus about
       27 mV of 3-sigma offset, against the +-62.5 mV redundancy; no bench saw it (a slow ramp reads offset only).
     - high
     - guash_subadc: each comparator samples input and references on its own small capacitors through a scaled
       copy of the main input path, opened by P1E. ``benches/subadc_dyn.sp`` with ``scripts/subadc_dyn.py``: the
       whole circuit, MODE high, 32 held samples of a full-scale sine at 23.4375 MHz; each D against the held input
       rebuilt from its residue (fitted sine, gain and DAC step), and each comparator's sampled input against it.
       ``make subadc-dyn``; no row (about 7 minutes a run, over CI's time).
     - ``subadc_dyn`` at ss_cold and ff_hot (extracted core, commit cb7dacc, ``--out build/h_dyn3``): no wrong-side
       decision at either corner (mdac_dyn_thr_mv 0; the nearest samples 12.6 and 9.5 mV past a threshold); the
       comparators sample 168 ps (ss_cold) and 90 ps (ff_hot) after Cs, at most 12.1 mV of trip error at the
       sine's slope, about 45 mV with the tt 3-sigma mismatch (``subadc``). Residue fit rms 1.6 / 0.9 mV.
       doc/notes_subadc.md.
   * - M3
     - The residue mode's held common mode: the bottom-plate TGs' channel charge divides by Cf alone, doubling the
       T/H's spread: +64 mV (ss_cold) and -47 mV (ff_hot), tran_mdac, schematic, against +-30 mV.
     - high
     - Cancelled, not centred: dummy n 12/0.15 and p 24/0.35 lvt devices with source and drain on each summing
       node, on only in the residue configuration, their channels formed just after P1E opens. Row mdac_hold_cm
       (+-30 mV, five corners); the T/H's rows on the same netlist (the dummies off).
     - tran_mdac, schematic: +16 / +9 / +20 / +3 / -4 mV (ss_cold, tt, ss_hot, ff_cold, ff_hot); the sweep in
       doc/notes_mdac.md; extracted core with the sub-ADC: -2.8 mV (ss_cold), -8.3 mV (ff_hot). The T/H's held
       common mode on the same netlist: +18.1 mV (ss_cold), -22.5 mV (ff_hot), tran, extracted. The crossings
       with low passives: not run for the mode.
   * - M4
     - A late decision applied the previous cycle's DAC level; an unresolved latch left an error up to VR.
     - high
     - guash_subadc: decisions return to zero in every track (DP = DN = 0: the DAC at VCMI until one comes), a
       fixed deadline after P2 rises after which a decision is ignored, DP and DN the D applied (the DAC logic in
       the sampler reads them). tran_mdac reads D from the pins and fits with it, so a D applied but not reported
       shows as nonlinearity; its inputs 2 mV past each threshold come right after a sample of the opposite D,
       and 2 mV short of each right after one past it.
     - subadc (block, five corners): return to zero, deadline (0.37-0.82 ns after P2) and late-decision checks
       pass (mdac_subadc_logic, mdac_deadline rows; doc/notes_subadc.md); tran_mdac on the extracted core: the
       2 mV decisions 0.37 (ff_hot) to 0.53 ns (ss_cold) after P2 rises, the DAC switches 0.1-0.2 ns later, inl
       0.05-0.09 %, no wrong D carried over.
   * - M5
     - The first benches would have broken the CI budget (a whole-circuit slow ramp for the trip points, 150 us).
     - medium
     - Trip points by bisection on the sub-ADC's block bench (ten two-cycle runs a comparator); one 18-cycle
       tran_mdac; the near-Nyquist record on the whole circuit as its own bench; the whole sign-off timed.
     - Clean-clone run at 36a0770: the tests and ``signoff/guash.toml`` 2906 s (2534 s of rows), about an hour with
       the other two configurations, against 30 minutes: missed (pending ci_time). Moved outside CI for time: the
       mode's loops and start-up (``make mdac-loops``), its near-Nyquist decisions (``make subadc-dyn``); the
       threshold rows' mismatch samples on a bench without the function run (``subadc_trip``).
   * - G1
     - Gain spread unread at slow 1.98 V and fast 1.62 V.
     - low
     - Seven-corner rows and spread goal in signoff/guash_crossings.toml.
     - 3.28 dB, unmet after four attempts (doc/failures.md 64); pending.


Self-test coverage run
----------------------

``make coverage`` (``scripts/selftest_coverage.sh``) runs the ``selftest`` bench on one copy of the project per
case, on the schematic (``--schematic``: each broken part is a patch of a schematic or a netlist, and the drawn
core's extraction has no device that a netlist edit could reach; the schematic core carries estimated wire
loads). It is outside CI; a miss is listed here and fails nothing. A case counts as detected when DONE rose with
FAIL high and PASS low.

The listed faults (``tests/faults/selftest_*.patch``), at tt, ss_cold and ff_hot, design of commit
55e7f12 (``scripts/selftest_coverage.sh --cases listed``):

=============================== ======== ====== ======= ====== ======================================================
case                            expected tt     ss_cold ff_hot the judgement that failed it
=============================== ======== ====== ======= ====== ======================================================
good                            PASS     PASS   PASS    PASS   (every latch input at the strobe on its passing side)
dead_amp (both VCRs off)        FAIL     FAIL   FAIL    FAIL   size (held step -124 to -24 mV); recovery
inverted_step                   FAIL     FAIL   FAIL    FAIL   size (held step -420 to -363 mV)
nmos_vcr_off (gain 0.78)        FAIL     FAIL   FAIL    FAIL   common mode (OUTP 267-907 mV above VCMH); size
no_step                         FAIL     FAIL   FAIL    FAIL   size (held step 0)
open_ccm (one of two)           FAIL     PASS   PASS    PASS   miss, struck from the list (below)
vctrl_at_vcmi (1 ohm short)     FAIL     FAIL   FAIL    FAIL   kick (VCTRL cannot leave the window)
vctrl_at_vss (1 ohm short)      FAIL     FAIL   FAIL    FAIL   window; common mode; size
=============================== ======== ====== ======= ====== ======================================================

One CMFB capacitor open is struck from the list (architecture, Self-test 3a): the other capacitor still runs the
loop, only more slowly. Three tracks after the kick VCTRL read 0.691, 0.710 and 0.681 VDD on the good part and
0.786, 0.786 and 0.758 VDD with CCMP open at tt, ss_cold and ff_hot (rec_vctrl_mv of these runs), while the good
part's settled VCTRL alone spans 0.40-0.59 VDD over the corners and crossings: a fixed fraction of VDD between the
two would sit within about 0.03 VDD of each at one corner, and was not shown to hold over the crossings and
mismatch; a threshold relative to each part's own settled VCTRL needs a held copy of it, which is not built.

Single-device faults (``scripts/inject_fault.py``: each MOS's drain, gate and source open, each a 1 Gohm path, the
gate's to the device's bulk so that the device is off; drain-source shorted, 1 ohm; each MIM open and shorted),
injected into the built netlists of a copy of the design: the amplifier's, the core capacitors' and the CMFB's at
tt (on the design of 55e7f12) and at ss_cold and ff_hot (on a7a57e5; the core's devices are the same), the
sampler's switches' and test capacitors' at tt on ae88dbf (after its resize) and at ss_cold and ff_hot on f9d0d2a
(the sampler the same; before the self-test's dummy switches). Detected at tt / ss_cold / ff_hot:

================================================== ======== ============ ============ ============
block (faults run)                                 faults   tt           ss_cold      ff_hot
================================================== ======== ============ ============ ============
guash_amp (6 MOS)                                  24       23 (95.8 %)  23 (95.8 %)  24 (100 %)
guash_core's capacitors (Cs, Cn: 4 MIM)            8        6 (75.0 %)   6 (75.0 %)   6 (75.0 %)
guash_cmfb (10 MOS, 2 MIM)                         44       6 (13.6 %)   6 (13.6 %)   10 (22.7 %)
guash_sampler's switches and Ct (20 MOS, 2 MIM)    84       14 (16.7 %)  18 (21.4 %)  18 (21.4 %)
guash_sampler's logic (66 MOS)                     264      94 (35.6 %)  104 (39.4 %) not run
================================================== ======== ============ ============ ============

No fault of the amplifier, CMFB or core capacitors caught at tt escaped at ss_cold or ff_hot; at ff_hot the PMOS
VCR shorted and the shorts of TG3 and TG4 are caught as well. Of the sampler's 84, 28 are caught at one corner at
least: the INN side's sampling TG shorted (MN_SB, MP_SB) at ss_cold and ff_hot, one p device of the bottom-plate
TGs open (MP_BA, MP_BB: drain, gate or source) at ff_hot, and one device of the flip TGs open (MP_FA, MN_FB) at
ss_cold, where the other device of the pair is the weaker; the flip TGs shorted (MN_FA, MP_FA, MN_FB, MP_FB) are
caught at tt only (not traced).

Every case gave a result (no simulation failed). The misses, by cause (each fault's result is in
``build/coverage/results.md`` of the run; ``make coverage`` runs them again):

- **One half of a transmission gate open** (drain, gate or source of one device of TG1-TG5 in the CMFB and of the
  sampling, bottom-plate, flip and VCMI-side mux TGs in the sampler: 78 misses). The other device still conducts: the
  switch is slower and its range narrower, but at tt the held step, the common mode, VCTRL's window and its
  recovery stay inside the self-test's windows. A self-test at one corner cannot see a speed fault of this kind;
  of the sampler's, twelve are caught at ss_cold or ff_hot (one device of each bottom-plate and flip TG, above).
- **The normal-mode input path** (both devices of MXA_IN and MXB_IN, every fault: 16 misses). The self-test ties
  the input to VCMI, so the input-side mux devices carry nothing while it runs; a short of the VCMI-side devices
  (MXA_CM, MXB_CM) ties the input to VCMI, which is where the test puts it (4 misses). A test of the input path
  needs a known input, which the product's self-test has not.
- **The CMFB's capacitors and hold-side switches** (CCMP or CCMN open or shorted, TG3 and TG4 shorted: 8 misses).
  The other capacitor runs the loop (as open_ccm above); a shorted TG3 or TG4 holds one capacitor's control plate
  at VCMI, which in track ties VCTRL towards VCMI only through the other switch: VCTRL still leaves the window
  when kicked (it floats in hold) and comes back.
- **The INN side's sampling TG shorted** (MN_SB, MP_SB drain to source: 2 misses at tt). The INP side's (MN_SA,
  MP_SA) are caught at tt, and both sides' at ss_cold and ff_hot; why the two sides differ at tt was not traced.
- **The neutralising capacitors open** (CNA, CNB: 2 misses): they cancel part of the gain error that the
  inverters' gate-drain capacitance brings (doc/failures.md, 19); at tt the held step stays inside the size window
  without one of them.
- **The PMOS VCR shorted** (MVP drain to source: 1 miss): VP sits at VDD and the NMOS VCR alone regulates the
  stack; at tt the gain and the common mode stay inside the windows.

The sampler's logic (the three re-latch flops, each a master and a slave of an input TG, an inverter, a feedback
inverter and a feedback TG; the Ct drivers' NAND gates and inverters; the TSQ gate and its buffer) at tt, on
f9d0d2a (``scripts/selftest_coverage.sh --cases sampler --corners tt``, in two parts on two and three cores; every
case gave a result): 94 of 264 detected. The 170 misses, by cause:

- **A flop's feedback inverter or feedback TG open** (72 misses). At 50 MS/s each flop's node is rewritten every
  cycle and holds its level on its own capacitance for a phase, so a flop without its keeper still works at speed.
  A test at a slow clock (or of the supply current) would see it; the self-test runs at the product's clock.
- **One device of a flop's input TG open** (36 misses). The other device still passes the level, which the
  inverter after it restores.
- **One side of a flop's inverter open** (12 misses): the node the inverter drives holds the level it needs in
  the sequence, or reaches it through the keeper; the other side's opens are caught.
- **One parallel p device of a NAND open** (15 misses: NA, NB, and the TSQ gate's TSB and TSB2): the other p
  device pulls the output up, more slowly; a speed fault that a function test at one corner does not see.
- **The TSQ gate's n path** (MN_TSQ drain, gate or source open: 3 misses): TSQ falls only when TEST falls, after
  DONE; the self-test never asks it to fall (the test-exit bench does, outside the self-test).
- **Shorts** (32 misses): 27 across flop devices, the NANDs' series n devices (2), the TSQ gate's n devices (2)
  and its p output device (1); not traced one by one (a short across a device whose node holds the level the
  sequence needs, or a transparent master covered by its slave, would pass).

At ss_cold (the same design and script, eight jobs): 104 of 264, 108 caught at one of the two corners at least. At
ss_cold the n device of a flop's input TG open is caught in four of the six flop halves (the p device alone passes
the level too slowly at -40 C and 1.62 V), and both n and p shorts of FPM4; the opens of the TSTEP flop's inverters
FTS2 (n, drain or source) and FTM2 (p, drain or source) are caught at tt only (not traced). The logic at ff_hot
(264 cases) was not run (machine time; pending selftest_coverage_corners).

