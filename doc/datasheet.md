# GUASH datasheet

Fully differential 50 MS/s track-and-hold with a production self-test, SKY130, 1.62-1.98 V, -40 to 125 C.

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

On TEST, a SystemVerilog sequencer ties the input to VCMI, judges VCTRL, the held output common mode and the
size of a test step, then kicks VCTRL to VDD for one cycle and judges that it is out of its window and that the
loop brings it back, and raises PASS or FAIL, then DONE.

## Block diagram

```
            VCMI ──────────┬───────────────┬──────────────────────┐
 INP ─50Ω─► guash_sampler  │  ┌────────────┴────────────┐         │
 INN ─50Ω─► (mux, TGs, Ct) ├─►│ guash_core (drawn)      │  OUTP ──┼─► 300 fF
            │  ▲ flip      │  │ guash_amp: inverters,   │  OUTN ──┼─► 300 fF
            │  └── TA/TB ──┼─►│ shared VCRs on VCTRL;   │         │
            │     AIP/AIN  │  │ guash_cmfb; Cs (MIM)    │ VCTRL   │
            │                └────────────┬────────────┘   │      │
 CLK ─50Ω─► guash_clkgen ──► P1 P1E P2 P2E (+ bars), CKD    │      │
                                                            ▼      ▼
 VTHL VTHH VCML VCMH VSZL VSZH ────────► guash_selftest (2 StrongARM latches on sampling caps; KICK)
 TEST ─50Ω─► guash_seq (SystemVerilog) ◄── QA QAN QB QBN
                 └─► TSEL TSTEP STRBEN SELCM SELSZ KICK ──► sampler, selftest ;  PASS FAIL DONE
```

## Pins

| pin | dir | what |
|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V, one supply for every block |
| INP, INN | in | 1.0 Vpp differential (+-0.25 V a side) about VCMI; characterised from 50 ohm a side, 100 ps edges |
| VCMI | in | common-mode reference, 0.47 VDD (a divider of the supply, so that it follows a supply ramp), 50 ohm |
| CLK | in | 50 MHz, 50 % duty, 0-VDD; high = track, low = hold |
| TEST | in | low: normal operation, sequencer in reset; rising: start the self-test; must start low at power-up |
| VTHL, VTHH | in | self-test window for VCTRL: 0.35 VDD, 0.87 VDD |
| VCML, VCMH | in | self-test window for the held output common mode: 0.41 VDD, 0.53 VDD (VCMI -+ 0.06 VDD) |
| VSZL, VSZH | in | self-test size window references: 0.212 VDD, 0.277 VDD (edges at 84 % and 112 % of the nominal step) |
| OUTP, OUTN | out | held output; OUTP - OUTN = +(INP - INN) sampled; load 300 fF a side |
| PASS, FAIL, DONE | out | self-test flags, held until TEST falls; 20 fF |

All reference pins are fractions of VDD; a product uses one resistor string. Each draws only the charge of
the self-test's sampling capacitors (76 fF) during TEST.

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
<!-- results:end -->

## Curves

Made by `make plots` (`scripts/plot_*.py`) from the whole run's records named under each.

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
| sfdr_dbc, 64 samples at 24.2 MHz (stretch row sfdr at ss_cold) | 65.4 | 56.2 | 60.5 | 62.2 | 57.5 |

The tracking term is a table per side: the sampling plate's measured lag behind the input (the first moment of
its step response) at nine levels over +-0.25 V, interpolated linearly; at ss_cold it runs 0.12-0.46 ns.

The model against the transistors near Nyquist (`make nyquist`, whole circuit, extracted core, 1.0 Vpp at
23.4375 MHz, 32 held samples): SFDR 54.7 dBc at ss_cold (HD5) and 65.4 dBc at tt on the transistors, 56.5 and
65.6 dBc on the model: within 1.8 dB and 0.2 dB, the model slightly above (pending model_nyquist_margin). Before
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
strobe 23.5 mV.

Coverage (`make coverage`, schematic, outside CI; doc/design_review.rst): FAIL at tt, ss_cold and ff_hot for a
dead amplifier, the NMOS VCR off (a half-dead amplifier, closed-loop gain 0.78), a missing and an inverted step,
VCTRL tied to VSS and VCTRL tied to VCMI. One CMFB capacitor open passes (the other still runs the loop; struck
from the list, with the reason, in the review). Single-device faults at tt (each device's terminals opened and
shorted in turn, 160 faults): 95.8 % of the amplifier's, 75 % of the core capacitors', 13.6 % of the CMFB's
and 16.7 % of the sampler switches' faults end in FAIL; the misses are one half of a transmission gate open (the
other half still conducts), the normal-mode input path (the test ties the input to VCMI), and the second CMFB
capacitor (doc/design_review.rst).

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
  switch costs more clock power and timing than the SFDR it buys (doc/notes_track.md).
- **Offset.** 2.79 mV sigma input-referred at tt (30 mismatch samples, extracted core): the 3 mV stretch row is
  met, the 2 mV goal is not; the amplifier's offset reaches the output times 1 + Cp/Cs.
- **Hold common mode.** Within +-30 mV of VCMI at every corner and crossing (the rows), but up to -27 mV at ff_hot
  and +26 mV at the slow crossing with low passives: the switches' charge grows with VDD.
- **Core power.** The core draws 0.73 mW of the 0.86 mW at tt (the amplifier's budget was 0.40 mW); the whole
  circuit meets 1.0 mW.
- **Clock pair skew.** 71 ps at ss_cold on the clock generator's own bench; in the circuit the sampling instant
  is P1E's fall with the bottom plates at VCMI, and a 635 ps skew moved it by 2.8 ps (make nyquist-skew).
- **Self-test.** One CMFB capacitor open is not detected (the other still runs the loop); the sampling switches
  move each latch's inputs by 19-39 mV (inside every judgement's margin); the held step reads 4.6-10.8 % under
  2*Ct*VDD/Cs, and the size window is set from the measured step. VCMI and the threshold pins must be the stated
  fractions of VDD. TEST dropped in the kick cycle (the 12th CKD edge) leaves VCTRL to recover over about three
  cycles; TEST dropped elsewhere leaves the next three held outputs within 0.035 % (make test-exit).
- **Noise** is an estimate (above): ngspice has no periodic noise analysis.
- **Single-fault coverage** was run at tt only for the amplifier, the CMFB, the core's capacitors and the
  sampler's switches; the other corners and the sampler's logic are not run.
