# Review table

One row per finding of the plan's design review (the review's own section names: ordinary operation O, limits
and mode changes L, budgets B), and the cases of the second review. Each row names the test or run that answers
it and its result, or the later part of the work that will, and why. Runs are `signoff sim signoff/guash.toml
BENCH --corner C` on the schematic netlists unless said; the figures of the last whole run are in the README's
table of results.

| finding | what answers it | result now |
|---|---|---|
| O1 VCTRL a copy of VCMI, not a loop variable | guash_cmfb: VCTRL is a charge-shared state, no switch ties it to a fixed voltage; `startup` shows VCTRL converging over cycles (settle_cycles) and, after cycle 120, a held signal of each polarity (alive_gain_err_pct, alive_ocm_mv) | start-up converges and the circuit is alive at every corner (table of results). Self-test coverage (`make coverage`, tt, results below): FAIL for VCTRL shorted to VSS; listed misses: VCTRL shorted to VCMI and one CMFB capacitor open both still PASS (pending `selftest_coverage`) |
| O2 test step and strobe not tied to the analog phases | guash_sampler re-latches TSTEP at P2's rise and drives the test capacitor with TSTQ and not P1E; guash_selftest samples on P2E and fires the latches in the next track (CKS = P1 and STRBEN) | `selftest` at tt: PASS then DONE in 10 cycles. The figures the review asks beside it (Ct edge minus P1E fall, held step against Ct*VDD/Cs, sampled latch inputs against live values) are not printed yet: pending `selftest_timing_figures` |
| O3 (L2) the ac bench had no DC operating point | `ac`: transient to 40 ns into a stretched hold, bench-only DC fixtures (source through 1 GH, switched in after the transient), op compared with the transient (op_err_mv <= 2 or the post fails), double-injection probes at the amplifier outputs | op_err_mv <= 0.5 mV at all five corners; the check refused an op taken 8.5 ns into a hold at ss_cold (52.5 mV), see failures 6. The A0 cross-check against the transient's held values (within 1 dB) is not printed yet: pending `ac_a0_crosscheck` |
| O4 polarity not stated | polarity table in guash_sampler, guash_amp and guash_th; `tran` reports the signed gain; the measurement's test with OUTP/OUTN swapped reads a gain of -0.97 and a gain error over 190 % (tests/test_measure.py) | signed gain positive at every corner (`tran`). A dead amplifier (no bias current) gives FAIL, and so does an inverted step (`make coverage`); an amplifier with only its PMOS half working (gain 0.78) still PASSes: listed miss |
| O5 start-up final value inside the judged interval | scripts/guash_measure.py settle_cycles: cycles from the ramp's end, final value the mean of cycles 100-119 checked against 80-99 within 0.1 % | unit tests: tau = 15 cycles reads 53 +- 1, tau = 3 reads 11 +- 1, a short or drifting trace fails (tests/test_measure.py) |
| L1 PMOS half starves at ss_cold | live VCTRL free to move below VDD/2 (0.75 V at ss_cold, `ac`); VCMI = 0.47 VDD; `tran` prints the VCR drops (vcr_p_drop_mv, vcr_n_drop_mv) and the output CM error; settling at ss_cold | settle at ss_cold within the limit after failures 2 and 3 (table of results); `ac` prints each stack device's Vgs - Vt and Vds (doc/sizing.md: at ss_cold MN1 41 mV, MP1 157 mV of overdrive). The sf crossing belongs to the corner work: pending `crossings`. Start-up from all nodes at 0 V (so VCTRL = 0) at ss_cold and ff_cold: `startup` at every corner |
| L3 latches judged live nodes at their reset edge | sampled latch inputs with matched capacitors (failures 4); strobe in the next track; the sequencer counts a non-complementary or unknown Q/QB as FAIL (seq bench case 3: QA at VDD/2 gives FAIL, no X) | `seq` at all five corners: FAIL for a stuck and an unresolved latch, `seq_x` = 0. Selftest at ff_cold, ff_hot, ss_cold: in the whole run (table of results); latch input difference at the strobe not printed yet: pending `selftest_timing_figures` |
| L4 entering and leaving TEST timed by the sequencer's clock | step applied at P2's rise, withdrawn with P1E high; TSEL re-latched at P2's rise; reset asserts at once and releases through two flops | the test-exit bench (TEST dropped at six points of the period) is not built: pending `test_exit_bench` |
| L5 a fixed window cannot pass every good part and fail a stuck VCTRL | live VCTRL (O1); window 0.40-0.87 VDD from the spread of VCTRL over the corners (0.75-1.27 V, `ac`) | `make coverage`: VCTRL at VSS gives FAIL; VCTRL shorted to VCMI gives PASS at tt, where the amplifier still works with it (listed miss, pending `selftest_coverage`: a live-VCTRL check is the next step) |
| B1 A0, beta and speed with Cs <= 300 fF | joint sizing from the gm/Id bench (doc/sizing.md); Cs = 0.52 pF a side; `ac` prints gain_db, beta, f_unity_mhz | A0 >= 32.2 dB at every corner; beta 0.46-0.53; loop unity gain 179 MHz at ss_cold (beta*GBW just under the 180 MHz budget, settling met) |
| B2 TGs at mid-rail barely conduct at 1.62 V | switch bench (`switch`, make sizing) at the slow corners; lvt PMOS in every analog TG (failures 2) | <= 375 ohm over VCMI +- 0.25 V at ss_cold; track tau estimate 0.45 ns against the 0.3 ns budget: pending `track_tau_budget` |
| B3 settling left out slewing; read near P2's fall | `tran` prints slew_v_per_ns, read_margin_ns and p2_width_ns; `clkgen` prints the clock budget figures | read margin >= 1.2 ns at every corner run (tran); P2 >= 9.45 ns (clkgen) |
| B4 gain error on small-signal A0 | `tran` measures gain_err_pct large-signal, both polarities, with the real hold CM | within 6 % at every corner (table of results). The DC transfer bench (gain at 0 and +-0.25 V a side) comes with the model: pending `model` |
| B5 CI time not planned | benches start from set states, short mismatch samples, the fault aimed at the ac bench | the whole run's wall time on 8 and on 2 cores is in the README |
| Second review, case 1: start-up row passes in a dead state | `startup` holds a known input of each polarity after cycle 120; own rows `startup_alive_gain` (within 6 %) and `startup_alive_cm` (within 30 mV) | fixed; the measurement's tests include a dead circuit (no gain, CM at a rail) and an inverting one |

## Self-test coverage run

`make coverage` (scripts/selftest_coverage.sh) at tt on the schematic netlists: one copy of the project per case,
the broken ones made by the deliberate test patches in tests/faults/selftest_*.patch, each through the
`selftest` bench. It is outside CI; a miss is listed here and in signoff/pending, and fails nothing.

| case | expected | pass_ok | done_seen | VCTRL at TEST (mV) | result |
|---|---|---|---|---|---|
| good | PASS | 1 | 1 | 958.23 | as expected |
| dead_amp (both VCRs off) | FAIL | 0 | 1 | 941.74 | as expected |
| inverted_step | FAIL | 0 | 1 | 958.23 | as expected |
| nmos_vcr_off | FAIL | 1 | 1 | 1095.3 | miss |
| no_step | FAIL | 0 | 1 | 958.22 | as expected |
| open_ccm (one of two) | FAIL | 1 | 1 | 952.31 | miss |
| vctrl_at_vcmi (1 ohm short) | FAIL | 1 | 1 | 846.57 | miss |
| vctrl_at_vss (1 ohm short) | FAIL | 0 | 1 | 0.00026 | as expected |

The misses: with the NMOS VCR off the amplifier still holds the step with a gain of 0.78 (`tran` on that copy:
gain error 22 %, output CM 0.62 V high), above the size check's half-step threshold, and the self-test has no
common-mode check; one open CMFB capacitor leaves the other to run the loop; VCTRL shorted to VCMI moves the
trip point but the amplifier still works at tt. The coverage at the other corners and mismatch samples is not
run yet.
