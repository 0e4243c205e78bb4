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

RESULTS_PLACEHOLDER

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
tt,ss_cold,ss_hot,ff_cold,ff_hot`, extracted core, model fit of commit 915f2e8; doc/notes_model.md):

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| GAIN (incremental at 0) | 0.9801 | 0.9912 | 0.9856 | 0.9699 | 0.9616 |
| incremental gain at +0.25 V a side | 0.9754 | 0.9884 | 0.9759 | 0.9665 | 0.9484 |
| cubic term at full scale | -0.16 % | -0.095 % | -0.33 % | -0.12 % | -0.46 % |
| VOCM (held CM - VCMI), mV | +9.3 | +20.5 | +12.7 | +1.5 | -16.1 |
| TAU (main pole), ns | 0.374 | 0.608 | 0.516 | 0.454 | 0.399 |
| SLEW, V/ns | 3.22 | 1.21 | 1.56 | 6.18 | 3.62 |
| track time constant over the swing, ns | 0.15-0.25 | 0.23-0.62 | 0.26-0.39 | 0.10-0.16 | 0.14-0.18 |
| settle_match_pct (row model_match, at most 0.1) | 0.00005 | 0.0031 | 0.0005 | 0.0002 | 0.00004 |
| sfdr_dbc, 64 samples at 24.2 MHz (stretch row sfdr at ss_cold) | 64.8 | 43.8 | 58.0 | 70.3 | 58.7 |

The model against the transistors near Nyquist (`make nyquist`, whole circuit, extracted core, 1.0 Vpp at
23.4375 MHz, 32 held samples): SFDR 44.6 dBc at ss_cold and 66.8 dBc at tt on the transistors, 44.0 and 64.9 dBc
on the model: the model reads 0.5 and 1.9 dB below the circuit, never above it. The spur is the third harmonic,
from the sampling path's level-dependent tracking at 1.62 V, -40 C (both devices of each input switch weak 60-120
mV above VCMI); without that term the model read 72 dBc at ss_cold.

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

Self-test results (`selftest`, extracted core): PASS and DONE in 17 cycles at the five corners; MISMATCH_LINE

Coverage (`make coverage`, schematic, outside CI; doc/design_review.rst): FAIL at tt, ss_cold and ff_hot for a
dead amplifier, the NMOS VCR off (a half-dead amplifier, closed-loop gain 0.78), a missing and an inverted step,
VCTRL tied to VSS and VCTRL tied to VCMI. One CMFB capacitor open passes (the other still runs the loop; struck
from the list, with the reason, in the review). SINGLE_LINE

## Noise

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the held output's noise is
an estimate. The `ac` bench runs `.noise` at the hold operating point (the loop closed through the flipped
capacitors, the output loaded) and integrates the differential output noise over 1 kHz-10 GHz: 166 uV rms at
tt, 201 uV at ss_hot and 208 uV at ff_hot (`signoff sim signoff/guash.toml ac`, extracted core). The noise
sampled in the track is kT/C on each sampling capacitor: sqrt(2 kT/Cs) = 124 uV rms differential at 27 C and 143
uV at 125 C (Cs = 0.536 pF, by formula). Together, about 0.21 mV rms at tt and 0.25 mV at 125 C, against 7.8 mV
for one LSB of a 7-bit conversion of 1.0 Vpp.

## Known limits

LIMITS_LIST
