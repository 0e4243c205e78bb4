# GUASH datasheet

Fully differential 50 MS/s track-and-hold and first residue amplifier (1.5-bit x2 MDAC, by the pin MODE) with a
production self-test, SKY130, 1.62-1.98 V, -40 to 125 C.

## What it is

GUASH samples a 1.0 Vpp differential input about a common-mode reference VCMI on 0.54 pF a side and holds it,
flipped around the same capacitors, on a 300 fF load a side. The held output settles to 0.2 % of its final
value within an 8.5 ns hold phase at every corner, with no bias generator and no trim. It is the front end of a
7-bit pipelined ADC.

The amplifier is two CMOS inverters (nfet_01v8_lvt and pfet_01v8_lvt) between a shared PMOS and a shared NMOS
voltage-controlled resistor (VCR). A switched-capacitor common-mode loop drives both VCR gates through one node,
VCTRL, so that the inverters' trip point follows VCMI over process, supply and temperature; the differential
gain is the inverters' own gm/gds. The core (amplifier, common-mode loop, sampling and neutralising
capacitors) is a drawn, extracted leaf; the sampler, clock generator and self-test are schematics.

With MODE high the same core is the pipeline's first residue amplifier, a 1.5-bit x2 MDAC stage that samples
the input directly: each Cs is split into two equal halves, Cf flips to its output and Cd goes to VRP, VCMI or
VRN by the sub-ADC's decision D in {-1, 0, +1} (two comparators at +-VR/4), so that
OUTP - OUTN = 2*(INP - INN) - D*VR with VR = VRP - VRN = 0.5 V; a second VCR pair joins the first for the halved
feedback factor. The decision is on the pins DP and DN (D = DP - DN). The interstage gain G and the DAC step are
calibrated by the pipeline; the residue's nonlinearity, G's range, the DAC step against G and the held common
mode are specified (the residue mode's results below).

On TEST, a SystemVerilog sequencer ties the input to VCMI, judges VCTRL, the held output common mode and the
size of a test step, then kicks VCTRL to VDD for one cycle and judges that it is out of its window and that the
loop brings it back, and raises PASS or FAIL, then DONE. While it runs, the sampler uses the track-and-hold
configuration in either mode.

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

## Pins

| pin | dir | what |
|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V, one supply for every block |
| INP, INN | in | 1.0 Vpp differential (+-0.25 V a side) about VCMI; characterised from 50 ohm a side, 100 ps edges |
| VCMI | in | common-mode reference, 0.47 VDD (a divider of the supply, so that it follows a supply ramp), 50 ohm; range 0.46-0.47 VDD. At 0.48 VDD the held common mode at ff_hot fails the +-30 mV row, settling misses 0.2 % from 0.49 VDD at ss_cold, and below 0.46 VDD the held common mode at ss_cold exceeds +30 mV (make vcmi-range, extracted core; doc/sizing.md) |
| CLK | in | 50 MHz, 50 % duty, 0-VDD; high = track, low = hold |
| TEST | in | low: normal operation, sequencer in reset; rising: start the self-test; must start low at power-up |
| VTHL, VTHH | in | self-test window for VCTRL: 0.35 VDD, 0.87 VDD |
| VCML, VCMH | in | self-test window for the held output common mode: 0.41 VDD, 0.53 VDD (VCMI -+ 0.06 VDD) |
| VSZL, VSZH | in | self-test size window references: 0.215 VDD, 0.283 VDD (edges at 84 % and 112 % of the nominal step) |
| MODE | in | static: low = track-and-hold, high = residue amplifier; a change takes effect at the next track and moves the bias (the second VCR pair), to which VCTRL settles over several cycles (a change of MODE in operation is not characterised; start-up is, in each mode) |
| VRP, VRN | in | the DAC's references, VCMI + 0.25 V and VCMI - 0.25 V; characterised from an ideal source through 50 ohm each. In the residue mode each draws, once a hold, the charge that takes Cd's plates (0.27 pF a side) from the sampled input to its level: up to 0.27 pF x 0.5 V = 0.13 pC a side |
| VTP, VTN | in | the sub-ADC's thresholds, VCMI + 62.5 mV and VCMI - 62.5 mV (+-VR/4 differential), 50 ohm each; sampled in the residue mode by the comparators' own 35 fF cells, idle with MODE low |
| OUTP, OUTN | out | held output; MODE low: OUTP - OUTN = +(INP - INN) sampled; MODE high: 2*(INP - INN) - (DP - DN)*VR, G and the DAC step as below; load 300 fF a side |
| DP, DN | out | the residue mode's decision, D = DP - DN; valid from 1 ns after P2 rises (CLK falls) to the end of the hold, 0 in every track; a decision later than the deadline (0.4-0.8 ns after P2 rises over the corners) is ignored for that hold (D = 0); they report the D applied; both 0 with MODE low; 20 fF |
| PASS, FAIL, DONE | out | self-test flags, held until TEST falls; 20 fF |

All reference pins are fractions of VDD (one resistor string can supply them). Each draws only the charge of
the self-test's sampling capacitors (76 fF) during TEST.

Input common mode. The flip-around hold carries the input's common mode onto the held output: the held common
mode moves by 0.99 (tt), 0.99 (ss_cold) and 0.97 (ff_hot) of the input's common-mode offset from VCMI, on top of
its own offset at zero (+15.2, +31.6 and -23.5 mV). The held common mode stays within +-30 mV of VCMI for an
input common mode of -47 to +14 mV about VCMI at tt, -63 to -2 mV at ss_cold and -7 to +54 mV at ff_hot: at all
three, only -7 to -2 mV. Drive INP and INN about VCMI itself (the next stage's common-mode range sets what a
held offset costs). The gain error stays within 6 % over +-150 mV except at ff_hot with +150 mV (6.6 %). Run:
`signoff sim signoff/guash.toml input_cm --corner tt,ss_cold,ff_hot --schematic -j 1 --out build/h_rep_incm
--at dcm=-150m,-75m,0,75m,150m`, then `scripts/guash_review.py input_cm_sweep build/h_rep_incm/spec tt ss_cold
ff_hot` (`make input-cm REVIEW_FLAGS=--schematic`; branch repairs, the core's schematic while its layout was
redrawn, whose own held common mode at ss_cold, +31.6 mV, is above the extracted core's +19.6 mV; the held CM
taken linear between the runs, 75 mV apart; not run on the extracted core nor at the other corners).

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| clock | | 50 | | MHz |
| input, differential | | 1.0 | | Vpp |
| load a side | | 300 | | fF |

Corners characterised (every row): tt 1.80 V 27 C; ss 1.62 V -40 C and 125 C (resistors and capacitors high);
ff 1.98 V -40 C and 125 C (low). Crossings run once (sf and fs at both ends, ff at low supply and hot, each
passive corner against the opposite MOS corner): doc/sizing.md.

## Results

Every figure below names its run and whether it comes from the model, the schematic or the extracted layout.
"Extracted" rows simulate the drawn core from its extraction (capacitance) with the sampler, clock generator
and self-test as schematics.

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

The sign-off command labels a figure "on the schematic" unless every cell of its run is extracted; in these runs
the core is its extraction and the other blocks are schematics (pending tool_mixed_run_label), which the From
column says. In the same CI run the drawn core's own configuration (DRC with both tools, LVS, capacitance
extraction, its open-loop gain at the five corners; core 125.6 x 82.1 um, 10314 um2) passed, and the crossings'
configuration (settling at sf 1.62 V -40 C, hold common mode at ss with low passives, the self-test over ten
mismatch samples at sf, the open-loop gain at seven corners) met its ten rows and missed its spread goal: 3.28 dB
against 3 dB (pending). The sequencer's routed block (sky130hd, stock OpenROAD flow) is 51.3 um square.

## The residue-amplifier mode (MODE high)

| parameter | what | figure |
|---|---|---|
| transfer | OUTP - OUTN = G*(INP - INN) - D*S, D = DP - DN | G 1.81-1.94, S = G*VR/2 within 0.3 % (five corners) |
| residue's nonlinearity | worst deviation of the held residues at the 8.5 ns read from the fitted G and S, % of the 1.0 V residue full scale | 0.03-0.09 % (limit 0.4 %) |
| held common mode | less VCMI, worst over the reads | -19 to +18 mV (limit +-30 mV) |
| settling | to the own final value at the 8.5 ns read (a goal: its linear part is one gain with G) | 0.21 % at ss_cold, under 0.05 % elsewhere (goal 0.4 %) |
| thresholds | the sub-ADC's trip points, mean +- 3 sigma of 30 mismatch samples at tt, less +-125 mV | upper -23.1..+32.5 mV, lower -29.0..+26.3 mV (limit +-62.5 mV) |
| decisions | DP/DN after P2 rises in the whole circuit: the latest over the reads (2 mV past a threshold) | 0.32 (ff_cold) to 0.67 ns (ss_hot); full-scale ones about 0.25-0.3 ns (subadc_dyn); the deadline 0.37-0.82 ns (subadc) |
| near Nyquist | decisions against the held input rebuilt from the residue, 32 samples of a full-scale sine at 23.4375 MHz | no wrong-side decision at ss_cold and ff_hot (`make subadc-dyn`) |
| power | whole circuit at tt, MODE high | 1.25 mW (the T/H: 0.91 mW) |

Runs: `signoff run signoff/guash.toml` at commit 4a8ab6b's circuit (extracted core; tran_mdac, subadc with its 30
mismatch samples), stopped before its end in this round's development (the whole clean-clone run's figures are in
the results table above); `make subadc-dyn` (doc/notes_subadc.md). The mode's own loops and start-up:
`make mdac-loops` (doc/notes_mdac.md). The gain G is the pipeline's to calibrate (its range 1.8-2.0 is a row);
the smallest, 1.809 at ff_hot, is finite gain at the fast, hot corner.

## Curves

Made by `make plots` (`scripts/guash_plots.py`, drawn with matplotlib) from the records of the run named in each
plot's footer (`.ci/run` at 73f69bd, clean clone; these four PNGs were drawn then by the earlier hand-written
PNG writer, and `make plots` redraws them with matplotlib from a whole run's records).

![Held-output settling at each corner](guash_settling.png)

![Closed-loop gain error and open-loop gain over the corners](guash_gain.png)

![The hold-phase loop's Bode plot](guash_loop_bode.png)

![The model's spectrum near Nyquist at ss_cold](guash_model_spectrum.png)

![The drawn core (Magic, 125.6 x 77.1 um)](guash_core_layout.png)

## The model

`model/guash_th.sv` is a real-number SystemVerilog track-and-hold (Icarus) with the pins CLK, VINP, VINN,
VCMI, VSTEP, VOUTP, VOUTN. Per hold: the sampled input through a level-dependent tracking time constant, a held
transfer GAIN*(x + VOS) + K2*x^2 + K3*x^3, the output common mode VCMI + VOCM, and the settling of a main pole
TAU with a slew limit and a slow part (TAU2, SLOW_FRAC). The `model` command bench fits every parameter at each
corner from transistor runs of the whole circuit (extracted core) and runs the model on the same step; the
locked row model_match holds the model's settling error to the circuit's within 0.1 % of full scale.
Equations, parameters at each corner and the fit's runs: doc/notes_model.md.

The model's parameters at each corner (`signoff sim signoff/guash.toml model --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot`, extracted core; the track figures after the sampler's resize, the others from
the same bench before it, doc/notes_model.md):

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| GAIN (incremental at 0) | 0.9801 | 0.9912 | 0.9856 | 0.9699 | 0.9616 |
| incremental gain at +0.25 V a side | 0.9754 | 0.9884 | 0.9759 | 0.9665 | 0.9484 |
| cubic term at full scale | -0.16 % | -0.095 % | -0.33 % | -0.12 % | -0.46 % |
| VOCM (held CM - VCMI), mV | +9.3 | +20.5 | +12.7 | +1.5 | -16.1 |
| TAU (main pole), ns | 0.374 | 0.608 | 0.516 | 0.454 | 0.399 |
| SLEW, V/ns | 3.22 | 1.21 | 1.56 | 6.18 | 3.62 |
| settle_match_pct (row model_match, at most 0.1) | 0.00004 | 0.0048 | 0.0008 | 0.00003 | 0.00004 |
| sfdr_dbc, 64 samples at 24.2 MHz (stretch row sfdr at ss_cold), lag table | 65.4 | 56.2 | 60.5 | 62.2 | 57.5 |
| the same with the ramp correction (model bench at 4f073f1, doc/notes_model.md) | 65.3 | 55.0 | 60.4 | 62.1 | 57.5 |

The tracking term is a table per side: the sampling plate's measured lag behind the input (the first moment of
its step response) at nine levels over +-0.25 V, interpolated linearly; at ss_cold it runs 0.12-0.46 ns. A ramp
correction adds what the lag leaves out on a large signal (a lag and an even term in the input's slope, per side
and level, measured on full-scale ramps at the sine's steepest slope near Nyquist).

The model against the transistors near Nyquist (`make nyquist`, whole circuit, extracted core, 1.0 Vpp at
23.4375 MHz, 32 held samples): SFDR 54.7 dBc at ss_cold (HD5) and 65.4 dBc at tt on the transistors, 55.4 and
65.5 dBc on the model with the ramp correction: 0.69 dB and 0.15 dB above (pending model_nyquist_margin; the
model bench runs of doc/notes_model.md, at commit 4f073f1's model; without the correction 56.5 and 65.6 dBc). Before
the sampler's resize the circuit read 44.6 dBc at ss_cold (HD3, the tracking of the input switches).

## Self-test

Sequence (CKD edges from TEST rising; CKD rises at every hold's start):

| edge | what |
|---|---|
| 1-2 | reset released through two flops |
| 3 | TSEL: the input on VCMI, the self-test's sampling switches on |
| 7 | window: VCTRL > VTHL (latch A) and VCTRL < VTHH (latch B) |
| 9 | common mode, a hold with no step: OUTP < VCMH and OUTN > VCML |
| 11 | the test step (Ct 60 fF a side, symmetric: 0.2246 VDD differential nominal): OUTP - OUTN above the low edge (A) and below the high edge (B) |
| 12 | KICK: VCTRL driven to VDD for one cycle |
| 13 | VCTRL must read outside the window (a loop tied to VCMI or stuck fails here) |
| 16 | VCTRL must be back inside the window after three tracks |
| 17 | PASS or FAIL, then DONE |

Latches fire in the track after each judged hold on inputs sampled at the hold's end (P2E), so no kickback
reaches VCTRL or the outputs; an undecided or non-complementary latch counts as FAIL.

Thresholds (all fractions of VDD, pins above): the window 0.35-0.87 VDD spans VCTRL's 0.40-0.59 VDD over the
corners and crossings; the common-mode window is VCMI -+ 0.06 VDD against a held common mode within 26 mV of VCMI;
the size edges sit at 81-87 % and 109-115 % of the nominal step as the latches see them over the corners,
against a good part's 89-95 % and a half-dead amplifier's 73 %. Each latch decides within 0.10-0.50 ns of its
strobe (half a phase is 10 ns). Figures and runs: doc/sizing.md ("The self-test's thresholds").

Self-test results (`selftest`, extracted core): PASS and DONE in 17 cycles at the five corners; PASS in all 125 runs of `make selftest-mismatch` (nominal and ten mismatch samples at the five corners, ten
samples at each of the seven crossings, at 55e7f12, before the sampler's resize), the smallest latch input at a
strobe 23.5 mV; again on the circuit with the dummy switches (at 8a940bd-73f69bd): PASS in all 125 runs, the smallest latch input 24.4 mV, the slowest decision 0.66 ns.

Coverage (`make coverage`, schematic, outside CI; doc/design_review.rst): FAIL at tt, ss_cold and ff_hot for a
dead amplifier, the NMOS VCR off (a half-dead amplifier, closed-loop gain 0.78), a missing and an inverted step,
VCTRL tied to VSS and VCTRL tied to VCMI. One CMFB capacitor open passes (the other still runs the loop; struck
from the list, with the reason, in the review). Single-device faults (each device's terminals opened and shorted in
turn): at tt 95.8 % of the amplifier's, 75 % of the core capacitors', 13.6 % of the CMFB's and 16.7 % of the
sampler switches' faults end in FAIL; at ss_cold the same for the amplifier, core and CMFB, at ff_hot 100 %, 75 %
and 22.7 %; the sampler's switches and test capacitors 21.4 % at ss_cold and at ff_hot; the sampler's logic
(re-latch flops, Ct drivers, TSQ gate) 35.6 % at tt and 39.4 % at ss_cold (not run at ff_hot). The misses are one
half of a transmission gate open (the other half still conducts), the normal-mode input path (the test ties the
input to VCMI), the second CMFB capacitor, and in the logic the flops' keepers (at 50 MS/s a flop holds its level
dynamically) and one of two parallel devices (doc/design_review.rst).

## Noise

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the held output's noise is
an estimate. The `ac` bench runs `.noise` at the hold operating point (the loop closed through the flipped
capacitors, the output loaded) and integrates the differential output noise over 1 kHz-10 GHz: 166 uV rms at
tt, 201 uV at ss_hot and 208 uV at ff_hot (`signoff sim signoff/guash.toml ac`, extracted core). The noise
sampled in the track is kT/C on each sampling capacitor: sqrt(2 kT/Cs) = 124 uV rms differential at 27 C and 143
uV at 125 C (Cs = 0.536 pF, by formula). Together, about 0.21 mV rms at tt and 0.25 mV at 125 C, against 7.8 mV
for one LSB of a 7-bit conversion of 1.0 Vpp.

## Known limits

Each is on the pending list (`signoff/pending`) with its run.

- **Tracking at 1.62 V, -40 C.** The input switches' time constant runs 0.20-0.46 ns over the swing at ss_cold
  against the architecture's 0.3 ns: near Nyquist the circuit reads 54.7 dBc SFDR there (65 dBc at tt). A wider
  switch costs more clock power and timing than the SFDR it buys (doc/notes_track.md). At the crossings
  (make nyquist-crossings, extracted core, the residue-mode circuit at 64d5f5b): 48.1 dBc at sf, 1.62 V, -40 C
  (HD3 of the sampling TG's p), 53.0-62.6 dBc at the other four crossings run, 54.3 / 65.9 / 57.9 dBc at ss_cold /
  tt / ff_hot; the sampling p at twice its width gives 51.5 dBc at sf (not applied; doc/notes_track.md).
- **VCMI range.** 0.46-0.47 VDD. At 0.48 VDD the held common mode at ff_hot fails the +-30 mV row, settling
  misses 0.2 % from 0.49 VDD at ss_cold, and below 0.46 VDD the held common mode at ss_cold exceeds +30 mV
  (doc/sizing.md).
- **Gain spread over the whole range.** The open-loop gain holds 30 dB everywhere, but its spread over the five
  corners and the two supply crossings at the ends is 3.28 dB against 3 dB: 35.30 dB at ss, 1.98 V, -40 C and
  32.02 dB at ff, 1.62 V, 125 C (ac, extracted core; 2.64 dB at the five corners alone). Four attempts
  (doc/failures.md, 64); the best, the PMOS inverter bodies on VDD, reached 2.85 dB but slowed the sf crossing's
  settling past its row.
- **Offset.** 3.08 mV sigma input-referred at tt (30 mismatch samples, extracted core, clean-clone run at
  36a0770): the 3 mV stretch row and the 2 mV goal are missed; the amplifier's offset reaches the output times
  1 + Cp/Cs.
- **Hold common mode.** Within +-30 mV of VCMI at every corner and crossing (the rows), but up to -27 mV at ff_hot
  and +26 mV at the slow crossing with low passives: the switches' charge grows with VDD.
- **Core power.** The core draws 0.73 mW of the 0.86 mW at tt (the amplifier's budget was 0.40 mW); the whole
  circuit meets 1.0 mW.
- **Clock pair skew.** 71 ps at ss_cold on the clock generator's own bench; in the circuit the sampling instant
  is P1E's fall with the bottom plates at VCMI, and a 635 ps skew moved it by 2.8 ps (make nyquist-skew).
- **Self-test.** One CMFB capacitor open is not detected (the other still runs the loop); the sampled latch
  inputs read within 2.6-7.2 mV of their live sources over the corners (selftest, extracted core, at 8a940bd; 19-38 mV
  before the dummy switches),
  the most in the kick judgement, where VCTRL sits near VDD (inside every judgement's margin); the held step
  reads 4.2-10.4 % under 2*Ct*VDD/Cs (selftest at the five corners, extracted core, at 47426ec, doc/notes_selftest_o2.md;
  the Cs units' own edge, the input devices' Miller charge and finite gain), and
  the size window is set from the measured step. VCMI and the threshold
  pins must be the stated fractions of VDD. TEST dropped at the end of the kick cycle (the 12th CKD edge, VCTRL
  at VDD for the whole cycle) costs held samples: counted in holds after TEST falls (the first reads 43-66 %
  low, its common mode 0.6-0.8 V below VCMI), the held gain is within the 6 % row after 1-2 holds and within 0.1 %
  of its settled value after 2-3; the held common mode is within +-30 mV of VCMI after 3-5 holds and within
  2 mV of its settled value after 4-6; VCTRL within 1 % after 3-4 (table below; `make kick-exit`); TEST dropped
  elsewhere leaves the next three held outputs within 0.035 % (make test-exit).

  | holds after TEST falls until | tt | ss_cold | ss_hot | ff_cold | ff_hot |
  |---|---|---|---|---|---|
  | gain error within 6 % | 1 | 2 | 1 | 1 | 2 |
  | gain within 0.1 % of its settled value | 3 | 3 | 2 | 3 | 3 |
  | common mode within +-30 mV of VCMI | 3 | (a) | 3 | 4 | 5 |
  | common mode within 2 mV of its settled value | 5 | 4 | 4 | 5 | 6 |
  | VCTRL within 1 % of its settled value | 3 | 3 | 3 | 4 | 4 |

  Run: `signoff sim signoff/guash.toml kick_exit --corner tt --schematic --out build/h_rep_kick_dbg` and
  `... --corner ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 1 --out build/h_rep_kick` (branch repairs, the
  core's schematic while its layout was redrawn; `benches/kick_exit.sp`, `scripts/guash_review.py kick_exit`,
  24 holds of alternating +-FS inputs after TEST falls at 409 ns; not run on the extracted core). (a) At ss_cold
  the settled common mode is +31.6 mV on the schematic, outside +-30 mV with no kick too (the `tran` bench reads
  +31.7 mV on the schematic, +19.6 mV on the extracted core); it is there from the 5th hold on.
- **Noise** is an estimate (above): ngspice has no periodic noise analysis.
- **Single-fault coverage** of the sampler's logic was not run at ff_hot; every other block's at tt, ss_cold and
  ff_hot. A self-test at the product's clock cannot see a flop's missing keeper or one of two parallel devices.
