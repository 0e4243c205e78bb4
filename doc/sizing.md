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
| mux TG (40/0.15 n lvt + 160/0.35 p lvt), worst over VCMI +- 0.25 V | 187 ohm | 85 ohm | 34 ohm |
| sampling TG (20/0.15 + 80/0.35), worst | 375 ohm | 171 ohm | 69 ohm |
| bottom-plate TG (30/0.15 + 60/0.35), at VCMI | 179 ohm | 134 ohm | 49 ohm |
| flip TG (16/0.15 + 64/0.35), worst | 470 ohm | 214 ohm | 86 ohm |
| CMFB TG (1/0.15 + 2/0.35), worst | 16.7 kohm | 7.2 kohm | 2.2 kohm |
| track tau estimate, (50 ohm + mux + sampling + bottom) * 0.52 pF | 0.41 ns | 0.23 ns | 0.11 ns |

A regular pfet_01v8 in these TGs was 4.4-6.2 kohm above VCMI at ss_cold (the first cut; doc/failures.md, 2):
every analog TG's PMOS is lvt. The bottom-plate TG is sized for charge balance rather than resistance (doc/failures.md,
5). The track tau at ss_cold is 0.41 ns against the architecture's 0.3 ns budget;
the track (about 9 ns) still holds 20 tau, so sampling completes (gain error 3.0 % at ss_cold in tran), but the
budget exists for input bandwidth near Nyquist and is not met (pending `track_tau_budget`).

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

`signoff sim signoff/guash.toml stack --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic` at commit @@STKC@@:

@@STACK@@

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
cross-coupled inner loop has a gain of about 0.7, below 1 at every corner and crossing (doc/layout.md).

## The crossings (extracted)

@@CROSS@@

## Mismatch: the offset budget

The offset bench holds the input at VCMI and reads the held OUTP - OUTN; its sigma over 30 fixed-seed samples at
tt is the row (3 mV, a stretch row) and the goal is 2 mV. The kit's mismatch model gives each device
sigma(Vt) = A / sqrt(W L) with A = 5.456 mV um (nfet_01v8_lvt) and 10.89 mV um (pfet_01v8_lvt), and the MIM
0.47 % um. The contributors, referred to the held output:

| contributor | size | sigma of the pair difference | weight | at the output |
|---|---|---|---|---|
| MN1/MN2 threshold | 56 x 0.27 um (15.1 um^2) | 1.98 mV | gm share 0.70 x (1 + Cp/Cs) 1.75 | 2.43 mV |
| MP1/MP2 threshold | 48 x 0.85 um (40.8 um^2) | 2.41 mV | gm share 0.30 x 1.75 | 1.27 mV |
| bottom-plate TGs (charge) | 33/0.15 n, 60/0.35 p | 0.11 fC n, 0.45 fC p | 1/Cs | 0.9 mV |
| Cs and the CMFB capacitors | 4 x 64 um^2, 2 x 24.5 um^2 | 0.04 %, 0.13 % | times the hold CM error (<= 20 mV) | < 0.05 mV |
| total (root sum of squares) | | | | 2.9 mV |

Cp/Cs: the amplifier's input offset reaches the held output multiplied by 1 + Cp/Cs, where Cp is everything on
the summing node that is not feedback: the inverters' gate-source and gate-bulk capacitance (~300 fF), the
test capacitor Ct (34 fF) and the wiring (66 fF, extracted); Cs = 536 fF. Measured: 3.23 mV (whole run,
extracted, tt, 30 samples; a sigma of 30 samples is known to about +-13 %); 2.73 mV with MP at 40 um and 2.39 mV
on the schematic with MP at 40 um, 3.03 mV before the resize (schematic). The 2 mV goal is not met (pending
`offset_sigma_goal`): the NMOS pair's share alone is 2.4 mV, and widening it raises Cp with it (doubling the
NMOS area takes its share to about 1.9 mV but adds ~60 fF to Cp and the gain error and power of the wider
stack); lengthening it undoes the gain spread's lever. What is left: a longer, wider NMOS with the spread
recovered elsewhere, or an offset-storing (auto-zero) track phase, a change of architecture.

## The self-test over mismatch samples (extracted)

@@STMC@@
