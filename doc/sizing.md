# Joint sizing of GUASH

What the sizing benches showed, and what it means for closing the corners. Every figure is from the kit's
device models in ngspice on the schematic netlists (no layout exists yet), from the runs named beside it:

- `gmid`: `make sizing` (`signoff sim signoff/guash.toml gmid --corner ...`), W = 4 um devices, one per L and Vds.
- `switch`: `make sizing`, each analog TG at its schematic size, 1 mV across it, swept over VCMI +- 0.25 V.
- `ac`: the whole circuit's operating point 40 ns into a stretched hold with the input at VCMI (the same op the
  ac rows use), from the whole run named below.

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

## The stack at its operating point (ac)

From the whole run at commit d0d1cc0 (`.ci/run` in a clean clone, schematic netlists; the bench logs of `ac`):

| figure | ss_cold | ff_hot |
|---|---|---|
| VCTRL | 751 mV | 1264 mV |
| output CM - VCMI (hold, input at VCMI) | +26.5 mV | -9.6 mV |
| amplifier current (both inverters) | 70.5 uA | 511 uA |
| MVP (PMOS VCR): Vsg - abs(Vt) / Vsd | 273 / 29 mV | 671 / 191 mV |
| MP1 (inverter pfet): Vsg - abs(Vt) / Vsd | 157 / 801 mV | 689 / 848 mV |
| MN1 (inverter nfet): Vgs - Vt / Vds | 40 / 681 mV | 285 / 712 mV |
| MVN (NMOS VCR): Vgs - Vt / Vds | 130 / 104 mV | 826 / 188 mV |
| A0 (gain_db) | 36.45 dB | 31.99 dB |
| loop unity gain / beta | 178 MHz / 0.52 | 325 MHz / 0.50 |

What it means for closing the corners:

- **Both VCRs work in triode, not at the saturation-triode edge.** With one gate voltage, both at the edge would
  need Vtn + abs(Vtp) + 2 Vov = VDD, about 1.5 V of thresholds for 0.15 V of overdrive each; the lvt pair has
  about 0.9 V. The loop instead keeps both drops small (<= 0.13 V at the slow corners in tran; 0.19-0.20 V at
  ff_hot) and the gain is the inverters' gm/gds, as the technique intends.
- **Gain spread 4.46 dB (goal 3 dB).** The inverters' inversion level moves with the corner: the nfet sits at
  40 mV of overdrive at ss_cold and 285 mV at ff_hot, the pfet at 157 and 689 mV; the current goes 70 -> 511 uA.
  The self-biased loop fixes the trip point, not the current. Ways to close it next: a longer pfet (L = 1.0
  raises its gm/gds from 31 to 42 at ff_hot) with the width to keep f_T's share small, or a VCR that limits the
  current at the fast corners.
- **Output CM.** With the bottom-plate TG of the first cut (20/80) the hold CM was -32.5 mV at ff_hot (ac),
  past the +-30 mV budget. The passive CMFB's fixed point leaves about (VCTRL - VCMI)/(A*beta), with VCTRL -
  VCMI = +0.33 V at ff_hot, but the switch's charge injection turned out to dominate: with the charge-balanced
  bottom-plate TG (30/60) the hold CM is +26.5 (ss_cold) and -9.6 mV (ff_hot) in the table above, and +25.0 to
  -12.6 mV with full-scale signals in tran (doc/failures.md, 5). Centring VCTRL over the corners (VCMI's fraction, the inverters' ratio) is still open;
  VCMI = 0.48 VDD made it worse.
- **Settling** is 0.049 % at ss_cold (tran, same run), four times inside the limit, with the loop's unity gain at 178 MHz
  (beta * GBW just under the architecture's 180 MHz budget). The stack at ss_cold is close to weak inversion
  (MN1 40 mV): more speed there costs current at the fast corners (power 1.21 mW at ff_hot, where no limit
  applies; 0.62 mW at tt).
