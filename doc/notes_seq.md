# guash_seq: the self-test sequencer

Files: `rtl/guash_seq.sv` (the logic), `spice/guash_seq.spice` (the d_cosim
wrapper with kit-transistor pins), `benches/seq.sp` (smoke bench),
`tests/seq_reset_tb.sv` and `tests/test_seq_reset.sh` (Icarus only).

## Interface

    .subckt guash_seq VDD VSS CKD TEST QA QAN QB QBN TSEL TSTEP STRBEN SEL PASS FAIL DONE

Edges counted from the first CKD rising edge after TEST rises (edge 1):

| edge | TSEL | TSTEP | STRBEN | SEL | PASS/FAIL/DONE | what happens |
|---|---|---|---|---|---|---|
| 1, 2 | 0 | 0 | 0 | 0 | 0 | reset released through two flops |
| 3..6 | 1 | 0 | 0 | 0 | 0 | T/H input on VCMI, WAIT = 4 holds |
| 7 | 1 | 0 | 1 | 0 | 0 | latches judge the VCTRL window held in hold 7 |
| 8 | 1 | 1 | 0 | 1 | 0 | window read; step requested |
| 9 | 1 | 0 | 1 | 1 | 0 | step sits in hold 9; latches judge it |
| 10 | 0 | 0 | 0 | 0 | flags, DONE = 1 | step read; held until TEST falls |

DONE rises at edge 6 + WAIT. A pair (QA, QAN) or (QB, QBN) is good only as
1, 0; anything else, X included, gives FAIL. TEST low resets at once and
forces every output to 0. TEST must start low at power-up.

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
  `[tsel tstep strb_en sel pass fail done]`.
- Each input pin carries a minimum kit inverter as its gate load; the bridges
  read the pins themselves. Each output is dac_bridge -> inverter 0.5/1 um ->
  inverter 2/4 um (L = 0.15).

## What was run

- `tests/test_seq_reset.sh`: 109 checks passed, 0 failed (reset with unknown
  latch inputs, a pass checked edge by edge, qb stuck low, qa X at the step
  read, window-only failure, non-complementary pair, wrong sign, TEST dropped
  mid-sequence, flags held while the latch inputs go X).
- `verilator --lint-only -Wall`: clean. `yosys synth`: 18 flops, 30 gates.
- `signoff sim signoff/guash.toml seq` at every corner:

| corner | done_cycles (1/2/3) | seq_pass | seq2_fail | seq3_fail | seq_x | ck->tsel ns | ck->done ns | tsel rise ps |
|---|---|---|---|---|---|---|---|---|
| tt | 10/10/10 | 1 | 1 | 1 | 0 | 0.373 | 0.340 | 181 |
| ss_cold | 10/10/10 | 1 | 1 | 1 | 0 | 0.398 | 0.416 | 262 |
| ss_hot | 10/10/10 | 1 | 1 | 1 | 0 | 0.386 | 0.386 | 230 |
| ff_cold | 10/10/10 | 1 | 1 | 1 | 0 | 0.323 | 0.299 | 144 |
| ff_hot | 10/10/10 | 1 | 1 | 1 | 0 | 0.304 | 0.309 | 150 |

  Case 1 passing latches, case 2 QB stuck low, case 3 QA at VDD/2.
- By hand (a copy of the tt run deck, not kept): an RTL copy that drives TSTEP
  to X after DONE gave seq_x = 1, so the figure sees an X.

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
