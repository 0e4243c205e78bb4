# Design failures

Each failure met while building GUASH, with its cause and fix. Figures name the run that showed them (all on
the schematic netlists, `signoff sim signoff/guash.toml BENCH --corner C`). The block notes
(`doc/notes_clkgen.md`, `doc/notes_latch.md`, `doc/notes_seq.md`) hold the blocks' own failures in more
detail; the main ones are repeated here.

## Whole circuit

1. **Hold common mode 27 mV above VCMI at tt; the CMFB's fixed point follows VCTRL.** `tran` at tt (first
   sizing: inverters 8/0.8 n, 16/0.8 p; VCRs 60/0.35 p, 8/0.35 n) read `ocm_err_mv` = +26.7 with VCTRL at
   1.07 V. Cause: the switched-capacitor CMFB is passive, so its fixed point is VCTRL - VCMI = Vo_track -
   Vo_hold; the track output sits near VCTRL and the hold error is roughly (VCTRL - VCMI)/(A*beta) plus charge
   injection. With the inverters' own trip point above VCMI, VCTRL settled 0.22 V above VCMI. Fix: re-ratioed
   inverters and a narrower PMOS VCR, so that the inverters' trip point with VCTRL = VCMI sits at VCMI; VCTRL -
   VCMI fell to +0.04 V at tt and the hold error to -15 mV (`ac`, tt, `op_ocm_err_mv`).
2. **Gain 0.77 and settling error 2.5 % at ss_cold.** `tran` at ss_cold: the top plate reached only 79 % of the
   input step by the end of track. Cause: the transmission gates' regular pfet_01v8 is nearly off above VCMI at
   1.62 V, -40 C (4.4-6.2 kohm in the switch bench) while the lvt nfet is off there too; the mux and sampling
   TGs in series never finished tracking, and the flip TG left a slow tail in hold. Fix: every analog TG's PMOS
   is pfet_01v8_lvt (L = 0.35); the static mux is made wide. Switch bench at ss_cold: <= 375 ohm over VCMI
   +- 0.25 V. After the fix: gain error 2.7 %.
3. **Settling error 0.37 % at ss_cold** (limit 0.2 %), after fix 2. `tran` at ss_cold showed a clean
   exponential with tau ~ 1.5 ns. Cause: too little gm at ss_cold (the self-biased stack runs on ~60 uA there)
   and the pfet's low f_T (0.34 GHz at L = 0.8, Vds 0.4 V, gm/Id = 12, `gmid` at tt). Fix: NMOS at L = 0.5 (f_T 4.5 GHz)
   carries the gm, inverters and VCR scaled up 1.5x (18/0.5 n, 24/0.8 p, PMOS VCR 45/0.35). Loop unity gain at
   ss_cold 117 -> 179 MHz (`ac`); settling error 0.046 % (`tran`, ss_cold, scratch run of the same netlist).
4. **Self-test judged VCTRL out of its window in one mismatch sample.** `selftest --samples 10` at tt, sample
   7: latch A read VCTRL < VTHL with VCTRL at 0.88 V and VTHL at 0.72 V. Cause: the latch's kickback dragged the
   VCTRL sampling node (20 fF) from 0.88 V to 0.61 V during evaluation, while its other input, VTHL, was a stiff
   50 ohm source: the kickback, common mode by design, became differential through unequal impedances. Fix:
   every latch input has its own sampling capacitor, matched in pairs; the mux now chooses what each capacitor
   samples instead of switching the latch inputs. The size check's shift is enabled only in the step phase.
   After the fix: PASS at tt (the mismatch run is in the table of results).

5. **Hold common mode -36 mV at ff_hot** (the architecture's budget is +-30 mV at every corner; the own row
   `startup_alive_cm` caught it in the first whole run: -36.0 mV at ff_hot). `tran` over the corners read +15
   (ss_cold) to -36 mV (ff_hot). Cause: the bottom-plate TG (20/0.15 n, 80/0.35 p) left the PMOS's channel
   charge on AIN when P1E opened; with the PMOS's overdrive growing towards the fast corners, the injected charge
   moved the hold common mode down by a corner-dependent amount, on top of the passive CMFB's (VCTRL -
   VCMI)/(A*beta). Attempts (`tran` at ss_cold, tt, ff_hot on scratch copies of the same netlist):
   A, VCMI 0.48 VDD: -22 mV at tt, -44 mV at ff_hot, worse. B, bottom TG 40 n / 40 p: +32 to +35 mV everywhere
   (the spread collapsed, so injection dominates), but 6.3 % of gain error at ff_hot from the signal-dependent
   split of the larger NMOS charge. D, 25 n / 70 p: +20, -4, -28.5 mV (and -14 mV ff_cold), gain error <= 4.1 %.
   C, 30 n / 60 p: +25, +8, -12.6 mV (ff_cold +2.8, ss_hot +7.6), gain error <= 5.0 %. Fix: C, for margin on
   both sides of the common-mode budget.

## Benches and measurements

6. **`ac` at ss_cold refused its operating point (52.5 mV off the transient).** The op was taken 8.5 ns into a
   hold, where ss_cold was still settling; with AIP and AIN held, the amplifier's open-loop gain magnified the
   residual. The 2 mV check caught it. Fix: the transient ends 40 ns into a stretched hold. After the fix:
   0.03 mV at ss_cold, <= 0.5 mV at every corner.
7. **`tran` found only one stretched hold.** The last hold ran to the end of the record without a P2 fall, so
   the measurement could not pair it. Fix: the clock rises again at 400 ns and the record runs to 410 ns.
8. **The phase margin read 89 deg for a loop that is positive feedback at DC.** Found by its own test (a
   single-pole loop with T(0) = -100): the margin was 180 - |phase at crossover|, which loses where the phase
   started. Fix: the margin is 180 + the phase lost from the lowest frequency to the crossover, less 180 where
   T is negative at the lowest frequency. On GUASH's loops the figure moved by 0.06 deg (ac at tt).
9. **A test of the start-up measure failed on its own design.** A 5 % excursion at cycle 90 also moved the mean
   of cycles 80-99 by 0.25 %, which the drift check rightly refuses. Fix: the test uses a 1.5 % excursion, which
   leaves the 1 % band and stays inside the 0.1 % agreement.
10. **`make coverage` exited 0 with misses in its table.** The table was written inside `{ ... } | tee`, so the
   status the loop set stayed in the pipe's subshell. Found by reading the script. Fix: the table goes to its
   file first, then is printed, and the script exits with its status. `make coverage` at tt after the fix (commit
   d68799a): the same table, three listed misses, exit status 1 (the run is outside CI).

## Blocks (from the block notes)

11. **Clock generator:** four gate stages from P1 to P2 gave lead plus non-overlap of 0.97 ns at ss_cold with
   large drivers; the latch NAND now drives the P2 pair directly (2 stages). Asymmetric drivers doubled the skew
   spread over temperature; replaced by symmetric ones. Open: pair skew 71 ps at ss_cold (budget 60 ps) and
   0.5-0.9 ns edges, which the 0.35 mW budget forces for the loads it was sized for.
12. **Latch:** no decision within 2.4 ns at an input common mode of 0.55 V at tt: the lvt pair is near
   threshold there. The self-test's comparisons sit at 0.7 V or higher; open: 11.9 ns at 0.55 V, ss_cold.
13. **Sequencer:** the 0.3/0.7 VDD band on CKD made every edge 0 -> X -> 1, two rising edges in Verilog, and the
   sequence ran twice as fast; CKD and TEST now have one threshold at VDD/2. A latch output stuck at VDD/2
   passed through two buffer inverters as a clean level; the bridges now read the pins themselves.

## Corners, mismatch and the drawn core

Runs here are `signoff sim ... --schematic` (the core's schematic netlist, before its redrawing) unless said;
the crossings are `signoff sim benches/crossings.toml BENCH --corner C`.

14. **Gain spread 4.46 dB over the five corners** (goal 3 dB): 36.45 dB at ss_cold, 31.99 dB at ff_hot (`ac`).
   Cause: the self-biased stack fixes the trip point, not the current (70 -> 511 uA); the PMOS inverter device
   ran at gm/Id 3.2 at ff_hot against 10.4 at ss_cold (`stack`, the sizing run of this work), so its gm/gds fell
   from 49 to 23. The VCRs cannot take the extra headroom: each is a triode resistor whose gate drive grows with
   the corner. Searched outside the project with an amplifier-only deck (ideal CM loop, ten corners and
   crossings, A0 from gm/gds, the full-scale A0 from a DC sweep), then on the whole circuit. Attempt 1: MN 64/0.27,
   MP 28/0.85, MVP 40/0.38, MVN 11/0.3 (a wide, short NMOS whose gds is DIBL-dominated, so its gm/gds moves little
   with inversion; a longer PMOS). Spread 2.83 dB (32.11-34.94 dB, `ac`, five corners), but see 15. Attempt 2
   added the neutralising capacitors (15) and failed on speed (16). Attempt 3: MN 56/0.27, MP 40/0.85,
   neutralising capacitors 3.0 x 3.0 um: spread 2.59 dB (32.10-34.69 dB, `ac`, five corners, schematic), the
   loop's unity gain at ss_cold 178 -> 206 MHz. Kept, after the drawn core (16, 19): MP 48/0.85 and 3.4 x 3.4 um
   neutralising units: spread 2.65 dB (32.16-34.81 dB), unity gain 181 MHz at ss_cold, the full-scale A0 within
   0.97 dB of ac's at ff_hot (whole run at bb32adf, extracted).
15. **Gain error 6.3 % at tt and 7.6 % at ff_hot** (limit 6 %) with attempt 1 (`tran`, tt and ff_hot). Cause:
   the inverters' gate-drain capacitance (about 20 fF a side with 92 um of device width) sits in parallel with
   Cs: it holds the track's charge and gives back none of the sample, a gain error of Cgd/Cs on top of
   1/(A*beta). Found by the held +-FS values of `ac` (500 mV in, 470 mV out, with only 9 mV on the summing
   nodes). Fix: a 3 x 3 um MIM from each summing node to the other inverter's output, whose charge cancels
   Cgd's; gain error 2.3 % at tt and 3.9 % at ff_hot with 3.3 x 3.3 um units (`tran`).
16. **Settling error 0.21 % at the sf crossing** (1.62 V, -40 C; limit 0.2 %) with attempt 2 (`tran` at
   sf_cold_lv, crossings). Cause: with the wide NMOS the loop had to throttle the NMOS through its VCR (216 mV
   across MVN there) to meet the weak PMOS at the trip point; the stack ran on 45 uA. Fix: MP 28 -> 40 um, so the
   PMOS side meets the NMOS with less drop: 60 uA, settling 0.076 % (`tran`, sf_cold_lv, schematic). On the
   extracted core the same sizes gave 0.123 % (the wiring adds 66 fF to each summing node); MP 44 um 0.100 %,
   MP 48 um 0.083 % (kept; `tran` at sf_cold_lv, extracted).
17. **Hold common mode -37 mV at ff_hot** (row +-30 mV; margin goal +-20 mV) with attempt 3 (`ac` op). Cause: the
   hold common mode is the charge left on the summing nodes by the switches (e = -q/Cs), plus (VCTRL -
   VCMI)/(A*beta): the old stack's VCTRL sat 0.33 V above VCMI at ff_hot, whose term (+37 mV) had hidden the
   injection there. Each lever moves ff_hot about twice as much as ss_cold (1.98 V against 1.62 V of gate
   drive), so the two ends stay about 54 mV apart. Tried (`ac` op, ss_cold / ff_hot): bottom-plate TG 50/60
   +46/-2 mV; 30/90 +26/-50; CMFB TG1-TG2 p 2 -> 1 um +30/-28; TG3-TG4 p 2 -> 1 um +29/-35; all four at 0.42 um
   +31/-20; CMFB capacitors doubled +31/-20 (no effect: the loop's state is not the source). Kept: the four CMFB
   p devices at 1/0.35 (0.42 um did not fit the drawn TG rows, 20) and, on the extracted core with MP 48 um, the
   bottom-plate TG 33/60: +19.6 / -19.0 mV with full-scale signals in `tran` (whole run at bb32adf, extracted,
   ss_cold / ff_hot). The corners meet the +-20 mV margin; two crossings do not (+26.0 mV at ss with low
   passives, +22.1 mV at fs, 1.62 V, -40 C; doc/sizing.md): pending `hold_cm_margin`. Next lever: a dummy-switch pair on the summing nodes, clocked
   opposite, or a bottom-plate switch whose charge does not grow with VDD.
18. **Offset sigma 3.23 mV against the 2 mV goal and the 3 mV stretch row** (`offset --samples 30`, tt, whole run
   at bb32adf, extracted; 3.03 mV before the resize, schematic). With MP 40 um it was 2.39 mV on the schematic
   and 2.73 mV extracted. The Pelgrom budget (doc/sizing.md) shows why: the amplifier's input offset reaches the
   held output multiplied by 1 + Cp/Cs = 1.7, where Cp is mostly the inverters' own gate capacitance (three
   quarters of it the PMOS's), which grows with the widths that the spread and the slow crossings' settling
   asked for; the wiring adds 66 fF. Attempt 1 was the resize of 14. Attempts 2 and 3 (scratch copies outside
   the project, `signoff sim ... offset --samples 30`, `ac`, `tran`, extracted, from commit 09a9bd9): 2, a shorter,
   narrower PMOS (40/0.7) to cut its gate capacitance: 2.75 mV, spread 2.64 dB, ff_hot gain 31.2 dB (1.2 dB over
   the row), sf settling 0.042 %; 3, that and a wider NMOS (80/0.27): 2.61 mV, but the gain error at ff_hot rose
   to 5.96 % (the larger Cgd outruns the neutralising units). Each 10 % off the input offset costs about as much
   in Cp/Cs, so 2 mV is out of reach of sizing alone in this architecture; an offset-storing track phase would
   be the change. Pending `offset_sigma_goal` and the stretch row with 3.23 mV (2.61 mV the best figure, which
   breaks the gain-error margin). Attempt 2 is the best next candidate for the stack as a whole (lower offset,
   faster at the sf crossing) and is not taken here, for want of the full corner and crossing runs.
19. **Gain error 5.24 % at ff_hot on the extracted core** (margin goal 5 %; 3.9 % on the schematic), with
   3.0 x 3.0 um neutralising units (`tran`, five corners, extracted). Cause: the drawn core adds 3.5 fF a side
   of coupling from each summing node to its own inverter's output (inside the longer fingers and the gate
   channel), which acts as more gate-drain capacitance. Fix: 3.4 x 3.4 um units (about 5 fF more each): 2.5 %
   at tt, 1.1 % at ss_cold, 4.4 % at ff_hot (`tran`, extracted).
20. **The drawing script failed on a 0.42 um TG finger.** `make layout` stopped ("can't use empty string as
   operand"): the script told a device's source/drain contacts from its gate contact by height (> 0.4 um), and a
   0.42 um finger's strip is as short as a gate's. Fix: each contact is classified by the layer under it
   (diffusion or poly contact). The 0.42 um p devices then broke met1/met2 spacing in the TG rows, whose vias sit
   0.21 um either side of the strip's centre; the p devices of TG1-TG4 are 1/0.35 um instead (the row
   procedure is unchanged).
21. **Drawing the core: DRC and LVS failures met** (`signoff run signoff/guash_core.toml`, each fixed before
   the next run): the VCRs drawn five times too wide (the generator's `w` is one finger's width); n-well
   spacing between the TG p devices' own wells (one n-well over the p column); met2 and met1 spacing of via pads
   across neighbouring lines (pads along the lines, gate pads wide and flat); wide-metal3 spacing of the taps
   beside the dummy plates and wide-metal4 spacing of a via4 pad in the CMFB quad's first 4.8 um gap (5.2 um);
   capm within 1.34 um of unrelated metal3 at three line ends (moved 1.6 um away); a lone metal3 pad under the
   minimum area; MVN's gate via on an empty spot (a Tcl variable reused between the two VCRs); BP and BN split
   (a net line on the wrong side of the TG column; the row procedure now stops with an error there); clock
   lines trimmed short of the gate vias (spans taken from the vias). The core netlist did not depend on the amp
   and CMFB schematics in the Makefile, so a stale netlist kept the estimated wire loads (dependency added).
22. **The self-test failed five good parts in ten at the sf crossing** (1.62 V, -40 C; `make selftest-mismatch`,
   extracted): VCTRL settled at 645-650 mV, 0.398 VDD, against the window's low edge VTHL = 0.40 VDD (648 mV).
   Cause: the resized stack moved VCTRL down at the slow, cold end (the wide NMOS is throttled through MVN there),
   and the window was set from the first stack's spread (0.463-0.641 VDD). Fix: VTHL = 0.35 VDD (bench
   reference and datasheet); VCTRL spans 0.40-0.59 VDD over the corners and crossings, so the edge keeps 78 mV at
   1.62 V against the latch's offset and VCTRL's spread over mismatch (6 mV). After the fix: PASS in every
   sample at sf_cold_lv and fs_hot_hv; kept as the row selftest_mismatch_sf_cold_lv of signoff/guash_crossings.toml.
23. **The size check passed a step below its low edge** (first cut of the two-edged size window, `selftest`, tt,
   whole circuit): latch A's input read -25 mV at the strobe and QA stayed high. Cause: the size offset was a step
   on the lower plate of one sampling capacitor, driven through a 1/0.15 + 2/0.15 um TG from the reference; when
   the latch fired, its kickback moved that plate 80 mV (the other input's plate sat hard on VSS), so the latch
   saw +30 mV. Fix: every lower plate of a latch's pair goes through an equal switch at the strobe (4/0.15 um),
   on the same node.
24. **An undecided latch read as the previous decision** (ss_cold, same cut with the offset subtracted instead of
   added): the shifted input sat at 0.55 V, the n-input StrongARM took 9 ns to decide, and its SR latch still
   held the last judgement when the sequencer read it, so a failing step passed. Cause: a down-shift put the
   latch's common mode where its input pair barely conducts at 1.62 V, -40 C. Fix: the offset is added on the
   OUTN side (a up-shift; the latch inputs stay near 0.9-1.1 V); the selftest bench prints the slowest decision
   (latch_resolve_ns, 0.10-0.50 ns over the corners).
25. **The sampling capacitors did not follow OUTP at ss_cold** (CAP 90 mV short of 0.96 V at the end of the hold):
   1/0.15 n lvt + 2/0.15 p (regular) TGs, both devices near their threshold at 0.96 V and 1.62 V, -40 C. First fix,
   2/0.15 n lvt + 4/0.35 p lvt TGs: they followed, but the larger lvt devices' charge and capacitance made the
   divider a = C/(C + parasitics) run from 0.41 (ff_hot) to 0.68 (ss_cold), and the size edges from 46 % to 77 %
   of the nominal step. Fix: 1/0.15 n lvt + 1/0.35 p lvt TGs and 6 x 6 um sampling capacitors: the edges the
   latches saw lie within +-3 % of their mean over the slow, typical and fast corners.
26. **The model's DC fit read a sign-dependent term** (residuals of +-0.26 mV alternating with the level at
   ss_cold). Cause: the sampled input was read at P1E's fall, where the pins carry the sampler's kick through the
   50 ohm sources (+1.2 mV differential at ss_cold, +2.25 mV at tt). Fix: the model bench reads it 0.5 ns
   earlier; the residual fell to 37 uV (doc/notes_model.md, 1).
27. **The model's hold started at the clock's fall** and ran one grid step into the next track (its first smoke
   test). Cause: a race between the model's 10 ps time grid and its clock-edge blocks. Fix: a hold starts only
   after a fall seen since the last rise, and settling runs only while CLK is low.
28. **Track time constants of 0.058 and 0.170 ns at +-0.25 V (ss_cold)** in the model bench, against 0.23-0.62
   ns at the other levels. Cause: the small test step sat on the slow tail of the full-swing transition that
   began the track. Fix: a regular cycle before each stretched one.
29. **One pole could not follow the hold's settling** (fitted over the tail it gave 2.5 times the circuit's
   error at ss_cold, by hand from the fitted numbers). Fix: a main pole plus a slow part, each fitted on its own
   window (23 % of the step at 1.24 ns at ss_cold).
30. **The model flattered the circuit's SFDR by 0.35 dB at ss_cold** with a quadratic tracking term (fit
   residual 130 ps). Fix: a quartic fit (74 ps); the model now reads 0.5 dB below the transistors.
31. **Logic bench: every good part read FAIL (no step).** Cause: the bench's amplifier-fault scale was set by an
   `always @(part)` block that never ran before the first change of `part`, so the scale stayed 0. Fix: it starts
   at the good part's values.
32. **Logic bench: the step read 0 at its strobe.** Cause: the behavioural latches sampled at CLK's rise, the
   instant the model leaves the hold. Fix: they sample at CKD's fall, 0.3 ns before the track, as the real
   latches do on P2E.
33. **Logic bench: removing the common-mode or window judgement from PASS went unseen.** Cause: every part of
   the coverage list that fails those also fails the size or recovery judgement. Fix: two more parts (VCTRL
   settled at 0.55 V; output common mode 0.3 V high), each caught by one judgement alone.
34. **The flow's slow corner was first taken hot** (ss, 1.60 V, 100 C). At 1.60 V the cold view is slower (setup
   slack 5.03 ns cold against 5.73 ns hot on the same routed layout). Fix: slow corner ss, 1.60 V, -40 C
   (flow/config.mk); the rows were met either way.
35. **Three measurement bugs found by their tests.** The step-edge figure measured from the P1E fall before the
   edge, so an edge ahead of P1E's fall read about +19.7 ns (fix: from the P1E fall before the size hold's P2
   rise); a failed fault injection emptied the netlist (the file was opened for writing first; fix: write only a
   complete result); a coverage table without its separator row lost its first case (fix: the separator is
   checked).
36. **ac rejected its operating point at ss_hot (2.24 mV) and ff_hot (7.61 mV)** after the self-test rework, and
   settling at ff_hot rose from 5e-5 % to 0.013 % (tran, extracted). Cause: the kick device, a single pfet_01v8
   2/0.15 um from VDD to the floating VCTRL, leaked about 60 nA at 125 C: VCTRL rose 13 mV in a 51 ns hold at
   ff_hot. Fix: two 6/0.5 um devices in series (op within 1.55 mV at every corner). A first stack of 2/0.5 um
   devices left VCTRL at 1.30 V in the kick cycle at ss_cold, inside the window, and failed a good part.
37. **Every self-test run at the crossings read half the test step** (make selftest-mismatch, the first run after
   the sampler's TSEL gate was added). Cause: the new NAND was placed at the coordinates of an existing inverter
   in the schematic, so their pins' labels merged nets (TSEL with TSQB); xschem stopped with status 10 but left
   the wrong netlist behind, and the runs took it. Fix: the devices moved to free coordinates; the crossing runs
   were made again.
38. **The test-exit deck hung after its first case.** Cause: one deck ran seven transients with `alterparam` and
   `reset`, and the sequencer's co-simulation does not survive a reset (ngspice: "mismatched XSPICE/co-simulator
   input counts: 6/0"). Fix: one transient a run, the drop time swept with `signoff sim --at`, and the reference
   is the same inputs held before TEST acted.
39. **TEST dropped in the track after the step's hold spoiled the next held output by 19.6 %** (test_exit, tt).
   Cause: TSEL reached the input mux only at the next P2 rise, so the first track after TEST fell still sampled
   VCMI. Fix: TSQ = TSQI and TSEL: the mux follows TSEL's fall at once (its rise still waits for a hold); after
   the fix every drop point reads within 0.01 % at tt.
40. **The first single-fault coverage run mixed two runs' cases** (38 of 76 cases with "device already exists"
   and a fault on a fault). Cause: the run was stopped with `pkill -f` on its output folder's name, which its
   xargs workers' command lines do not hold; they kept injecting into the folder that the restarted run had just
   made anew. Fix: the run and its workers stopped as one process group, and the cases run again in a fresh folder
   (the results in doc/design_review.rst are from that run alone).
41. **The model read 5.8 dB more SFDR than the transistors near Nyquist at ss_cold after the sampler's resize**
   (60.5 against 54.7 dBc, HD5). Cause: the tracking term used the step's tail time constant, smoothed by a
   quartic; the sampling path is not one pole (the pin behind 50 ohm, the mux's node, the plate), and for a sine
   the plate trails the source by the first moment of its step response (0.123-0.458 ns at ss_cold against the
   tail's 0.197-0.460 ns). A table of the tail points alone still read 4.1 dB above. Fix: per-side tables of the
   measured lag at the nine levels, interpolated linearly in the model: 56.5 against 54.7 dBc at ss_cold, 65.6
   against 65.4 dBc at tt (32 samples; doc/notes_model.md).
42. **The sampler's switches set the SFDR near Nyquist at ss_cold: 44.6 dBc** (make nyquist, extracted core). Cause:
   the sampling TG and the mux peak at 375 and 187 ohm about 75 mV above VCMI, where both devices are weak at
   1.62 V, -40 C; the even part of the track time constant gives HD3. Fix (attempt 2 of 3, doc/notes_track.md):
   sampling n 20 -> 70 um and the mux's input-path p 160 -> 480 um: 54.7 dBc. A 60 um n alone left HD5 at 51.1
   dBc; a 120 um sampling p broke the clock generator's power and timing budgets for no gain.

43. **The model still read 1.8 dB above the transistors near Nyquist at ss_cold** with the lag table (56.5 against
   54.7 dBc, HD5). Cause: the lags come from 5 mV steps at rest; on a large signal, crossing the levels 50-100 mV
   above VCMI leaves the plate a memory of a few ns (up to 0.9 mV, depending on the direction of travel) that the
   small steps do not show; the sampling instant and the hold's charge were ruled out (the missing HD5 and HD7
   are on the plates before P1E falls). Fix: a ramp correction in the model (per side and level, a lag dL and an
   even term dQ in the input's slope), measured by model_dc on full-scale up and down ramps at the sine's
   steepest slope, less the model's own tracker on the same ramps: 0.69 dB above at ss_cold, 0.15 dB at tt
   (doc/notes_model.md); the rest stays pending (model_nyquist_margin).
44. **The model's tracker replica in the fit script ran 10 ps off the model on a sine.** Cause: the model bench
   updates its sine on the model's own 10 ps grid, so the model reads the input one step late. Fix: the replica
   takes the input of the step before; a test holds the model's delay against the replica within 0.5 ps.
45. **The latches' sampled inputs read 19-38 mV from their live sources** (selftest, five corners, extracted core;
   design review O2 asks 2 mV). Cause: each sampling TG leaves a voltage-dependent charge on its 76 fF capacitor
   as it opens (-7.6 mV at 0.69 V to +25.3 mV at 1.91 V at ff_hot), and a latch's two inputs sample different
   voltages. Fix (attempt 3 of 3, doc/notes_selftest_o2.md): dummy switches on each capacitor, turned on after the
   TGs open, n 0.75/0.15 and p 0.5/0.35 um lvt: 2.6-7.2 mV. Half-size dummies (0.5/0.5) left 3.9-9.0 mV, as the
   opening n leaves more than half its charge on the capacitor; 0.7 um dummies overshot to 12.5 mV at ff_hot. The
   size window re-placed by its rule (fszl 0.215, fszh 0.283). The rest is set by the kick judgement: at ff_hot
   VCTRL falls 5.6 mV between the live read and the sample through the off p lvt switches on its net.
46. **A larger neutralising Cn brought the held test step within 10 % but the inner loop near 1 at ss_cold**
   (`tran ac selftest`, five corners, extracted core, scratch copies; doc/notes_selftest_o2.md, 3). Cn 3.4 -> 3.7 um
   put the step at -9.72 % at ff_hot (from -10.42 %), but ac's beta at ss_cold rose from 1.75 to 8.53 (the
   cross-coupled inner loop about 0.94); at 3.6 um the inner loop was about 0.86 and one of ten mismatch samples at
   ff_hot read -10.01 %, with less margin on the offset (2.89 mV against 2.79) and a0_crosscheck. Cause: the step's
   deficit is largest at ff_hot, the over-cancellation at ss_cold, so a fixed MIM cannot serve both; the extracted
   AIN-TA coupling (26.4 fF) is mostly the Cs units' own edge (23.5 fF), not wiring. Fix: none kept (Cn 3.4 um).
   Open: a neutralisation that tracks the input devices' Cgd over the corners.
47. **The split Cs array's first draw failed DRC** (capm.11 in Magic, 32 places; capm.2b_a in KLayout, 8). Cause:
   to give TA1 the same neighbour below as TB1 has above (the VSS shield, 0.6 um), the top dummy row was moved up
   to 0.6 um under TA1; a MIM's capm must keep 1.34 um from other metal3 (KLayout: 1.2 um from its bottom plate).
   Fix: the dummy plates back 1.35 um under TA1, and the shield 1.35 um over TB1 to match (0.75 um more height).
48. **The cross-coupled inner loop exceeds 1 in the non-overlap gap** (`inner_loop`, schematic, five corners and
   sf_cold_lv, doc/sizing.md): L = 1.75 at ss_cold, 1.37 at ss_hot, 1.20 at sf_cold_lv, 0.99 at tt, against the
   row's 0.8 (0.52 and 0.39 at ff_cold and ff_hot). Cause: the neutralising Cn (3.4 um, over-cancelling the
   input devices' Cgd by 10-15 fF except at ff) meets, in the gap, summing nodes that have lost Cs's load (TA
   floats), at an inverter gain of 50. The earlier 0.70 was an estimate for the hold. No latch was seen in a 10 ns
   stopped gap, and the gap lasts 0.37-0.74 ns. The scratch runs put the balance near a 2.6 um side at tt, and the
   held test step (46) pulls the other way, so Cn stays. Fix: the CMFB's output equaliser TG5 is driven by not P2
   instead of P1, so it also shorts the outputs in both non-overlap gaps, where the loop lives: L = 0.13 at
   ss_cold (inner_loop, schematic; was 1.52 with the split sampler). The core's layout changed its gate stubs
   (LVS and the core's gain row pass).
49. **Sub-ADC: a late decision reached DP at the start of the next track** (subadc bench, tt, first cut; a
   comparator fired after the deadline in hold 6 and DP pulsed high for 0.4 ns after P2 fell). Cause: the
   deadline window WIN was P2B delayed by a symmetric chain, so it reopened 0.6 ns after P2 fell, before P1E
   rose and CK fell to reset the comparator: the domino's stack saw WIN and the late SET together. Fix: an
   asymmetric chain; WIN falls through short devices (the deadline, 0.37-0.82 ns after P2 rises) and reopens
   through 0.42/1.5 um devices about 2 ns after P2 falls, 0.9 ns (tt) after CK has fallen (doc/notes_subadc.md).
50. **Sub-ADC: the deadline came 1.0 ns after P2 rose at tt** (first asymmetric chain), at the 1 ns limit with
   slower corners to come. Cause: the slow devices' gates (0.42/1.5 um) load the fast path's nodes, and the fast
   devices were 0.42/0.5. Fix: fast devices 0.42/0.15: 0.54 ns at tt, 0.37-0.82 ns over the five corners.
51. **Sub-ADC: even full-scale decisions came after P2 rose** (0.68 ns after P1E fell at tt, P2 0.57 ns).
   Cause: CK was NOR(P1E, not EN) and two inverters: the NOR's series p pulls up only once P1E is far down its
   0.5 ns edge, and the output NOR (EN gating) added a series p. Fix: CK = not NAND(P1EB, ENL) (a series n that
   trips early on P1EB's rise) and a plain output inverter, EN gating moved to the window and the domino's
   precharge: full-scale decisions 0.39-0.88 ns after P1E falls, within 0.05 ns of P2's rise at every corner.
52. **Sub-ADC: EN rising in a hold fired the comparators on stale samples** (first function run: with EN low
   through the track the cells had not tracked; the upper comparator fired on a held +FS while the input was
   -FS). Only the deadline kept it out there; had EN risen before the deadline, a stale D would have been
   applied. Fix: EN latched while P1E is high, so an EN change acts at the next track.
53. **Sub-ADC: the sampling cells tracked up to 27 % slower than the main path at ss_cold** (subadc_tau; 4-14 %
   at tt) with the switches scaled by k alone. Cause: the scaled n devices are narrow (2.6-5.5 um against the
   main path's 8-10 um fingers), and at ss_cold such an n conducts up to 35 % less per um (bottom replica at
   VCMI); the cell's MIM also sits higher in the cap corner than four 8 x 8 um units. Fix: n devices 25-55 %
   above k: cell/main 0.98-1.01 at tt, 1.05-1.11 at ss_cold.
54. **tran_mdac's first schedule read the residue while VCTRL was still settling** (schematic, first cut): cycles
   2-3 read a held common mode of -127 mV at ff_cold and a settling error of 0.49 %, from VCTRL's start value of
   0.6 VDD. Fix: four warm-up cycles before the first read and the start value 0.46 VDD, near where the residue
   mode settles (0.44-0.48 VDD).
55. **The residue mode's held common mode doubled without cancellation** (tran_mdac, schematic): +64 mV at
   ss_cold and -47 mV at ff_hot against +-30 mV, as the review predicted (M3): the bottom-plate TGs' channel charge
   divides by Cf alone. Fix: dummy n and p devices on each summing node, on only in the residue configuration and
   clocked against P1E; swept to n 12 / p 24 um (+16 to -4 mV over the corners, schematic; doc/notes_mdac.md).
   A first size, n 8 / p 15, left +42 mV at ss_cold.
56. **The residue mode settled to 0.45 % of its own final value at ss_cold** (tran_mdac, schematic, no lever;
   goal 0.4 %): beta halves and so does the loop's unity frequency (tau 1.7 ns). Fix: the second VCR pair on the
   stack nodes with MODE high (guash_vcr2): 0.15 % at ss_cold, 0.41 % at the sf crossing (schematic).
57. **The second VCR pair's gate TGs leaked into VCTRL in the T/H mode at ff_hot** (tran, schematic and
   extracted): VCTRL rose 37 mV and the held common mode went from -23 to -70 mV, the gain error from 4.1 to
   6.2 % (over the 6 % row). Cause: lvt TGs between VCTRL and a gate held at a rail, off with Vgs = 0 at 125 C.
   Fix: regular-Vt n pass gates only (hard off with Vgs = -VCTRL on the p side): -22.5 mV and 4.85 % (extracted).
58. **The sub-ADC's sampling cells kicked the input pins into the main sample at ff_hot** (tran_mdac, extracted
   core, with the sub-ADC): the pins moved by about 1.5 % of the input 0.1 ns after P1E's 50 % point, and the DAC
   step read 1.7 % under G*VR/2 against the source (0.983; the pins read at P1E hid it). Cause: the cells' TGs
   open on the same P1E as the main bottom plate and send their channel charge back through the mux replicas;
   at ff_hot Cs had not frozen its sample yet. Fix: the cells sample on P1E and P1EB delayed by two inverters,
   and the strobe follows; dac_ratio 0.998 at ff_hot and ss_cold. tran_mdac now reads the sampled input at the
   bench's source, ahead of the 50 ohm.
59. **core_ac judged the non-overlap gap, not the hold, at its operating point** (once TG5 followed not P2, the
   core's gain row read 6-12.6 dB). Cause: its clock phases are behavioural sources of pulses, whose DC values are
   their values at t = 0, both phases low; with TG5 on P1 that state and the hold gave the same gain. Fix: a
   bench-only DC source holds P1 low and P2 high from the operating point on, as the deck's comment said: 34.53 dB
   at tt again.
60. **A deck's `.if (mode == 1)` broke under the sign-off header** (ac with MODE high, first try): ngspice stopped
   with "Undefined parameter [rrdl]" in the kit's resistor models. Fix: the probe joints that differ between the
   modes are bench-only resistors whose value is set by `mode` (1 mohm closed, 1 Tohm open).
61. **The sf crossing read 48.1 dBc SFDR near Nyquist** (make nyquist-crossings, 1.62 V, -40 C, extracted core;
   50 dBc asked; 54.3 at ss_cold, 65.9 at tt). Cause: at sf the sampling TG's lvt p carries alone above VCMI and
   its resistance rises all the way to the top of the swing (33 ohm at VCMI, 189 ohm at +0.2 V): a track time
   constant with a large even part, so HD3, already on the plates before P1E falls (48.6 dBc there); the static
   transfer reads 66.9 dBc at 1.6 MHz. Attempts on netlist copies (doc/notes_track.md): the mux's input p 480 ->
   960 um, alone 47.1 dBc and with the wider sampling p 50.2; the mux's input n 40 -> 80 um with the wider
   sampling p 48.2 (the mux's own peak at VCMI had been cancelling part of the rise); the sampling p at 1.5 times
   50.25. Fix (attempt A, reported to the lead, not applied here): the sampling p at twice its width (MP_SA1,
   MP_SA2, MP_SB1, MP_SB2 80 um, nf 4): 51.5 dBc at sf_cold_lv, 51.5 at ss_cold, 59.1 at tt, 57.4 at ff_hot;
   +24 uW of clock power at tt; on the clock generator's own bench with the P1B load raised to match it breaks
   the power (0.408 mW at tt), lead-plus-non-overlap (1.51 ns) and read-margin (0.11 ns at ss_cold) budgets, so
   the P1B driver must grow with it.
62. **VCMI at VDD/2 misses the settling row, and the held common mode at ff_hot misses at 0.47 VDD** (make
   vcmi-range, extracted core, residue-mode circuit at 64d5f5b). Settling: 0.381 % at ss_cold and 0.490 % at
   ff_hot at 0.50 VDD, 0.250 and 0.280 % at 0.49 (row 0.2 %). Cause: a higher VCMI takes the PMOS side's headroom
   (VDD - VCMI - abs(Vtp)): at ss_cold the PMOS VCR's drop falls from 53 to 34 mV and the stack current from 102
   to 80 uA, and the hold settles more slowly. Below 0.46 VDD the held common mode at ss_cold leaves +-30 mV
   (+35.5 mV after start-up at 0.44), as the NMOS side's headroom shrinks. At ff_hot the held common mode reads
   -68.9 mV at 0.47 VDD (tran; -19.0 mV in the whole run at 73f69bd, before the residue mode), -26.7 mV at 0.44;
   its cause, found later, was the second VCR pair's leaking gate switches (57, mended in aa30843: -22.5 mV at
   0.47 VDD). Fix: none for the range (no redesign asked). The range stated first, 0.46-0.48 VDD, was set at
   ss_cold alone; on the mended circuit the held common mode at ff_hot fails the row at 0.48 VDD (about -35 mV,
   a review's run), so the range is 0.46-0.47 VDD.
63. **ac's track operating point did not converge at ss, 1.98 V, -40 C** (the ac bench at that crossing, first
   run for the gain spread over the whole range, extracted core): gmin and source stepping both failed and
   ngspice's transient op landed 441 mV from the transient (the outputs 0.49 V below VCMI), so the post stopped on
   its own 2 mV check before it printed gain_db. The same deck converged when run on two threads: from ngspice's
   own start the Newton iteration is marginal there, with nodes held only by the switches' leakage. Fix: nodesets
   on OUTP, OUTN, AIP, AIN, VP and VN at the transient's values at t_trk (alterparam and reset before the track
   op); the op lies 0.04 mV from the transient. The check stays. The hold op, from ngspice's own start, had also
   latched the sampler's TSEL flop high (the self-test configuration) at every corner: nodesets now start the
   three re-latch flops and the self-test latches in their normal-mode states (0.03 mV less at ss_hot).
64. **Open-loop gain spread 3.28 dB over the specification's whole range** (ac of signoff/guash_crossings.toml,
   extracted core, nominal parts): 35.30 dB at ss, 1.98 V, -40 C and 32.02 dB at ff, 1.62 V, 125 C against the
   3 dB spread (2.64 dB at the five locked corners, which pair slow transistors only with 1.62 V and fast ones
   only with 1.98 V). Cause: at the slow, cold end the NMOS's gm/gds rises with the drain voltage that a higher
   supply gives it (60.4 against 56.0 at 1.62 V, amplifier alone); at the fast, hot end the PMOS sits in strong
   inversion (gm/Id 3.6-4.6) with about abs(Vtp) - 0.25 V of drain margin at the top of the swing, and its gm/gds
   (25.5-26.1) sets A0. Searched on an amplifier-only deck outside the project (the kit's models, an ideal
   common-mode loop, the seven corners, some 260 size sets), then on the whole circuit. Attempts, none kept:
   - A: MP 48/1.2 and MN 84/0.3 (amplifier alone 2.75 dB; MP 40/1.2: 2.83 dB): settling 0.29 % at ss_cold
     (0.43 % with MP 40/1.2; 0.056 % before, schematic core) and the hold common mode -34.7 mV at ff_hot
     (-22.6 mV before).
   - B: MP 48/1.0 (or 56/1.0) and MN 84/0.3 (amplifier alone 2.93 and 2.85 dB): gain error 5.48 % (5.67 %) at
     ff_hot on the schematic core against 4.18 % before, the wider NMOS's gate-drain capacitance past the
     neutralising MIMs; settling 0.128 % at ss_cold.
   - C: the PMOS inverter devices' bodies (their own n-well) on VDD instead of VP, no size change (commit
     f463e02; the layout's n-tap rail over the PMOS row on VDD, guash_core.toml PASS). The PMOS VCR's drop
     (0.24 V at ff_hot, 0.05 V at ss_cold) back-biases them most at the fast, hot end: spread 2.85 dB (35.28 dB
     at ss 1.98 V -40 C, 32.43 dB at ff 1.62 V 125 C, 32.49 dB at ff_hot), a0_check 0.78 dB at ff_hot, gain error
     4.53 %, offset sigma 3.04 mV, SFDR at the sf crossing 48.11 dBc, whole power 0.868 mW at tt. The back-bias
     also cut the slow corners' stack current by about 6 %: the clean-clone CI run at f463e02 failed
     settle_sf_cold_lv (0.214 % against 0.2 %; guash.toml itself was OPEN, its locked spread 2.30 dB). On the way,
     ac's hold op at ss_hot first lay 2.02 mV from its transient (2 mV check; 1.66 mV on the kept circuit): the
     switches' leakage at 125 C from nodes that float in the hold. Holding the self-test's four sampled-input
     capacitors at their transient values took 0.5 mV off but moved the hold common-mode loop's margin at the hot
     corners from 97 to 54 deg, so it was not kept; the flops' nodesets (63) brought it to 1.99 mV.
   - D: C with the PMOS VCR at 48/0.38 (6 fingers; from 40) to give the current back (signoff sim of
     signoff/guash_crossings.toml's tran and ac at eight corners): settling 0.174 % at the sf crossing and
     0.090 % at ss_cold, gain error 4.57 % at ff_hot, the hold common mode -19.1 mV at ff_hot, whole power
     0.916 mW at tt, A0 32.40 dB at ff 1.62 V 125 C and 32.45 dB at ff_hot; but at ss, 1.98 V, -40 C the ac
     bench's track operating point no longer converged (551 mV from the transient, with the nodesets of 63, more
     nodesets on the sub-ADC's and sampler's nodes, or a higher iteration limit and more gmin and source steps),
     so the spread was not read there, and no time was left for a whole run.
   The circuit stays as it was (bodies on VP, MVP 40/0.38); the spread is pending with 3.28 dB. D is the lead:
   its track op at that corner needs a start that converges (for example the track state reached by a DC sweep
   of the clock level from the hold op).
