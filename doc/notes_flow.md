# The sequencer through the stock OpenROAD flow

`flow/run.sh` takes `rtl/guash_seq.sv` (module `guash_seq`) through the kit's stock OpenROAD-flow-scripts in
`$FLOW_HOME` on sky130hd: synthesis (Yosys, slang front end), floorplan, placement, clock tree, global and
detailed routing, fill, the final report with extracted parasitics, the GDS and the flow's KLayout DRC
(`make finish drc`). It then prints `violations = N` and `worst_slack_ns = X` from the flow's reports
(`scripts/flow_figures.py`, tested in `tests/test_flow_figures.py` on the hand-written reports in
`tests/cases/flow_run/`). Run it with `make flow`, or as the command bench `flow` of `signoff/guash.toml`
(rows flow_violations and flow_slack). The flow works in `$SIGNOFF_DIR/orfs`, or `build/flow_run/orfs` when
run by hand, with a HOME of its own there; nothing is copied from `$FLOW_HOME` into the project. A failed
step or an unreadable report ends the script with a non-zero exit and no figure.

## Settings (flow/config.mk)

- `CORNERS = slow fast`. The kit's sky130_fd_sc_hd Liberty has no view at 1.62 V, 1.98 V or 125 C.
  Slow is ss, 1.60 V, -40 C: at 1.60 V the cold view is the slower one. On the first routed layout, a
  separate OpenSTA session (outside the flow, same SDC and SPEF) gave a setup slack of 5.03 ns with it
  and 5.73 ns with ss, 1.60 V, 100 C. Fast is ff, 1.95 V, -40 C, the least hold slack of the kit's 1.95 V
  views (0.163 ns against 0.175 ns at 100 C, same session).
- `HOLD_SLACK_MARGIN = SETUP_SLACK_MARGIN = 0.1` ns. `SKIP_CTS_REPAIR_TIMING = 1`, and
  `flow/post_cts.tcl` (POST_CTS_TCL) instead sets `::clock_tree_built`, reads the SDC again (passed as
  `GUASH_SDC`, because SDC_FILE is unset by then), propagates the clock, repairs with the flow's
  `repair_timing_helper` and legalises.
- The tie cell `conb_1` gets one site of padding on each side before each legalisation (`flow/pad_tie.tcl`:
  PRE_DETAIL_PLACE, PRE_CTS, PRE_GLOBAL_ROUTE and in post_cts.tcl), because beside some cells it breaks
  npc.2. The synthesised sequencer has two of them. On the global-route database both had at least one free
  site on each side.
- `CORE_UTILIZATION = 30`, `PLACE_DENSITY = 0.55`: about 100 cells, and a die wide enough for the met4 and
  met5 straps (27 um pitch).
- `POST_FINAL_REPORT_TCL = flow/corner_slack.tcl` writes `6_corner_slack.rpt`: the worst setup (max) and
  hold (min) slack at each corner, on the routed design with the SPEF and the SDC's derates. OpenSTA
  counts recovery in max and removal in min. The script checks these figures against the flow's own
  worst-slack metrics (6_report.json) and fails if they disagree by more than 2 ps.

## Constraints (flow/constraint.sdc)

Only `ckd` and `test` are named. Every other input is taken as a latch output and every output as a drive
to the analog blocks, so the port change in progress (sel replaced by sel_cm, sel_sz and kick) needs no
edit.

- ckd is 50 MHz. Setup uncertainty is 0.2 ns and hold uncertainty 0.05 ns. Both are assumed, not
  measured from the clock generator.
- 5 % derate on cell and net delays, early 0.95 and late 1.05, at both corners. It is in effect in the
  final report: the same session without it gave 5.11 / 0.169 ns for slow setup / fast hold, against
  4.94 / 0.159 ns with it.
- The latch outputs have a maximum input delay of 12 ns: they settle in the track half and are read at
  the next ckd rise. Their minimum is 10 ns, because the latches are strobed only in track, which starts
  10 ns into the period.
- Outputs must arrive by 10 ns, before the strobe in the next track (max output delay 10 ns), and must
  not change before the launching edge (min output delay 0). The load is 30 fF on each output. Every
  input, ckd included, is driven by an `inv_2`.
- test is asynchronous. It gets an input delay of 0 only so that no input is left unconstrained. It is
  then bounded by `set_max_delay -ignore_clock_latency 20` and given `set_false_path -hold`.

## Results

`signoff sim signoff/guash.toml flow --corner tt --out build/flow` at commit a471ed9 (the bench has no corners;
tt is only the row's label), routed layout, extracted parasitics, slow and fast Liberty corners:

| figure | value |
|---|---|
| violations (routing DRC, antenna, KLayout DRC of the GDS, max slew/cap/fanout, setup/hold endpoints) | 0 |
| worst_slack_ns | 0.1585 (hold, fast: sync1 to sync2) |
| setup slack, slow / fast | 4.9381 / 7.1786 ns (worst setup path: qbn at 12 ns to fail_q) |
| hold slack, slow / fast | 0.6074 / 0.1585 ns |
| die | 51.265 x 51.265 um (2628 um2), core 2255 um2, cells 41 % of the core |
| instances (fill excluded) | 104: 18 flops, 38 logic, 4 inverters, 13 buffers from the flow's repair, 3 clock buffers, 28 taps |
| run time | 65 s for the flow in that run, 66 s for the whole bench (65-71 s over the runs made here); OpenROAD on 2 threads |

The flow is deterministic here: a clean clone with an empty HOME (`bash flow/run.sh`) gave the same
figures. In a trial clone whose RTL had sel replaced by sel_cm, sel_sz and kick (edited there, not
committed), the same script and SDC gave violations = 0 and worst_slack_ns = 0.1639, with
51.775 x 51.775 um and 108 instances. The three new outputs took the output constraints.

## Not done

- signoff's own timing, DRC and LVS checks of a digital block (a configuration of kind block) are not run
  on this layout. The figures are the flow's own, from its reports.
- The flow's `make lvs` is not run here.
- No corner at 1.62 V, 1.98 V or 125 C: the kit has no Liberty there.
- The clock uncertainty, the 30 fF loads and the inv_2 drivers are assumptions. They should be replaced by
  the clock generator's and the sampler's figures once the sequencer's wrapper is characterised.
