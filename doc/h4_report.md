# guash_core layout: redrawn for the new amplifier sizes and the added capacitors (branch lay2)

The script `layout/guash_core.tcl` now draws the core that `xschem/guash_core.sch` describes since 091aa8c. That
is the resized guash_amp, the two neutralising capacitors XCNA/XCNB, and CCMP/CCMN as a common-centroid quad.
The floorplan, the helpers and the Cs array are the same as in the first cut (doc/h3_report.md).

![guash_core layout](guash_core_layout.png)

## What was redrawn

- **The amplifier, by its size variables only.** The new values are MN 56/0.27 nf 8, MP 40/0.85 nf 8,
  MVP 40/0.38 nf 5 and MVN 11/0.3 nf 2.
  - Each inverter row now holds 8 + 8 single fingers (n 7/0.27, p 5/0.85) in ABBA order, with one dummy at each
    end. That makes 18 columns.
  - PITCH stays 1.9 um: the p finger has 1.43 um of diffusion, which leaves 0.47 um between fingers. DRC is clean
    in both tools with it.
- **CCMP/CCMN: one 2x2 common-centroid quad of 3.5 x 3.5 um units (A B / B A).** A is CCMP (BP/OUTP) and B is
  CCMN (BN/OUTN). The quad sits under the TGs, where the two 5 x 5 caps were.
  - The left column is mirrored, so the quad is mirror-symmetric about its vertical axis. The units' via3
    strips (bottom plate) face outwards.
  - The 5.2 um middle gap holds four lines, left to right: BP (metal5), OUTP (metal3), OUTN (metal3) and BN
    (metal5). The metal3 lines are at least 1.7 um from every capm, because capm to unrelated metal3 must be at least
    1.34 um.
  - Each top plate joins its metal5 line through a metal4 tap. The top row's taps are short. The bottom row's
    taps cross the gap, one at +0.9 um and one at -0.9 um from the row's centre, and each passes under the
    other net's metal5 line.
  - Each bottom plate joins its metal3 line through a metal3 stub. The bottom row's stubs cross the other line
    on metal2.
  - BP and BN change from metal3 to metal5 through a via3/via4 stack 1.6 um above the quad. The quad's net
    lines are now in the order BP OUTP OUTN BN, where before it was BP OUTP BN OUTN.
- **XCNA and XCNB, 3 x 3 um, one on each side of the AIN/AIP metal4 verticals, below the amplifier's right end.**
  XCNA (AIN/OUTN) is on the left and mirrored. XCNB (AIP/OUTP) is on the right. The two are mirror images of
  each other.
  - Each top plate joins its own summing-node vertical through a 0.9 um metal4 stub, so each summing node's
    connection is a few um long.
  - Each bottom plate rises on metal3, beside its outer edge, to its own n-side output bus (OUTN at yON1, OUTP
    at yOP1). The OUTP bus is extended by about 11 um to reach XCNB. Its capm lies 1.6 um below the lowest
    output metal3.
  - No clock line is within 40 um of them. The clocks stay on the far left, as before.
- **Schematic.** In `xschem/guash_cmfb.sch`, CCMP and CCMN become W=3.5 L=3.5 MF=2. From the kit model
  (sky130_fd_pr__cap_mim_m3_1: 2.0 fF/um² area, 0.19 fF/um perimeter):

  | | area term | perimeter term | total |
  |---|---|---|---|
  | 2 units of 3.5 x 3.5 um | 2 x 24.5 fF | 2 x 2.66 fF | **54.3 fF** |
  | one 5 x 5 um (before) | 50.0 fF | 3.8 fF | 53.8 fF |

  The new value is 0.9 % more, well inside 5 %, so W and L needed no adjustment. The comment beside CCMP gives
  the reason (common centroid, matched), the value and its derivation. `make netlists` was run after the
  edit.
- **Script text.** The header describes the quad, the XCN placement and the new order of the net lines. The size
  comments give the finger sizes, and the Cs comment follows the schematic's W=8 L=8 MF=4. The new variables
  are QG, QV (the quad's gaps) and CN_W/CN_L.
- **The planted fault.** `tests/faults/layout_swapped_gates.patch` is regenerated against the new script: only
  its hunk line moved, from 176 to 192. Its first lines still say it is a deliberate test bug.
  `git apply --check` passes, and signoff catches it by LVS (below).

## Floorplan size

**125.6 x 77.1 um, 9679 um²** (`guash_core.area_um2`). Before, it was 125.6 x 70.6 um, 8869 um².

- The width is still set by the Cs array.
- The height grows by 6.5 um. Most of that is the taller stack: n fingers of 7 um and p fingers of 5 um, where
  before they were 3 and 4 um.
- The quad's bottom now lies about 1.7 um below MVN's, and it sets where the array's lines start.
- I had first put the quad 1.5 um under the VSS rail's edge and the rows 1.8 um apart (9849 um²). Now it sits 0.6 um
  under the rail and the rows are 1.6 um apart. That is near the minimum: capm to the other row's plate must be
  at least 1.34 um.

## Checks

`make netlists layout` and then `signoff run signoff/guash_core.toml -j 2`, at 995ad07, 2026-12-25:

```
PASS  lock         2 of 2 items passed
PASS  pex          1 of 1 items passed       (385.6 fF of wiring)
PASS  lvs          1 of 1 items passed       22 devices and 17 ports match
PASS  drc          1 of 1 items passed       no violation (KLayout deck and Magic full rules)
PASS  spec         2 of 2 items passed       core_gain 32.10 dB (at least 30) at ff_hot; 5 values from 32.10 to 34.69
PASS  faults       1 of 1 items passed       layout_swapped_gates caught by lvs
SIGNOFF PASS guash_core: 6 passed; not applicable: lef, rebuilt, goals
```

The fault's LVS message: "devices wired differently in the layout: pfet_01v8_lvt on outp aip vp, ... in the
schematic: xamp/XMP1 on outp ain vp, xamp/XMN1 on outp ain vn, ...".

All 17 ports are labelled on metal in the top cell, in the schematic's order: VDD VSS AIP AIN TA TB OUTP OUTN
VCMI VCTRL VCTRLG VP VN P1 P1B P2 P2B.

**core_ac on the extracted core** (from the run above, `build/signoff/guash_core/spec/ac/*/run.log`). I checked
it against the schematic netlist with `signoff sim signoff/guash_core.toml ac --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 2`.

| corner | gain_db extracted | gain_db schematic | gain_signed | op_err mV | VCTRL mV | ocm_err mV |
|---|---|---|---|---|---|---|
| tt | 34.41 | 34.41 | +52.5 | 0.04 | 859 | -4.1 |
| ss_cold | 34.69 | 34.69 | +54.3 | 0.04 | 733 | +18.4 |
| ss_hot | 33.65 | 33.64 | +48.2 | 0.06 | 848 | +1.1 |
| ff_cold | 34.30 | 34.31 | +51.9 | 0.84 | 905 | -17.3 |
| ff_hot | **32.10** | 32.11 | +40.3 | 0.09 | 1033 | -49.5 |

The extracted core and the schematic agree within 0.02 dB. The -49.5 mV hold common-mode error at ff_hot comes
from the new sizes: the schematic gives -47.1 mV. The layout does not cause it.

## Wiring capacitance (extraction, parasitics "c")

The figures come from `build/signoff/guash_core/netlists/guash_core.spice`, the extracted core that the run
above leaves. That is the run at 995ad07. Each net's total is the sum of its extracted capacitors. The h3
figures (doc/h3_report.md) are given for comparison.

| net | extracted | h3 | largest parts |
|---|---|---|---|
| AIP | 65.8 fF | 59.0 | TB 26.1, VSS 19.5, AIN 7.9, VP 4.3, OUTN 3.45, TA 1.6, OUTP 1.48 |
| AIN | 65.3 fF | 58.1 | TA 26.4, VSS 18.3, AIP 7.9, VP 3.8, OUTP 3.56, TB 2.2, OUTN 1.56 |
| OUTP | 55.9 fF | 32.1 | VN 12.6, VP 11.9, OUTN 10.8, VSS 10.3, BP 4.1, AIN 3.56, AIP 1.48 |
| OUTN | 55.6 fF | 32.7 | VN 11.5, VSS 11.2, VP 11.0, OUTP 10.8, BN 4.3, AIP 3.45, AIN 1.56 |
| VCTRL | 7.2 fF | 8.4 | BN 1.6, VSS 1.5, BP 1.4, VDD 1.2, VCMI 0.7, VCTRLG 0.4 |
| TA | 57.3 fF | 57.3 | AIN 26.4, VSS 20.1, TB 9.2, AIP 1.6 |
| TB | 57.9 fF | 57.9 | AIP 26.1, VSS 20.3, TA 9.2, AIN 2.2 |

(BP 14.7 fF, BN 14.8 fF, VCMI 8.0 fF, VCTRLG 11.7 fF, VP 79 fF, VN 34 fF.)

- **AIN–OUTN / AIP–OUTP (this adds to the neutralisation): 1.56 / 1.48 fF.**
  - Of this, 0.33 / 0.25 fF is wiring. I found that by extracting a copy of the script without the two XCN cells
    (the copy is not committed).
  - The other 1.23 fF a side is the extraction's plate-to-plate fringe of the 3 x 3 um unit itself. h3 saw the
    same on the Cs units. The model's perimeter term (2.3 fF for 3 x 3 um) probably covers it already.
- **AIN–OUTP / AIP–OUTN (own input to own output): 3.56 / 3.45 fF.** This was 2.06 / 2.04 fF in h3. The same
  extraction without the XCN cells gives the same 3.56 / 3.45 fF, so none of it comes from XCNA/XCNB or from
  their wiring. It scales with the 16 much longer fingers. I did not extract a lone new finger, so the claim
  that it sits almost all in the fingers' gate-to-drain fringe is an estimate.
- **AIN–AIP 7.9 fF** (6.7 in h3). The gate channel is 34 um long now, where it was 27 um.
- **OUTP–OUTN 10.8 fF** (7.5 in h3). In a copy with the CMFB's output lines cut off from the amplifier:
  - 6.3 fF is in the amplifier: the longer output buses and the metal3 verticals at its right end.
  - About 4.4 fF is on the CMFB side: TG5, its two metal2 lines 0.16 um apart, and the quad's two output
    lines.
  - A wider bus pitch (BUS 1.4 instead of 1.0) takes off only 0.9 fF and adds 200 um², so I left BUS at 1.0.
- **BP–OUTP 4.1 fF, BN–OUTN 4.3 fF** are in parallel with CCMP/CCMN: the quad's plate fringe plus the metal5
  lines beside the output lines. The cross terms BP–OUTN and BN–OUTP are 0.39 / 0.44 fF.
- **The outputs total 56 fF against 32 fF before.** Most of the rise is inside the amplifier: drain to VN and to
  VP along the 7 um and 5 um fingers, which is 12.6 + 11.9 fF on OUTP.

## Failures met, with cause and fix

1. **DRC m4.5ab (KLayout) and met4.5b (Magic): metal4 wider than 3 um needs 0.4 um to unrelated metal4.** This
   was the quad's first cut, with a 4.8 um gap. The via4 pads at the ends of the bottom row's crossing taps came
   0.4 um, or just under it after the grid, from the opposite unit's top-plate metal4. Fix: a 5.2 um gap (QG),
   which leaves 0.6 um.

There were no other failures. LVS matched at the first try with the quad and the XCN caps, and netgen merges
each side's two quad units and the four Cs units. The message "Can't write file named '(UNNAMED)'" in
build/magic_layout.log comes from `writeall` and was there before this work. It does no harm.

## Left alone, for the lead

- **guash_core.sch: the XCNA/XCNB note does not match the instances.** The note says "3.3 x 3.3 um MIM (about
  22 fF)" and gives inverter widths "MN 64 um and MP 28 um". The instances are W=3.0 L=3.0, which the kit model
  puts at 20.3 fF (18 + 2.3), and guash_amp has MN 56, MP 40. I drew the instances (3 x 3 um) and did not edit
  guash_core.sch.
- **The quad has no dummy ring.** The common centroid cancels linear gradients, not edge effects. Each side
  does have one unit in each row and in each column, so each has one left-edge, one right-edge, one top and one
  bottom unit.

## Not run

- The whole-circuit benches (tran and ac of `signoff/guash.toml`), which someone else runs.
- `make test` and the unit tests.
- Mismatch and Monte Carlo: signoff notes that mismatch was not simulated.
- Antenna and density rules: signoff does not run them for this cell.
- The closed-loop settling on the extracted core.
