# Joint sizing of GUASH

What the sizing benches showed, and what it means for closing the corners. Every figure is from the kit's
device models in ngspice, from the runs named beside it, and says which netlist it came from: "schematic" (the
xschem netlists), or "extracted" (the drawn core, `layout/guash_core.tcl`, extracted with capacitance, with the
sampler, clock generator and self-test as schematics; every bench of `signoff/guash.toml` runs so):

- `gmid`: `make sizing` (`signoff sim signoff/guash.toml gmid --corner ...`), W = 4 um devices, one per L and Vds.
- `switch`: `make sizing`, each analog TG at its schematic size, 1 mV across it, swept over VCMI +- 0.25 V.
- `stack`: `signoff sim signoff/guash.toml stack --corner ... --schematic`, the amplifier's hold-phase operating
  point: each device's Vds, vdsat, vth, gm/Id, gds/Id, gm/gds, f_T, the stack current, the two stack sums.
- the whole run: `signoff run signoff/guash.toml -j 8` at commit bb32adf (extracted), the design as it stands.
- the crossings: `make crossings` (`signoff sim benches/crossings.toml tran ac startup`, extracted) and
  `make selftest-mismatch` (ten mismatch samples at every corner and crossing, extracted).

## The two lvt devices (gmid)

At the bias where gm/Id falls through 12 /V (moderate inversion, where the inverters work), Vds = 0.4 V
(gm/gds at Vds = 0.2 V in brackets, the swing ends at 1.62 V):

| L (um) | nfet_01v8_lvt gm/gds, ss_cold | ff_hot | f_T (GHz) ss_cold / ff_hot | pfet_01v8_lvt gm/gds, ss_cold | ff_hot | f_T (GHz) ss_cold / ff_hot |
|---|---|---|---|---|---|---|
| 0.35 | 42 (15) | 42 (14) | 12.1 / 6.5 | 11 (5) | 10 (5) | 2.8 / 0.69 |
| 0.5 | 54 (18) | 56 (17) | 6.0 / 3.2 | 19 (7) | 18 (7) | 1.5 / 0.40 |
| 0.8 | 64 (22) | 67 (19) | 2.4 / 1.2 | 32 (9) | 31 (9) | 0.60 / 0.17 |
| 1.0 | 67 (23) | 69 (20) | 1.5 / 0.74 | 43 (10) | 42 (11) | 0.39 / 0.12 |

What it means: the lvt pfet is both the slow device and the one that limits gain; at equal L it has a third
to a half of the nfet's gm/gds and a tenth of its f_T. Hence the split: the nfet carries the gm at L = 0.5
(f_T 3-6 GHz), the pfet sits at L = 0.8 for gain. gm/gds collapses at Vds = 0.2 V for every device, so the
output swing must keep each inverter device above ~0.3 V of Vds: with +-0.25 V a side about VCMI and the VCR
drops below, the stack keeps Vds >= 0.4 V at 1.62 V (next table).

## The switches (switch)

| figure | ss_cold | ss_hot | ff_hot |
|---|---|---|---|
| mux TG, input path (40/0.15 n lvt + 480/0.35 p lvt), worst over VCMI +- 0.25 V | 97 ohm | 48 ohm | 19 ohm |
| sampling TG (70/0.15 + 80/0.35), worst | 271 ohm | 142 ohm | 42 ohm |
| bottom-plate TG (33/0.15 + 60/0.35), at VCMI | 163 ohm | 125 ohm | 46 ohm |
| flip TG (16/0.15 + 64/0.35), worst | 470 ohm | 214 ohm | 86 ohm |
| CMFB TG (1/0.15 + 1/0.35), worst | 28.0 kohm | 13.5 kohm | 3.1 kohm |
| track tau estimate, (50 ohm + mux + sampling + bottom) * 0.54 pF | 0.29 ns | 0.19 ns | 0.08 ns |

(`make sizing`'s switch bench, schematic, with the resized sampler of doc/notes_track.md (attempt 2); the
bottom-plate, flip and CMFB rows read as they did at commit 3b85b2e.) The CMFB TGs' worst is at the top of the
sweep; they pass VCTRL (0.74-1.05 V) and VCMI, where the n device conducts, and move a few fC into 54 fF.
A regular pfet_01v8 in these TGs was 4.4-6.2 kohm above VCMI at ss_cold (the first cut; doc/failures.md, 2):
every analog TG's PMOS is lvt. The bottom-plate TG is sized for charge balance rather than resistance (doc/failures.md,
5). The estimate leaves out the top plates' parasitics: the time constant measured on the
whole circuit (model bench, ss_cold) runs 0.20-0.46 ns over the swing against the architecture's 0.3 ns budget
(doc/notes_track.md: three attempts; the budget is not met). The track (about 9 ns) still holds 20 tau, so
sampling completes, and the SFDR near Nyquist that the budget stands for is 54.7 dBc on transistors at ss_cold.

## The first stack, and why it was resized

The first stack (MN 18/0.5, MP 24/0.8, MVP 45/0.35, MVN 8/0.35; whole run at commit d0d1cc0, schematic) ran
70 uA at ss_cold and 511 uA at ff_hot. Its open-loop gain went from 36.45 dB (ss_cold) to 31.99 dB (ff_hot), a
spread of 4.46 dB against the 3 dB goal. The `stack` run of that design shows why: the gain is
(gm/Id,n + gm/Id,p) / (gds/Id,n + gds/Id,p) of one inverter, and the PMOS inverter device fell from gm/Id 10.4
at ss_cold to 3.2 at ff_hot (689 mV of overdrive), its gm/gds from 49 to 23. The self-biased loop fixes the trip
point (input and output at VCMI), not the current: with the inputs at VCMI, the two stack sums

    VCMI - Vtn,inv       = VN + Vov,n
    VDD - VCMI - |Vtp,inv| = (VDD - VP) + Vov,p

leave to the VCRs only what the corner gives, and a triode VCR's resistance falls as its gate drive grows
with the corner. Smaller VCRs cut the current but not the spread (architecture, "The VCRs regulate the current").

## How the stack was resized

Searched first outside the project with an amplifier-only deck (the kit's models; an ideal common-mode loop
that holds the outputs at VCMI; A0 from the inverter's gm/gds at the op; the full-scale A0 from a DC sweep to
+-0.25 V a side; the held gain from an AC analysis of the hold configuration with Cs), at the five corners and
the seven crossings, a few hundred size sets; then each candidate on the whole circuit. What it showed:

- **A short, wide NMOS** (L = 0.27 um): its gds is set by DIBL, so its gm/gds (46-56) follows gm/Id and moves
  little with the inversion level; it carries 70-79 % of the gm and sits in weak inversion at the slow corners.
- **A longer, wide PMOS** (48/0.85 um): it sets A0 at the fast, hot end; its width lets it meet the NMOS at the
  trip point without the loop throttling the NMOS through MVN at the sf crossing (doc/failures.md, 16).
- **The VCRs a little smaller** (MVP 40/0.38, MVN 11/0.3) keep VCTRL within 0.74-1.05 V.
- **The width costs gain error**: the inverters' gate-drain capacitance holds charge in parallel with Cs. Two
  3.4 x 3.4 um MIMs, each from a summing node to the other inverter's output, cancel it (doc/failures.md, 15, 19).
- **The ends of the swing**: at the top of the output swing the PMOS's drain sits 0.25 V above its gate, so its
  margin to saturation is about |Vtp| - 0.25 V whatever its size; the full-scale A0 falls below the small-signal
  one most at the hot, fast end (a0_check_db 0.97 dB at ff_hot, the row's limit is 1 dB).

## The stack now (stack, schematic)

`signoff sim signoff/guash.toml stack --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic` at commit bb32adf (the design as it stands):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| stack current | 394 uA | 92 uA | 256 uA | 669 uA | 771 uA |
| VCTRL | 871 mV | 734 mV | 858 mV | 918 mV | 1054 mV |
| MVP: Vsd / vdsat | 135 / 459 mV | 47 / 242 mV | 160 / 434 mV | 135 / 494 mV | 251 / 692 mV |
| MVN: Vds / vdsat | 198 / 230 mV | 136 / 104 mV | 166 / 284 mV | 235 / 202 mV | 281 / 388 mV |
| MP1: Vsd / vdsat | 791 / 308 mV | 775 / 128 mV | 676 / 303 mV | 881 / 338 mV | 790 / 515 mV |
| MN1: Vds / vdsat | 653 / 84 mV | 656 / 44 mV | 603 / 101 mV | 690 / 75 mV | 614 / 141 mV |
| MP1: gm/Id, gds/Id (1/V), gm/gds | 5.8, 0.128, 45.3 | 12.2, 0.236, 51.6 | 5.9, 0.145, 40.7 | 5.4, 0.116, 46.3 | 3.6, 0.132, 27.6 |
| MN1: gm/Id, gds/Id (1/V), gm/gds | 17.9, 0.316, 56.6 | 25.8, 0.455, 56.7 | 15.7, 0.294, 53.6 | 18.3, 0.335, 54.7 | 12.6, 0.268, 47.0 |
| NMOS share of gm | 0.76 | 0.68 | 0.73 | 0.77 | 0.78 |
| inverter gain (gmn+gmp)/(gdsn+gdsp) | 34.54 dB | 34.80 dB | 33.86 dB | 34.41 dB | 32.17 dB |
| f_T MP1 / MN1 | 0.81 / 8.1 GHz | 0.60 / 2.8 GHz | 0.58 / 4.8 GHz | 1.19 / 13.3 GHz | 0.93 / 11.0 GHz |
| Cgg MP1 / MN1 | 225 / 70 fF | 147 / 66 fF | 208 / 66 fF | 242 / 73 fF | 241 / 70 fF |
| n sum: VCMI - Vtn against VN + Vov,n | 252 / 255 mV | 95 / 103 mV | 235 / 237 mV | 296 / 299 mV | 433 / 434 mV |
| p sum: VDD - VCMI - abs(Vtp) against (VDD - VP) + Vov,p | 497 / 491 mV | 179 / 170 mV | 498 / 495 mV | 555 / 547 mV | 874 / 869 mV |
| smallest inverter Vds at full scale | 407 mV | 407 mV | 356 mV | 447 mV | 371 mV |

Read vth with care: BSIM's printed vth includes DIBL at the device's own Vds, so Vov = |Vgs| - |vth| is small or
negative for the short NMOS in weak inversion (ss_cold), where gm/Id (26) is the better measure.

## The corners (whole run, extracted)

`signoff run signoff/guash.toml -j 8` at commit bb32adf (the README's table has every row):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| open-loop gain (ac) | 34.55 dB | 34.81 dB | 33.88 dB | 34.40 dB | 32.16 dB |
| full-scale A0 / a0_check_db (ac) | 34.24 / 0.31 | 34.70 / 0.11 | 33.21 / 0.66 | 34.18 / 0.21 | 31.19 / 0.97 |
| loop unity gain / phase margin (ac) | 368 MHz / 86 deg | 181 MHz / 85 deg | 225 MHz / 86 deg | 602 MHz / 87 deg | 466 MHz / 87 deg |
| CM loop margin, hold / track (ac) | 95 / 85 deg | 95 / 78 deg | 96 / 79 deg | 96 / 87 deg | 97 / 92 deg |
| settling error (tran) | 0.0002 % | 0.048 % | 0.0022 % | 0.00001 % | 0.00005 % |
| gain error (tran) | 2.61 % | 1.19 % | 2.05 % | 3.89 % | 4.65 % |
| hold CM - VCMI, full scale (tran) | +9.3 mV | +19.6 mV | +12.0 mV | +1.6 mV | -19.0 mV |
| VCTRL (tran) | 874 mV | 739 mV | 859 mV | 923 mV | 1054 mV |
| VCR drops VDD - VP / VN (tran) | 144 / 202 mV | 53 / 128 mV | 165 / 168 mV | 150 / 244 mV | 264 / 296 mV |
| stack current (tran) | 407 uA | 102 uA | 260 uA | 706 uA | 790 uA |
| power: total / core / clock generator (tran) | 0.86 / 0.73 / 0.12 mW | 0.25 / 0.16 / 0.09 mW | 0.52 / 0.42 / 0.10 mW | 1.55 / 1.40 / 0.15 mW | 1.78 / 1.57 / 0.19 mW |

The gain spread is 2.65 dB (goal 3 dB). The power row (1 mW at tt) is met; the core draws 0.73 mW at tt
against the architecture's 0.40 mW budget (pending `power_budget_amp`): the spread and the slow crossings'
settling were bought with current. The loop gain that `ac` reads at TA/TB exceeds A0 at the slow corners
(T/A0 = 1.9 at ss_cold, 0.9 at tt, 0.58 at ff_hot): there the neutralising pair over-cancels Cgd and the
cross-coupled inner loop has a gain of about 0.7 in the hold (an estimate from beta, doc/notes_selftest_o2.md). In
the non-overlap gap, where the summing nodes lose Cs's load, the same loop is measured in "The inner loop in the
gap" below: above 1 at the slow corners.

## The inner loop in the gap (inner_loop)

In the non-overlap gap (P1 and P2 low) every switch on the summing nodes is open, and the neutralising MIMs
close a positive-feedback loop AIN -> OUTP -> XCNB -> AIP -> OUTN -> XCNA -> AIN. `benches/inner_loop.sp`
measures it on the core's ports: a transient with ideal phases settles a hold of zero input, the op is taken in
the gap state from the transient's values (bench-only fixtures on AIP, AIN, TA, TB and VCTRL, checked within
2 mV: 0.005-0.09 mV), and two AC runs inject a differential signal into the summing nodes through 1 fF each,
with the loop active (v1) and with OUTP/OUTN AC-grounded by 1 mF (v0): L = 1 - v0/v1, the loop's
differential-mode gain (the round trip is L^2; both reach 1 together). `scripts/guash_review.py inner_loop`
prints the largest |L| over 1 kHz-10 GHz; the diagnostics are the amplifier's gain in the gap, each summing
node's capacitance with the outputs grounded (2 fF/|v0|), and the net capacitance to the opposite output that
L implies (L times that capacitance over the gain: XCNA less the inverter's own Cgd).

Run: `signoff sim signoff/guash.toml inner_loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at mode=0,1 -j 1
--schematic --out build/h_rep_inner` and `signoff sim benches/crossings.toml inner_loop --corner sf_cold_lv
--at mode=0,1 -j 1 --schematic --out build/h_rep_inner_x` (branch repairs, the core's schematic: its drawn
layout was being redrawn; `make inner-loop REVIEW_FLAGS=--schematic` runs the same). Mode 1 reads the same as
mode 0 to six digits: the deck's `mode` does nothing until the sampler has its MODE pin.

| corner | L (largest, real) | gain in the gap | summing node | net cross C |
|---|---|---|---|---|
| tt | **0.988** | 34.5 dB | 524 fF | 9.7 fF |
| ss_cold | **1.748** | 34.8 dB | 465 fF | 14.8 fF |
| ss_hot | **1.369** | 33.9 dB | 528 fF | 14.7 fF |
| ff_cold | 0.523 | 34.4 dB | 521 fF | 5.2 fF |
| ff_hot | 0.388 | 32.2 dB | 520 fF | 5.0 fF |
| sf, 1.62 V, -40 C | **1.199** | 34.2 dB | 422 fF | 9.8 fF |

L is real and positive (positive feedback) and flat from 1 kHz to about 1 MHz, where the largest |L| sits; it
falls above the outputs' pole. The row `inner_loop_gain` (at most 0.8, both modes) is missed at tt, ss_cold,
ss_hot and the sf crossing (pending, doc/failures.md 48). The estimate of 0.70 at ss_cold in
doc/notes_selftest_o2.md was of the hold, from ac's beta; in the gap each summing node carries only its gates,
Cn, Ct and Cs in series with the floating TA, and the net cross capacitance is largest where the input devices'
Cgd is smallest (ss). Check of the method: the deck on `tests/cases/inner_known_loop.sp`'s closed-form loop reads
0.700 for 0.70, and in scratch copies of the schematic at tt, Cn's side 3.0 and 2.0 um (from 3.4) gave L = 0.447
and -0.656 (net cross C 4.3 and -6.3 fF): L follows Cn - Cgd, which balances near a 2.6 um side at tt.
The deck's transient also stops the clock in the gap for 10 ns: OUTP - OUTN moved by -0.21 mV at ss_cold and
+1.5 mV at tt from a held zero (no latch seen), while the gap's common mode moved by +88 mV and -124 mV (the
summing nodes float); in operation the gap lasts 0.37-0.74 ns (50 % points, doc/notes_clkgen.md). Not run: the extracted core
(being redrawn), mismatch samples, the other crossings.

**The fix: TG5 on whenever P2 is low.** The CMFB's output equaliser TG5 now follows not P2 (it followed P1), so
it shorts the outputs in both non-overlap gaps too, and the loop has no gain there; the core's layout moved its two
gate stubs to the P2 lines (LVS and the core's own gain row pass). `inner_loop` with it (the deck's header says
so): 0.13 at ss_cold on the schematic (`signoff sim build/dev.toml inner_loop --corner ss_cold --schematic`,
development config with the sampler split), and on the extracted core in the whole run at 4a8ab6b's circuit
(`signoff run signoff/guash.toml`, stopped before its end) and in the clean-clone run at 36a0770 (the same
figures): mode 0 / mode 1: tt 0.027 / 0.029, ss_cold 0.088 / 0.081, ss_hot 0.056 / 0.065, ff_cold 0.0095 /
0.0097, ff_hot 0.0091 / not judged: with MODE high at ff_hot the deck's gap-state operating point lies 2.86 mV
from its transient's, past its own 2 mV check (pending inner_loop_gain; not traced).

## The crossings (extracted)

`make crossings` (`signoff sim benches/crossings.toml tran ac startup --corner ...`, extracted) at commit
bb32adf's design (run from commit 3b85b2e's configuration; the netlists are the same). sf/fs: skewed process at
both ends of supply and temperature; ff at 1.62 V and 125 C; the passives against the MOS corner:

| crossing | settling | gain error | hold CM - VCMI | A0 / a0_check | unity gain / PM | CM margins hold / track | power |
|---|---|---|---|---|---|---|---|
| sf, 1.62 V, -40 C | **0.083 %** | 2.27 % | +11.3 mV | 34.25 / 0.12 dB | 147 MHz / 88 deg | 95 / 88 deg | 0.22 mW |
| fs, 1.62 V, -40 C | 0.0003 % | 2.07 % | **+22.1 mV** | 34.76 / 0.31 dB | 304 MHz / 85 deg | 95 / 77 deg | 0.53 mW |
| sf, 1.98 V, 125 C | 0.0005 % | 3.52 % | -3.3 mV | 33.59 / 0.48 dB | 380 MHz / 87 deg | 96 / 87 deg | 1.25 mW |
| fs, 1.98 V, 125 C | 0.0001 % | **4.07 %** | +3.1 mV | 31.97 / **1.37 dB** | 439 MHz / 87 deg | 98 / 102 deg | 1.64 mW |
| ff, 1.62 V, 125 C | 0.0001 % | 4.06 % | -1.6 mV | 32.00 / **1.46 dB** | 311 MHz / 87 deg | 97 / 92 deg | 0.82 mW |
| ss, low R and C, 1.62 V, -40 C | 0.039 % | 2.52 % | **+26.0 mV** | 34.83 / 0.11 dB | 174 MHz / 85 deg | 95 / 81 deg | 0.25 mW |
| ff, high R and C, 1.98 V, 125 C | 0.00003 % | 3.13 % | -15.4 mV | 32.15 / **1.02 dB** | 487 MHz / 87 deg | 97 / 89 deg | 1.78 mW |

`startup` at every crossing: VCTRL within 1 % at the ramp's end (settle_cycles 0), the two held samples after
it within 4.1 % of +1 and 26.2 mV of VCMI. Against the margins this work set (settling within 0.1 %, gain error
within 5 %, hold common mode within +-20 mV): settling and gain error are met at every crossing (the sf
crossing's settling was 0.159 % on the first stack, schematic, and 0.21 % with the first resize, doc/failures.md,
16). The hold common mode misses its +-20 mV margin at two crossings, +26.0 mV (ss with low passives: Cs 10 %
smaller, so the same charge moves it more) and +22.1 mV (fs, cold, low supply); the rows' +-30 mV hold (pending
`hold_cm_margin`, doc/failures.md, 17). The full-scale A0 falls more than 1 dB below the small-signal A0 at the
three hot, fast crossings (1.02-1.46 dB): the swing's top end leaves the PMOS about |Vtp| - 0.25 V of margin to
saturation, least where |Vtp| is lowest; the a0_crosscheck row (1 dB) is judged at the five corners, where it
holds (0.97 dB at ff_hot), and the compression is the model's cubic term to carry into SFDR (pending
`crossing_misses`). No crossing was mended by a size change kept as an own row: the settling at the sf
crossing was mended by the stack's sizes, which every corner row now judges.

## The gain over the whole range (signoff/guash_crossings.toml)

The specification's spread ("at most 3 dB across corners") covers 1.62-1.98 V and -40 to 125 C crossed with the
three processes, but the locked corners pair slow transistors only with 1.62 V and fast ones only with 1.98 V.
signoff/guash_crossings.toml holds the open-loop gain at those five and at the two ends they leave out, ss at
1.98 V, -40 C (high R and C) and ff at 1.62 V, 125 C (low R and C), with a spread goal of 3 dB over all seven.
Run: `signoff sim` of that configuration's ac bench (with its nodesets, doc/failures.md 63) at the seven corners,
extracted core, nominal parts, MODE low, on this circuit (commit 167d7c5's):

| corner | ss, 1.98 V, -40 C | ff, 1.62 V, 125 C | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| A0 | 35.30 dB | 32.02 dB | 34.54 dB | 34.81 dB | 33.88 dB | 34.39 dB | 32.17 dB |

The spread is 3.28 dB against 3 dB (2.64 dB at the five locked corners): unmet, pending
`guash_crossings:goals:*`. At the slow, cold end the NMOS's gm/gds rises with the drain voltage a higher supply
gives it; at the fast, hot end the PMOS in strong inversion sets A0, with about abs(Vtp) - 0.25 V of drain margin
at the top of the swing. Four recorded attempts (doc/failures.md, 64): a longer PMOS with a wider, longer NMOS
(settling at ss_cold or the gain error at ff_hot broke); the PMOS bodies on VDD, which reached 2.85 dB but broke
the sf crossing's settling row (0.214 %, row 0.2 %); the same with the PMOS VCR at 48 um, which mended that
settling (0.174 %) and held the other rows run, but whose ac track operating point at ss, 1.98 V, -40 C no longer
converged, so its spread was not read.

## Near Nyquist at the crossings (review repair 3)

`make nyquist-crossings` (the nyquist bench, 32 held samples of the 1.0 Vpp sine at 23.4375 MHz; run as
`signoff sim build/dev.toml nyquist --corner C`, a development configuration with the crossings' corners and the
stand-in for guash_subadc, tree at 64d5f5b, extracted core; doc/notes_track.md has the harmonics, the
diagnosis and the attempts). SFDR in dBc, with its spur:

| sf_cold_lv | fs_cold_lv | sf_hot_hv | fs_hot_hv | ff_hot_lv | ss_cold | tt | ff_hot |
|---|---|---|---|---|---|---|---|
| **48.12** (HD3) | 53.00 (HD3) | 62.64 (HD3) | 55.17 (HD3) | 53.63 (HD3) | 54.27 (HD5) | 65.87 (HD3) | 57.92 (HD3) |

The sf crossing (1.62 V, -40 C) misses the 50 dBc stretch figure on the transistors: its HD3 is already on the
plates before the sampling edge, made by the sampling TG, whose lvt p carries alone above VCMI there (14.5 ohm
at -0.25 V to 189 ohm at +0.2 V). Not run: ss_cold_rclow, ff_hot_rchigh, ss_hot, ff_cold. The sampling p at
twice its width (attempt A: MP_SA1, MP_SA2, MP_SB1, MP_SB2 at 80 um, nf 4) gives 51.48 / 51.49 / 59.12 / 57.45
dBc at sf_cold_lv / ss_cold / tt / ff_hot, +24 uW of clock power at tt in the whole circuit, and breaks the
clock generator's own bench budgets with its P1B load raised to match (doc/notes_track.md; doc/failures.md, 61).
It is reported for the lead to apply, not applied here.

## The VCMI range (review repair 2)

The datasheet asks VCMI = 0.47 VDD; a customer's commonest reference is VDD/2. `make vcmi-range` runs the
track-and-hold's whole-circuit benches (MODE low) with the bench divider's fraction `fvcmi` (benches/
guash_fixture.inc) at 0.44, 0.47 and 0.50 at ss_cold and ff_hot, nominal parts only, and scripts/guash_sweeps.py
judges every row of signoff/guash.limits.toml and signoff/guash.toml that these benches print (worst over the
two corners). Runs: `signoff sim build/dev.toml tran ac selftest startup --corner ss_cold,ff_hot --at
fvcmi=...` (the development configuration with the stand-in for guash_subadc, tree at 64d5f5b, extracted core),
tran also at 0.45, 0.46, 0.48 and 0.49, startup at the values named below; the table from `python3
scripts/guash_sweeps.py range build/h2_vcmi_tran/spec,... fvcmi 0.47 --partial`.

The ff_hot runs of this sweep were made on a circuit whose second VCR pair's gate switches leaked into VCTRL
(doc/failures.md, 57), which is no longer the product; only its ss_cold figures stand, where the leak is nil.

| fvcmi (VDD) | 0.44 | 0.45 | 0.46 | 0.47 | 0.48 | 0.49 | 0.50 |
|---|---|---|---|---|---|---|---|
| settle_err_pct at ss_cold (row settle, at most 0.2) | 0.011 | 0.023 | 0.045 | 0.085 | 0.152 | **0.250** | **0.381** |
| gain_err_pct at ss_cold (at most 6) | 1.41 | 1.38 | 1.36 | 1.34 | 1.32 | 1.31 | 1.30 |
| hold CM - VCMI in tran at ss_cold (mV) | +35.4 | +30.1 | +24.4 | +18.3 | +11.9 | +4.9 | -3.2 |
| startup at ss_cold: alive_ocm_mv (row startup_alive_cm, +-30) | **+35.5** | **+30.2** | +24.6 | +18.6 | not run | not run | not run |
| startup at ss_cold: settle_cycles (at most 20); alive_gain_err_pct (at most 6) | 0; 1.42 | 0; 1.41 | 0; 1.41 | 0; 1.42 | not run | not run | not run |
| ac at ss_cold: gain_db; pm_deg; cm_pm_deg; cm_track_pm_deg; a0_check_db | 34.90; 85.9; 94.5; 74.0; 0.11 | not run | not run | 34.81; 85.4; 95.3; 78.1; 0.11 | not run | not run | 34.67; 86.3; 96.3; 82.2; 0.11 |
| selftest at ss_cold: pass_ok, done_cycles, vctrl_drift_pct | 1, 17, 0.005 | not run | not run | 1, 17, 0.010 | not run | not run | 1, 17, 0.033 |

At ff_hot on the present circuit: the held common mode reads -22.5 mV at 0.47 VDD (the whole run at 4a8ab6b's
circuit) and settles to about -35 mV at 0.48 VDD (a review's run: whole circuit, extracted core, MODE low,
alternating full-scale input from 50 ohm a side, 300 fF a side), which fails the +-30 mV row. The other ff_hot
points of the sweep were not run on it.

What holds where:

- **Settling** sets a top at ss_cold: it misses 0.2 % from 0.49 VDD (0.250 %) and at 0.50 VDD (0.381 %; the
  review's 0.31 %, measured outside the project, is of the same order). A higher VCMI takes headroom from the
  PMOS side of the stack (VDD - VCMI - abs(Vtp) = (VDD - VP) + Vov,p): the PMOS VCR's drop falls from 53 mV at
  0.47 to 34 mV at 0.50 and the stack current from 102 to 80 uA (tran), so the hold settles more slowly.
- **The held common mode at ff_hot** sets the top of the range: it fails the +-30 mV row at 0.48 VDD.
- **The held common mode at ss_cold** sets the bottom: after start-up (row startup_alive_cm, +-30 mV) +35.5 mV
  at 0.44 VDD, +30.2 mV at 0.45 (a miss by 0.2 mV), +24.6 mV at 0.46 (tran reads the same within 0.3 mV). There the
  NMOS side's headroom (VCMI - Vtn = VN + Vov,n) shrinks: the NMOS VCR's drop falls from 127 mV at 0.47 to 84 mV
  at 0.44.
- The self-test passed in 17 cycles at every fraction run at ss_cold; the ac rows at ss_cold hold with room at
  every fraction run.

So the range is **0.46-0.47 VDD**. At 0.48 VDD the held common mode at ff_hot fails the +-30 mV row, settling
misses 0.2 % from 0.49 VDD at ss_cold, and below 0.46 VDD the held common mode at ss_cold exceeds +30 mV; 0.50
VDD (VDD/2) is outside. What would widen it, not done here: at the top, a held common mode at ff_hot centred
nearer VCMI and more PMOS-side headroom at ss_cold (a larger PMOS VCR for a smaller drop, or lower-|Vt| headroom
in the inverter's PMOS), or a faster hold; at the bottom, more NMOS-side headroom (the NMOS VCR's drop) and a
hold common mode centred nearer VCMI at ss_cold. Not run: ac at 0.45-0.49, selftest at 0.45-0.49, startup at
0.48-0.50, every ff_hot point but 0.47 and 0.48 on the present circuit, the crossings, mismatch samples.

## Mismatch: the offset budget

The offset bench holds the input at VCMI and reads the held OUTP - OUTN; its sigma over 30 fixed-seed samples at
tt is the row (3 mV, a stretch row) and the goal is 2 mV. The kit's mismatch model gives each device
sigma(Vt) = A / sqrt(W L) with A = 5.456 mV um (nfet_01v8_lvt) and 10.89 mV um (pfet_01v8_lvt), and the MIM
0.47 % um. The contributors, referred to the held output:

| contributor | size | sigma of the pair difference | weight | at the output |
|---|---|---|---|---|
| MN1/MN2 threshold | 56 x 0.27 um (15.1 um^2) | 1.98 mV | gm share 0.76 x (1 + Cp/Cs) 1.70 | 2.54 mV |
| MP1/MP2 threshold | 48 x 0.85 um (40.8 um^2) | 2.41 mV | gm share 0.24 x 1.70 | 1.00 mV |
| bottom-plate TGs (half the channel charge each way) | 33/0.15 n, 60/0.35 p | 0.07 fC n, 0.30 fC p | 1/Cs | 0.58 mV |
| Cs and the CMFB capacitors | 4 x 64 um^2, 2 x 24.5 um^2 | 0.04 %, 0.13 % | times the hold CM error (<= 20 mV) | < 0.05 mV |
| total (root sum of squares) | | | | 2.79 mV |

Cp/Cs: the amplifier's input offset reaches the held output multiplied by 1 + Cp/Cs, where Cp is everything on
the summing node that is not feedback: the inverters' gate capacitance less Cgd (~275 fF at tt, of which the
PMOS's is three quarters: Cgg 225 fF for MP1 against 70 fF for MN1, `stack`), the
test capacitor Ct (34 fF) and the wiring (66 fF, extracted); Cs = 536 fF. Measured: 3.23 mV (whole run,
extracted, tt, 30 samples; a sigma of 30 samples is known to about +-13 %); 2.73 mV with MP at 40 um and 2.39 mV
on the schematic with MP at 40 um, 3.03 mV before the resize (schematic). The 2 mV goal is not met (pending
`offset_sigma_goal`): the NMOS pair's share alone is 2.5 mV, and widening it raises Cp with it (doubling the
NMOS area takes its share to about 1.9 mV but adds ~60 fF to Cp and the gain error and power of the wider
stack); lengthening it undoes the gain spread's lever. Two more attempts (doc/failures.md, 18): a
shorter, narrower PMOS (40/0.7, less gate capacitance) gave 2.75 mV, and with a wider NMOS (80/0.27) 2.61 mV at
a gain error of 5.96 % at ff_hot. What is left: an offset-storing (auto-zero) track phase, a change of
architecture.

## The self-test over mismatch samples (extracted)

`make selftest-mismatch` (`selftest --samples 10` at the five corners and the seven crossings, extracted core) on
the reworked self-test at commit 55e7f12 (before the sampler's resize for the tracking, doc/notes_track.md):
PASS in every one of the 125 runs (the five corners' nominal runs, 50 mismatch samples there and 70 at the
crossings; DONE in 17 cycles). Over all of them the smallest latch input at a strobe was 23.5 mV (the size
window's low edge), the kicked VCTRL at least 127 mV above VTHH at the latch, the held common mode at least 71 mV
inside its window, and the slowest decision 0.77 ns. VCTRL spans 640-651 mV at the sf crossing (0.40 VDD) to
1159-1166 mV at fs, 1.98 V, 125 C (0.59 VDD). At the fs crossings VCTRL had not settled when TEST rose
(vctrl_drift_pct up to 2.9 %: the preset line of the bench is 12 % below VCTRL there); the self-test passed
regardless. The earlier self-test (window, sign and one size edge) passed these runs too after the window's low
edge moved to 0.35 VDD (doc/failures.md, 22).

## The self-test's thresholds (selftest, extracted)

Every threshold is a fraction of VDD from the bench (benches/guash_fixture.inc, datasheet "Pins"); the figures
below are from the nominal runs of `make selftest-mismatch` (`selftest` at the five corners) on the design of
commit 55e7f12 (the kick of two 6/0.5 um devices), extracted core.

- The test step: Ct = 59.4 fF a side (one 5.3 x 5.3 um MIM; the simulated kit model 2.0 fF/um2 * (W + 0.15)(L +
  0.15); 60.2 fF by the edge-term model the windows were first placed with, 0.4 % more), driven symmetrically
  (DA rises as DB falls), nominal 2*Ct*VDD/Cs = 0.2236 VDD differential (0.402 V at 1.8 V; 0.2246 VDD before).
  The percentages of nominal in this section are on the old nominal; on the new one they read 0.4 % higher. The good
  part holds 89.2 % (ff_hot) to 95.4 % (ss_cold) of it: finite gain, and at the fast corners the summing nodes'
  parasitics. A half-dead amplifier (NMOS VCR off, closed-loop gain 0.78) holds about 73 %.
- The size window: each edge is a*f*VDD, a = C/(C + parasitics) of the 6 x 6 um sampling capacitors (about 0.88).
  With fszl = 0.212 and fszh = 0.277 the edges the latches saw lie at 81.2-86.9 % and 108.9-115.0 % of nominal
  over the five corners (size_low_edge_pct, size_high_edge_pct): the good part clears the low edge by 31-42 mV
  at the latch and the high edge by 61-87 mV; the latch's offset sigma is about 10 mV (notes_latch.md).
  The sampling capacitors' dummy switches (doc/notes_selftest_o2.md) lowered the edges by 1.4 and 2.3 points;
  re-placed by the same rule, fszl = 0.215 and fszh = 0.283 put them at 80.7-87.1 % and 108.8-115.5 % (selftest
  at the five corners, extracted core, nominal runs only): the good part clears the low edge by 30.2-42.5 mV and
  the high edge by 62.1-86.8 mV. On this circuit: tt's and ss_cold's ten samples (PASS in all twenty, the smallest latch
  input 36.1 mV at tt and 25.0 mV at ss_cold; doc/notes_selftest_o2.md); ss_hot, ff_cold and ff_hot, nominal and
  ten samples each (`signoff sim signoff/guash.toml selftest --corner ss_hot,ff_cold,ff_hot --samples 10`, at
  73f69bd): PASS in all 33, the smallest latch input 31.2 mV (ff_hot), the slowest decision 0.32 ns; the seven
  crossings, ten samples each (`signoff sim benches/crossings.toml selftest --corner ... --samples 10`, at 73f69bd):
  PASS in all 70, the smallest latch input 24.4 mV (ss_cold_rclow, sample 8), the slowest decision 0.66 ns.
- The common-mode window: VCMI -+ 0.06 VDD (97 mV at 1.62 V). The held CM sits within 26 mV of VCMI at every
  corner and crossing (the rows' +-30 mV), so the latches see 78-142 mV of margin; the NMOS-VCR-off part's CM is
  0.62 V high.
- The kick: VCTRL reaches 1.63 V (ss_cold) to 2.04 V (ff_cold) in the kick cycle, 179-330 mV above VTHH at the
  latch; three tracks later it is back at 1.09-1.31 V, inside the window by 0.32-0.41 V.
