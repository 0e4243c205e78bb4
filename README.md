# GUASH

GUASH is a fully differential 50 MS/s switched-capacitor front end with a production self-test, in SKY130
(1.62-1.98 V, -40 to 125 C, no bias generator, no trim), for the 7-bit pipelined ADC in the link monitor of an
optical transceiver. One core serves two modes, chosen by the static pin MODE:

- **MODE low: track-and-hold.** It samples a 1.0 Vpp differential input about VCMI on 0.54 pF a side, drives
  300 fF a side, and settles to 0.2 % of its final value within the 8.5 ns hold phase:
  OUTP - OUTN = +(INP - INN) sampled.
- **MODE high: the pipeline's first residue amplifier**, a 1.5-bit x2 MDAC stage that samples the input directly.
  Two comparators (the sub-ADC) decide D = DP - DN in {-1, 0, +1} at +-VR/4, and the held residue is
  OUTP - OUTN = 2*(INP - INN) - D*VR, VR = VRP - VRN = 0.5 V. Each Cs is split into two equal halves: Cf flips to
  its output, Cd goes to VRP, VCMI or VRN by D. Its gain G and DAC step are corrected by the pipeline's
  calibration; the rows judge what calibration cannot remove: the residue's nonlinearity at the read, G within
  1.8-2.0, the DAC step against G, and the held common mode.

Its amplifier is two CMOS inverters (nfet_01v8_lvt, pfet_01v8_lvt) between a shared PMOS and a shared NMOS
voltage-controlled resistor. The switched-capacitor common-mode loop drives both VCR gates through VCTRL, so the
inverters' trip point follows VCMI over corners and the gain is the inverters' gm/gds. With MODE high a second
VCR pair joins the first (more current for the halved feedback factor). On TEST, a SystemVerilog sequencer (run
in ngspice through d_cosim) ties the input to VCMI and judges VCTRL against a window, the held output common
mode, and a symmetric test step against a two-edged size window; it then kicks VCTRL to VDD for one cycle and
judges that it leaves the window and comes back, and raises PASS or FAIL, then DONE. While the self-test runs,
the sampler uses the track-and-hold configuration whatever MODE says.

The core (amplifier, common-mode loop, sampling and neutralising capacitors) is drawn in Magic, and every bench
of `signoff/guash.toml` simulates its extracted layout (capacitance); the sampler, sub-ADC, second VCR pair,
clock generator and self-test are schematics. A real-number SystemVerilog model (`model/guash_th.sv`, the
track-and-hold mode) takes its parameters from block runs at each corner; the sequencer has a self-checking
bench around that model, an Icarus reset test and a routed layout from the kit's stock OpenROAD flow. The
datasheet is `doc/datasheet.md`. `signoff/pending` lists each figure not met and each part not built, with its
reason.

## Block diagram

```
 VCMI ─50Ω─────────────┬──────────────────────────┬──────────────────────────────────────────┐
 INP ─50Ω─┬─► guash_sampler                       │ guash_core (drawn)                       │
 INN ─50Ω─┤   input mux (or VCMI in the test),    │  guash_amp: 2 inverters between shared   │
          │   sampling and bottom-plate TGs,      │  VCRs (stack nodes VP, VN), on VCTRL     │
 VRP ─50Ω─┼─► flip TGs; DAC TGs on TA2/TB2 ──────►│  guash_cmfb: 2x2 MIM + 5 TGs    ── VCTRL │
 VRN ─50Ω─┼─►  (VRP / VCMI / VRN by D);           │  Cs = Cf (TA1, TB1) + Cd (TA2, TB2), Cn  │
 MODE ────┼─►  summing-node dummies; Ct, driver ─►│  summing nodes AIP, AIN                  ├─► OUTP, OUTN
          │      │ MDC          ▲ DP, DN          └───────────────────┬──────────────────────┘   300 fF a side
          │      ▼              │                    guash_vcr2: 2nd VCR pair on VP, VN (MODE high)
          └─► guash_subadc: 2 four-input StrongARMs on sampled replicas of the input path,
 VTP ─50Ω───► return to zero in every track, deadline in the hold ──────────────────────────► DP, DN (20 fF)
 VTN ─50Ω───►
 CLK ─50Ω───► guash_clkgen ──► P1 P1E P2 P2E (+ complements), CKD ──► every block
 VTHL VTHH VCML VCMH VSZL VSZH ──► guash_selftest (2 StrongARM latches on sampling capacitors; KICK) ◄── VCTRL, OUTP, OUTN
 TEST ─50Ω───► guash_seq (rtl/guash_seq.sv in d_cosim) ◄── QA QAN QB QBN
                 └─► TSEL TSTEP STRBEN SELCM SELSZ KICK ──► sampler, self-test ;   PASS FAIL DONE (20 fF)
```

Files: leaves in `xschem/` (guash_core with guash_amp and guash_cmfb, guash_sampler, guash_subadc, guash_vcr2,
guash_clkgen, guash_latch, guash_selftest), levels above in `spice/` (guash_th, the sequencer's wrapper
guash_seq), the core's drawing script in `layout/`, the sequencer in `rtl/`, the model in `model/`, the
sequencer's flow in `flow/`, benches in `benches/`, measurements, fits and plots in `scripts/` (tested in
`tests/`), the sign-off configurations in `signoff/`, and documents in `doc/`: datasheet.md, sizing.md (the
sizing, the mismatch budget and the crossings), notes_mdac.md (the residue mode), notes_subadc.md (its
sub-ADC), failures.md, design_review.rst (with the self-test's coverage), layout.md and the block notes
(notes_model.md, notes_seq.md, notes_flow.md, notes_clkgen.md, notes_latch.md).

## Results

<!-- results:begin -->
Generated by `scripts/results_table.py` from `signoff run signoff/guash.toml`, run by `.ci/run` in a clean clone with an empty HOME at commit c235d88 on 2026-12-27 (8 cores). Its one open item is on the pending list: the inner loop's run at ff_hot with MODE high, whose operating point lies 2.86 mV from its transient against the bench's own 2 mV check (guash:spec:inner_loop_gain). Verdict: OPEN.
Status is the sign-off command's own; "From" says which netlist each row's figures came from.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| Whole circuit at typical: held output within 0.2% of its own final value 8.5 ns into the hold | at most 0.2 | 0.00056179 | % | tt | 0.00056179 | 0.00056179 | met on the schematic | extracted guash_core; schematic rest |
| Settling after a full-scale step: error at the end of the 8.5 ns hold, on the extracted core | at most 0.2 | 0.090586 | % | ss_cold | 2.7565e-05 | 0.090586 | met on the schematic | extracted guash_core; schematic rest |
| Closed-loop gain error, untrimmed | at most 6 | 4.8503 | % | ff_hot | 1.3774 | 4.8503 | met on the schematic | extracted guash_core; schematic rest |
| Open-loop differential DC gain, tt | at least 30 | 34.543 | dB | tt | 34.543 | 34.543 | met on the schematic | extracted guash_core; schematic rest |
| Open-loop differential DC gain, ss_cold | at least 30 | 34.812 | dB | ss_cold | 34.812 | 34.812 | met on the schematic | extracted guash_core; schematic rest |
| Open-loop differential DC gain, ss_hot | at least 30 | 33.875 | dB | ss_hot | 33.875 | 33.875 | met on the schematic | extracted guash_core; schematic rest |
| Open-loop differential DC gain, ff_cold | at least 30 | 34.393 | dB | ff_cold | 34.393 | 34.393 | met on the schematic | extracted guash_core; schematic rest |
| Open-loop differential DC gain, ff_hot | at least 30 | 32.172 | dB | ff_hot | 32.172 | 32.172 | met on the schematic | extracted guash_core; schematic rest |
| Phase margin of the hold-phase differential loop | at least 60 | 85.289 | deg | ss_cold | 85.289 | 88.122 | met on the schematic | extracted guash_core; schematic rest |
| Phase margin of the common-mode loop through the CMFB in the hold phase | at least 45 | 95.273 | deg | ss_cold | 95.273 | 97.032 | met on the schematic | extracted guash_core; schematic rest |
| Clock cycles after a 1 us supply ramp from all nodes at 0 V until VCTRL stays within 1% of its final value | at most 20 | 0 | cycles | tt | 0 | 0 | met on the schematic | extracted guash_core; schematic rest |
| Clock cycles from TEST rising, at the settled operating point, to DONE | at most 64 | 17 | cycles | tt | 17 | 17 | met on the schematic | extracted guash_core; schematic rest |
| PASS high and FAIL low when DONE rises (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | extracted guash_core; schematic rest |
| PASS high and FAIL low when DONE rises, in every fixed-seed mismatch sample at typical | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic | extracted guash_core; schematic rest |
| Supply power in normal operation at 50 MS/s | at most 1 | 0.90523 | mW | tt | 0.90523 | 0.90523 | met on the schematic | extracted guash_core; schematic rest |
| Input-referred offset sigma, untrimmed, from the mismatch run at typical | at most 3 | 3.0809 | mV | tt, sigma of 30 samples | 3.0809 | 3.0809 | missed on the schematic (stretch) | extracted guash_core; schematic rest |
| SFDR for a 1 Vpp input near Nyquist, on the model | at least 50 | 55.296 | dBc | ss_cold | 55.296 | 55.296 | met on the schematic (stretch) | model (fitted to extracted guash_core) |
| Model settling error against the extracted core's, in % of full scale | at most 0.1 | 0.0079541 | % | ss_cold | 9.2271e-06 | 0.0079541 | met on the schematic | model against extracted guash_core |
| Failures of the sequencer's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and model |
| Unknown outputs after reset in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| Routing, DRC and antenna violations of the sequencer through the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met | routed sequencer (sky130hd) |
| Worst setup or hold slack of the routed sequencer at the slow and fast corners with a 5% derate | at least 0 | 0.1536 | ns | tt | 0.1536 | 0.1536 | met | routed sequencer (sky130hd) |
| Sub-ADC upper comparator: trip point less +125 mV, mean +- 3 sigma over 30 mismatch samples | at least -62.5, at most 62.5 | 32.501 | mV | tt, 3sigma of 30 samples | -23.084 | 32.501 | met on the schematic | extracted guash_core; schematic rest |
| Sub-ADC: the decision window's deadline after P2 rises | at most 1 | 0.82127 | ns | ss_hot | 0.37064 | 0.82127 | met on the schematic | extracted guash_core; schematic rest |
| Sub-ADC: decisions held from 1 ns after P2 rises, return to zero, late decisions ignored, EN low (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | extracted guash_core; schematic rest |
| Sub-ADC lower comparator: trip point less -125 mV, mean +- 3 sigma over 30 mismatch samples | at least -62.5, at most 62.5 | -29.038 | mV | tt, 3sigma of 30 samples | -29.038 | 26.277 | met on the schematic | extracted guash_core; schematic rest |
| After start-up: signed gain of two held samples of opposite known inputs within 6 % of +1 | at most 6 | 4.857 | % | ff_hot | 1.4641 | 4.857 | met on the schematic | extracted guash_core; schematic rest |
| After start-up: output common mode of those two samples within 30 mV of VCMI | at least -30, at most 30 | -22.356 | mV | ff_hot | -22.356 | 18.34 | met on the schematic | extracted guash_core; schematic rest |
| Phase margin of the track-phase common-mode loop (CMFB capacitors and VCRs), broken at VCTRL at the end of a track | at least 45 | 78.096 | deg | ss_cold | 78.096 | 91.887 | met on the schematic | extracted guash_core; schematic rest |
| A0 from ac against the held full-scale gain of the same deck's transient, in dB | at most 1 | 0.95083 | dB | ff_hot | 0.10957 | 0.95083 | met on the schematic | extracted guash_core; schematic rest |
| Self-test bench: VCTRL's spread over the last five cycles before TEST, relative | at most 1 | 0.069184 | % | ff_hot | 0.0059336 | 0.069184 | met on the schematic | extracted guash_core; schematic rest |
| Residue amplifier at typical: worst deviation of the held residues from the fitted G and DAC step, % of the 1.0 V residue full scale | at most 0.4 | 0.030423 | % | tt | 0.030423 | 0.030423 | met on the schematic | extracted guash_core; schematic rest |
| Residue amplifier: worst deviation of the held residues from the fitted G and DAC step, % of the 1.0 V residue full scale | at most 0.4 | 0.092582 | % | ff_hot | 0.025224 | 0.092582 | met on the schematic | extracted guash_core; schematic rest |
| Residue amplifier: fitted interstage gain G | at least 1.8, at most 2 | 1.8093 |  | ff_hot | 1.8093 | 1.9447 | met on the schematic | extracted guash_core; schematic rest |
| Residue amplifier: fitted DAC step over G*VR/2 | at least 0.99, at most 1.01 | 0.99799 |  | ff_hot | 0.99799 | 1.0007 | met on the schematic | extracted guash_core; schematic rest |
| Residue amplifier: held output common mode less VCMI, worst over the reads | at least -30, at most 30 | -19.061 | mV | ff_cold | -19.061 | 17.851 | met on the schematic | extracted guash_core; schematic rest |
| Residue amplifier: held residue within 0.4 % of its own final value 8.5 ns into the hold (goal) | at most 0.4 | 0.21088 | % | ss_cold | 0.0028316 | 0.21088 | met on the schematic (stretch) | extracted guash_core; schematic rest |
| Self-test with MODE high: PASS high and FAIL low when DONE rises (1 = yes) | at least 1 | 1 |  | tt mode=1 | 1 | 1 | met on the schematic | extracted guash_core; schematic rest |
| Gain of the core's cross-coupled inner loop in the non-overlap gap (the largest magnitude of L over frequency), both modes | at most 0.8 |  |  |  |  |  | not measured | not measured |
<!-- results:end -->

The sign-off command labels a figure "on the schematic" unless every cell of the run is extracted; in these
runs the core is its extraction (the run's `netlists/guash_core.spice`) and the sampler, clock generator and
self-test are schematics, so every row of the table above is judged on the extracted core. The core's own
sign-off (`signoff run signoff/guash_core.toml`: DRC, LVS, extraction, its open-loop gain at the five corners)
is a second configuration, run by the same `make test`.

The design figures behind the rows (gain, margins, hold common mode, VCTRL, VCR drops, stack current and power
by block at each corner), the crossings, the offset budget and the self-test over mismatch samples are in
`doc/sizing.md`; `doc/design_review.rst` maps each design-review finding to its run, `doc/failures.md` lists
the design failures met, and `doc/layout.md` describes the drawn core.

## Using it

| port | what |
|---|---|
| VDD, VSS | 1.62-1.98 V |
| INP, INN | 1.0 Vpp differential (+-0.25 V a side) about VCMI |
| VCMI | 0.47 VDD (bench divider through 50 ohm) |
| MODE | static: low = track-and-hold, high = residue amplifier (takes effect at the next track) |
| VRP, VRN | the DAC's references, VCMI + 0.25 V and VCMI - 0.25 V (VR = 0.5 V); bench: ideal source + 50 ohm each. Each half of Cd (0.27 pF) is charged from VINP to its level once a hold in the residue mode |
| VTP, VTN | the sub-ADC's thresholds, VCMI + 62.5 mV and VCMI - 62.5 mV (+-VR/4 differential); bench: ideal source + 50 ohm each; sampled by the comparators' own cells in the residue mode, idle in the T/H mode |
| CLK | 50 MHz, 0-VDD; high = track, low = hold |
| TEST | low: normal operation; rising: start the self-test (the T/H configuration in either mode) |
| VTHL, VTHH | self-test window for VCTRL: 0.35 VDD and 0.87 VDD |
| VCML, VCMH | self-test window for the held output common mode: 0.41 VDD and 0.53 VDD |
| VSZL, VSZH | self-test size window references: 0.215 VDD and 0.283 VDD (about 84 % and 112 % of the nominal step at the latches) |
| OUTP, OUTN | held output; MODE low: OUTP - OUTN = +(INP - INN) sampled; MODE high: 2*(INP - INN) - (DP - DN)*VR |
| DP, DN | the residue mode's decision (digital, 20 fF): valid from 1 ns after P2 rises (CLK falls) to the end of the hold, 0 in every track; a decision later than the deadline (0.4-0.8 ns after P2 rises) is ignored (D = 0); they report the D applied; both 0 with MODE low |
| PASS, FAIL, DONE | self-test flags, held until TEST falls |

## Commands

- `make` builds the netlists and the sequencer, then runs the main track-and-hold bench (`tran`) at tt and
  prints the settling error.
- `make test` is what CI runs. It runs the project's own tests (the measurements' tests and the sequencer's
  Icarus reset test), then `signoff run` whole on each configuration in `signoff/` (the drawn core, then the
  whole circuit).
- `make layout` draws the core (build/layout/), `make layout-png` redraws doc/guash_core_layout.png.
- `make sizing` runs the gm/Id and switch benches at the slow and fast corners; the `stack` bench
  (`signoff sim signoff/guash.toml stack --corner C --schematic`) prints the amplifier's operating point.
- `make crossings` and `make selftest-mismatch` run the crossings of the specification's ranges and the
  self-test over ten mismatch samples at every corner and crossing (outside CI; doc/sizing.md).
- `make coverage` runs the self-test against its listed faults and every single-device fault of the
  amplifier, the CMFB and the sampler (outside CI; doc/design_review.rst).
- `make test-exit` drops TEST at six points of a period (outside CI), `make nyquist` runs a full-scale sine near
  Nyquist on the transistors (outside CI; doc/notes_model.md), `make nyquist-crossings` the same at the crossings
  and `make vcmi-range` the track-and-hold's benches over the VCMI fraction (outside CI; doc/sizing.md).
- `make inner-loop`, `make kick-exit` and `make input-cm` (outside CI; `REVIEW_FLAGS=--schematic` for the core's
  schematic) run the core's inner loop in the non-overlap gap (doc/sizing.md), leaving TEST in the kick cycle and
  the input's common mode (doc/datasheet.md).
- The residue mode's benches are rows of `signoff/guash.toml`: `tran_mdac` (its held residues at the five
  corners), `subadc` (the sub-ADC's function and deadline at the five corners) and `subadc_trip` (its trip points
  by bisection over 30 mismatch samples), `selftest` with MODE high at tt; `inner_loop` in both modes.
  `make mdac-loops` runs the mode's own loops and start-up (`ac`, `startup` with MODE high, the rows of
  `benches/mdac_loops.toml`; outside CI for time) and `make subadc-dyn` its decisions near Nyquist on the whole
  circuit (outside CI; doc/notes_subadc.md).
- `make logic` runs the sequencer's self-checking bench around the model and its reset test; `make flow` takes
  the sequencer through the stock OpenROAD flow (both also command benches of signoff/guash.toml).
- `make plots` redraws the datasheet's curves from a run's records (`PLOT_RUN=build/signoff/guash/spec`).

The project needs `signoff`, the sign-off command installed on this machine. It judges the circuit: it runs the
benches at the locked corners and mismatch samples, holds each figure to the specification, and plants the
faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list. The project also needs ngspice (with d_cosim and Icarus's ivlng), xschem
with the SKY130 kit under PDK_ROOT, Magic (the core is drawn and extracted), Icarus Verilog, OpenROAD and Yosys
with the stock OpenROAD flow scripts in FLOW_HOME (the sequencer's flow), and Python 3 with NumPy, matplotlib and pytest
(`.ci/run` installs the Python packages).

## Not met

The track-and-hold's specification is built, and the residue-amplifier mode with its rows. `signoff/pending`,
which CI prints, lists the figures not met with their reasons and best figures, and the parts not built: the
track time constant at ss_cold (0.20-0.46 ns against 0.3 ns; near Nyquist the circuit reads 54.7 dBc), the
core's power budget, the hold common mode's +-20 mV margin, the offset, 3.08 mV sigma against the 3 mV stretch
row and the 2 mV goal, the open-loop gain's spread over the whole supply and temperature range (3.28 dB against
3 dB between ss at 1.98 V, -40 C and ff at 1.62 V, 125 C, signoff/guash_crossings.toml; four attempts), the
full-scale gain at the hot, fast crossings, the clock bench's pair skew (shown harmless), the model's
0.69 dB above the circuit near Nyquist at ss_cold, two self-test figures of the design review (the sampled latch
inputs' 2.6-7.2 mV against 2 mV, the held step 10.42 % under nominal at ff_hot against 10 %), each after three or
more recorded attempts, and a `tool:` row for the sign-off command's label of mixed runs. For the residue mode:
its place in the real-number model (the model is the track-and-hold's), the drawing of the sampler, clock
generator, sub-ADC and second VCR pair (schematics, the next step), its benches at the crossings beyond the sf
one, and the near-Nyquist decision bench (`make subadc-dyn`), which runs outside CI for time. The self-test's
coverage, with every miss and its reason, is in `doc/design_review.rst`.

## CI time

The last clean-clone run (`.ci/run` with an empty HOME, commit c235d88, 8 cores, nothing else running on the
machine) took 77.9 minutes: the project's tests (457 passed), `signoff run signoff/guash.toml` (its rows 3521 s,
SIGNOFF OPEN on its one pending item), `signoff/guash_core.toml` (SIGNOFF PASS) and `signoff/guash_crossings.toml`
(its rows 776 s with the seven ac runs of the gain spread; SIGNOFF OPEN on the pending spread goal). Against the
30 minutes asked this is not met (pending ci_time), and it was not profiled. One `startup` run takes 13-17
minutes of a core and one `tran` about 3.5 on a loaded machine. The residue mode's own loops and start-up already
run outside CI (`make mdac-loops`), as does its near-Nyquist decision bench (`make subadc-dyn`).
