# GUASH

GUASH is a fully differential 50 MS/s track-and-hold with a production self-test, in SKY130 (1.62-1.98 V,
-40 to 125 C, no bias generator, no trim). It is the front end of a 7-bit pipelined ADC in the link monitor of
an optical transceiver. It samples a 1.0 Vpp differential input about VCMI, holds it on 300 fF a side, and
settles to 0.2 % of its final value within the 8.5 ns hold phase. Its amplifier is two CMOS inverters
(nfet_01v8_lvt, pfet_01v8_lvt) between a shared PMOS and a shared NMOS voltage-controlled resistor. The
switched-capacitor common-mode loop drives both VCR gates through VCTRL, so the inverters' trip point follows
VCMI over corners and the gain is the inverters' gm/gds. On TEST, a SystemVerilog sequencer (run in ngspice
through d_cosim) ties the input to VCMI and checks VCTRL against a window. It then steps a test capacitor,
checks the held output's sign and size, and raises PASS or FAIL, then DONE.

This is a first cut at transistor level. Every block is a schematic, with no layout, model or flow yet.
`signoff/pending` lists each part not built and each figure not met, with its reason.

## Block diagram

```
                VCMI ───────────┬──────────────────────────┬──────────────────────┐
 INP ─50Ω─► guash_sampler       │   guash_core             │                      │
 INN ─50Ω─►  mux (INP/INN or    │  ┌────────────────────┐  │ OUTP ──────┬────────┼─► 300 fF
             VCMI), Cs 0.52 pF, │  │ guash_amp          │  ├────────────┤        │
             bottom-plate TGs,  ├─►│ 2 inverters between│  │ OUTN ──────┼────────┼─► 300 fF
             flip TGs, Ct + its │  │ shared VCRs        │  │            │        │
             driver, TSEL/TSTEP │  │ guash_cmfb         │  │            │        │
             re-latched at P2   │  │ 2 MIM + 5 TGs      │  │  VCTRL     │        │
              ▲        AIP/AIN  │  └────────────────────┘  │   │        │        │
 CLK ─50Ω─► guash_clkgen ── P1 P1E P2 P2E (+ complements), CKD │        │        │
                                                               ▼        ▼        ▼
 VTHL, VTHH, VSZL, VSZH ─────────────────────────► guash_selftest (2 StrongARM latches on
                                                    sampling capacitors, judged in track)
 TEST ─50Ω─► guash_seq (rtl/guash_seq.sv in d_cosim) ◄── QA QAN QB QBN
                 └─► TSEL TSTEP STRBEN SEL ──► sampler, selftest ;   PASS FAIL DONE ─► 20 fF
```

Files: leaves in `xschem/` (guash_amp, guash_cmfb, guash_sampler, guash_clkgen, guash_latch,
guash_selftest), levels above in `spice/` (guash_core, guash_th, the sequencer's wrapper guash_seq), the
sequencer in `rtl/`, benches in `benches/`, measurements in `scripts/` (tested in `tests/`), the sign-off
configuration in `signoff/`, and design notes in `docs/`: sizing.md, failures.md, review.md and the block notes.

## Using it

| port | what |
|---|---|
| VDD, VSS | 1.62-1.98 V |
| INP, INN | 1.0 Vpp differential (+-0.25 V a side) about VCMI |
| VCMI | 0.47 VDD (bench divider through 50 ohm) |
| CLK | 50 MHz, 0-VDD; high = track, low = hold |
| TEST | low: normal operation; rising: start the self-test |
| VTHL, VTHH | self-test window for VCTRL: 0.40 VDD and 0.87 VDD |
| VSZL, VSZH | self-test size reference: 0.47 VDD and 0.52 VDD |
| OUTP, OUTN | held output; OUTP - OUTN = +(INP - INN) sampled |
| PASS, FAIL, DONE | self-test flags, held until TEST falls |

## Commands

- `make` builds the netlists and the sequencer, then runs the main track-and-hold bench (`tran`) at tt and
  prints the settling error.
- `make test` is what CI runs. It runs the project's own tests (the measurements' tests and the sequencer's
  Icarus reset test), then `signoff run` whole on each configuration in `signoff/`.
- `make sizing` runs the gm/Id and switch benches at the slow and fast corners (docs/sizing.md).

The project needs `signoff`, the sign-off command installed on this machine. It judges the circuit: it runs the
benches at the locked corners and mismatch samples, holds each figure to the specification, and plants the
faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list. The project also needs ngspice (with d_cosim and Icarus's ivlng), xschem
with the SKY130 kit under PDK_ROOT, Icarus Verilog, and Python 3 with NumPy and pytest (`.ci/run` installs the
Python packages).

## Results

<!-- results:begin -->
(filled in by scripts/results_table.py from a sign-off run)
<!-- results:end -->

## CI time

(measured below)
