# guash_seq: the self-test sequencer

Files: `rtl/guash_seq.sv` (the logic), `spice/guash_seq.spice` (the d_cosim
wrapper with kit-transistor pins), `benches/seq.sp` (smoke bench),
`tests/guash_logic_tb.sv` (the self-checking bench around the model),
`tests/seq_reset_tb.sv` (the reset test), `scripts/logic_bench.sh` (runs both:
the `logic` command bench and `make logic`), `tests/test_seq_reset.sh` and
`tests/test_logic_bench.py` (Icarus only).

## Interface

    .subckt guash_seq VDD VSS CKD TEST QA QAN QB QBN TSEL TSTEP STRBEN SELCM SELSZ
    + KICK PASS FAIL DONE

The latch input mux: SELCM = SELSZ = 0 window (A: VCTRL > VTHL, B: VCTRL <
VTHH); SELCM = 1 held output CM (A: below its upper edge, B: above its lower
edge, judged in a hold with no step); SELSZ = 1 held step (A: above its low
edge, B: below its high edge). While STRBEN is high in hold h, the latches
sample at the end of hold h, fire in the next track, and are read at edge h+1.
A TSTEP set at edge e is re-latched by the sampler at edge e+1: the step sits
in hold e+1. KICK drives VCTRL to a rail while it is high (one cycle).

Edges counted from the first CKD rising edge after TEST rises (edge 1);
parameters WAIT = 4 and REC = 3 (E = 3 + WAIT = 7):

| edge | TSEL | TSTEP | STRBEN | SELCM | SELSZ | KICK | PASS/FAIL/DONE | what happens |
|---|---|---|---|---|---|---|---|---|
| 1, 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | reset released through two flops |
| 3..6 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | T/H input on VCMI, WAIT = 4 holds |
| 7 (E) | 1 | 0 | 1 | 0 | 0 | 0 | 0 | the VCTRL window judged in hold 7 |
| 8 | 1 | 0 | 0 | 1 | 0 | 0 | 0 | window read (w_ok); mux on CM |
| 9 | 1 | 0 | 1 | 1 | 0 | 0 | 0 | held CM judged in hold 9 (no step) |
| 10 | 1 | 1 | 0 | 0 | 1 | 0 | 0 | CM read (c_ok); mux on size; step requested |
| 11 | 1 | 0 | 1 | 0 | 1 | 0 | 0 | the step sits in hold 11; its size judged |
| 12 | 1 | 0 | 0 | 0 | 0 | 1 | 0 | size read (s_ok); VCTRL kicked to a rail |
| 13 | 1 | 0 | 1 | 0 | 0 | 0 | 0 | the kicked VCTRL judged in hold 13 |
| 14 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | kick read (k_ok: both pairs valid, not QA and QB) |
| 15 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | recovery (REC = 3 tracks from hold 13 to hold 16) |
| 16 | 1 | 0 | 1 | 0 | 0 | 0 | 0 | the recovered VCTRL judged in hold 16 |
| 17 | 0 | 0 | 0 | 0 | 0 | 0 | flags, DONE = 1 | recovery read (r_ok); PASS = w_ok & c_ok & s_ok & k_ok & r_ok; held until TEST falls |

DONE rises at edge 10 + WAIT + REC (17). With REC = 1 the kick read and the
recovery strobe share edge E+7. A pair (QA, QAN) or (QB, QBN) is good only as
1, 0; anything else, X or Z included, gives FAIL. The kick read needs both
pairs valid (complementary and known) and not QA and QB both 1 (VCTRL outside
the window). TEST low resets at once and forces every output to 0. TEST must
start low at power-up.

Wrapper timing (CKD 50 % to output 50 %, 50 fF): 0.30 ns (ff) to 0.42 ns
(ss); of that, 150 ps is the d_cosim `delay` standing for a flop's
clock-to-Q, 10 ps the adc_bridge, 30 ps edges out of the dac_bridge, the rest
the two kit inverters. TSEL 10-90 % rise into 50 fF: 144 to 262 ps.

The latches' outputs are read at the CKD edge itself (their value just
before it). They must therefore still hold their decision at the CKD edge,
i.e. a latch that resets at the start of P2 would be read while resetting.
In the co-simulation the bridge sees the pins directly, with no hold margin.

## Choices

- `$ROOT` in the wrapper's `.model` line: the sign-off tool reads .included
  project files into the deck and substitutes `$ROOT` in them too (it then
  links the .vvp into the run folder and points `sim_args` at the link). So
  the wrapper keeps its own `.model guash_seq_rtl d_cosim ...` and the decks
  only `.include $ROOT/spice/guash_seq.spice`. The .vvp must be built first
  (`make rtl`).
- `.param vdd` in braces works in `.model` lines inside the subcircuit
  (in_low/in_high of the adc_bridges, out_high/out_undef of the dac_bridge).
- All module ports are scalars, so each vector of the A-device lists the ports
  in the module's order: `[ckd test qa qan qb qbn]`, then
  `[tsel tstep strb_en sel_cm sel_sz kick pass fail done]`.
- Each input pin carries a minimum kit inverter as its gate load; the bridges
  read the pins themselves. Each output is dac_bridge -> inverter 0.5/1 um ->
  inverter 2/4 um (L = 0.15).
- Each state is named after the hold that its edge starts (S_WIN is hold E,
  S_KJ hold E+6, ...); the reads happen in the state after a judged hold.
  The judgements are two `always_comb` flags, `both_good` (1,0 and 1,0) and
  `outside` (both pairs valid, not QA and QB), each set by an `if`, so that an
  X or Z input takes the else branch.

## The logic bench (`logic`, rows logic_bench and logic_reset)

`make logic` (and the command bench `logic` of signoff/guash.toml, no corners)
runs `scripts/logic_bench.sh`: Icarus compiles and runs

- `tests/guash_logic_tb.sv`: the sequencer with the real-number model
  `model/guash_th.sv` (default parameters) and a behavioural self-test front end
  written in the bench: clk and CKD (0.5 ns after clk falls), the step
  (vstep = 0.4 V while TSTEP is high; the model takes vstep at the start of a
  hold, which stands for the sampler's re-latch), VCTRL as a first-order state
  (a fraction 0.5 of its error to 0.87 V each track end, or 0.05 with a CMFB
  capacitor open; KICK puts it at VDD), the latch mux, and two latches with a
  seeded offset (sigma 6 mV) that sample at the end of a strobed hold (CKD
  falling) and fire 1.3 ns later. The front end's numbers are assumptions of
  the bench, chosen so that every broken part lies clearly outside the window
  that judges it; they are not measured. Parts: good, dead amplifier, VCTRL at
  VSS, VCTRL at VDD, VCTRL tied to VCMI, one CMFB capacitor open, no step,
  inverted step, half-dead amplifier (0.78 of the step, CM 0.6 V high), and two
  that each leave one judgement alone to catch them (VCTRL settled at 0.55 V:
  window only; output CM 0.3 V high: CM only). Runs: every part at a fixed and
  at a random phase, TEST dropped after each edge 1..16 (each followed by a good
  run), and 40 random episodes (seed 20261225), 94 runs in all. A run is wrong
  when the flags at DONE are not the part's (PASS for good, FAIL for broken),
  DONE is not at edge 17, PASS or FAIL rises before DONE, the outputs move after
  DONE or are not 0 with TEST low, any output is X or Z, or the latches are
  strobed in a hold whose mux select changed at that hold's own edge. It prints
  `failures` (wrong runs) and `unknown_outputs`.
- `tests/seq_reset_tb.sv`: the sequencer alone, edge by edge against the table
  above; prints its check count and `reset_unknowns`, the number of outputs
  (of 9) ever X or Z from 0.5 ns on (TEST low from time 0).

The script exits non-zero, with no figure, when a file is missing, a compile
or a run fails, or a figure line is missing or doubled. GUASH_SEQ_SV and
GUASH_MODEL_SV name other files (the tests use them).
`tests/test_logic_bench.py` runs it on the RTL and on copies with known slips:
PASS forced (failures = broken_runs exactly), DONE one edge late (failures =
good_runs + broken_runs), the kick judgement inverted, DONE not gated by the
reset (reset_unknowns = 1), a missing model, RTL that does not compile and a
model that ends the simulation at 1 ns (each a non-zero exit, no figure).

Planted fault `logic_pass_before_step` (tests/faults/): PASS raised at edge
E+4 from the window and CM reads alone, before the step is judged.

## What was run

Model: `model/guash_th.sv` as committed at 297f749 (its default, tt
parameters); the runs below used that file. Earlier runs with a minimal
stand-in of the same interface (gain 0.96, tau 0.5 ns, never in the project)
gave the same counts.

- `tests/test_seq_reset.sh`: 791 checks passed, 0 failed; reset_unknowns = 0.
- `signoff sim signoff/guash.toml logic --corner tt --out build/logic`: runs
  94, good_runs 19, broken_runs 42, unknown_outputs 0, failures 0,
  reset_unknowns 0; rows logic_bench and logic_reset met. The same bench with
  WAIT/REC = 1/1, 4/1, 2/2, 3/5 (`iverilog -P`, by hand): 0 failures each.
- The planted fault on a patched copy under build/ (same command): failures 41
  (row logic_bench missed), reset_unknowns 0, 189 failed edge checks in the
  reset test.
- Without model/guash_th.sv: the command exits 2, both rows "not measured".
- `python3 -m pytest -q tests/test_logic_bench.py`: 8 passed (32 s).
- `verilator --lint-only -Wall` (also with -GWAIT=1 -GREC=1, 2, 5): clean.
  `yosys` (read_slang; synth): 32 flops, 73 gates.
- `signoff sim signoff/guash.toml seq --corner tt,ss_cold,ff_hot -j 1 --out
  build/seq` (the wrapper alone, kit transistors on its pins):

| corner | done_cycles (1/2/3) | seq_pass | seq2_fail | seq3_fail | SELCM/SELSZ/KICK edge | seq_x | ck->tsel ns | ck->done ns | tsel rise ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | 17/17/17 | 1 | 1 | 1 | 8/10/12 | 0 | 0.373 | 0.373 | 181 |
| ss_cold | 17/17/17 | 1 | 1 | 1 | 8/10/12 | 0 | 0.398 | 0.416 | 262 |
| ff_hot | 17/17/17 | 1 | 1 | 1 | 8/10/12 | 0 | 0.304 | 0.309 | 150 |

  Case 1 passing latches (latch B (0,1) at the kick read), case 2 QB stuck
  low, case 3 QA at VDD/2. ss_hot and ff_cold were not run for this sequence
  (the previous sequence's table gave 0.386/0.386 ns and 0.323/0.299 ns).
- By hand (a patched copy under build/, seq at tt): an RTL copy that drives
  KICK to X after DONE gave seq_x = 1, so the figure sees an X.

## Failures, causes, fixes

1. **DONE after 5 edges instead of 10.** One adc_bridge with a 0.3/0.7 VDD
   band on every input: each CKD edge went 0 -> X -> 1, and Verilog counts
   both steps as rising edges, so the sequence ran at twice the rate. Fix:
   CKD and TEST use a bridge with one threshold at VDD/2; the latch outputs
   keep the band.
2. **A latch output left at VDD/2 read as a pass.** The first wrapper put two
   inverters before the bridge; they resolved 0.9 V into a clean 1. Fix: the
   bridges read the pins, and one inverter per pin stays only as the load.
3. **An X from the RTL did not show on the pins.** The dac_bridge gives VDD/2
   for X, and the two output inverters resolve it to a rail. Fix: seq_x also
   looks at the dac_bridge nodes `xseq.<out>_m`.
4. **Every good part read FAIL in the first logic bench: no step.** The bench's
   amplifier-fault scale was set by `always @(part)`, which never ran before
   the first run changed `part`, so the scale sat at 0.0. Fix: the scale and
   shift start at the good part's values.
5. **The step read as 0 at its strobe: a race with the track.** The latches
   first sampled at clk rising, the instant the model leaves the hold; the
   model's grid could reset the held output first. The real latches sample on
   P2E, before P1 rises. Fix: the bench's latches sample at CKD falling,
   0.3 ns before the track.
6. **The CM judgement and the window judgement were not tested by any part.**
   With the coverage list alone, removing c_ok or w_ok from PASS left
   failures at 0: every part that fails them also fails the size or the
   recovery. Fix: two more parts in the bench (output CM 0.3 V high with a
   good gain; VCTRL settled at 0.55 V, still inside the window REC tracks
   after the kick), each caught by one judgement alone; the removal of c_ok,
   w_ok or k_ok now gives 5 wrong runs each.
