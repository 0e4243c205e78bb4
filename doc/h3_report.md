# guash_core layout: first cut (branch h3)

The drawn core `guash_core` (guash_amp, guash_cmfb and both sampling capacitors) comes from one Magic Tcl script,
`layout/guash_core.tcl`. It uses only the kit's device generators (`magic::gencell`), placed and wired by hand.
`make layout` writes `build/layout/guash_core.mag` (with the generated device cells) and
`build/layout/guash_core.gds` in about one second. `make layout-png` draws `doc/guash_core_layout.png`.
The sign-off configuration is `signoff/guash_core.toml`, with the bench `benches/core_ac.sp` and the planted
fault `tests/faults/layout_swapped_gates.patch`.

![guash_core layout](guash_core_layout.png)

## Floorplan

125.6 x 70.6 um bounding box, **8869 um²** (`guash_core.area_um2`). y points up.

- **Middle: the amplifier.** The stack runs VDD - MVP - VP - MP1/MP2 - outputs - MN1/MN2 - VN - MVN - VSS, with
  the two VCRs at the ends of the stack (MVP above the p row, MVN below the n row). Each inverter pair is one row
  of single fingers, W/nf each: the n row is MN1/MN2 (6 + 6 fingers of 3/0.5) and the p row is MP1/MP2
  (6 + 6 fingers of 4/0.8). Both rows use the order D ABBA ABBA ABBA D, which is common-centroid for an even nf.
  The D fingers are shorted dummies at both ends: gate, source and drain are tied to VSS in the n row and to VP
  in the p row, and LVS drops them.
  - The gate channel lies between the two rows. It holds the AIN and AIP buses (metal2), and one metal1 stub per
    column joins the n gate and the p gate of that column.
  - The drains go to the OUTP/OUTN buses, which run below the n row and above the p row. Two metal3 verticals at
    the right end join the n-side and p-side buses.
  - MP1/MP2 sit in their own n-well with an n-tap rail on VP. MVP has its own n-well on VDD, 1.4 um away.
- **Left: the CMFB.** The clock lines P1, P1B, P2, P2B are metal3 verticals on the far left, so the clocks enter
  from the left only.
  - The five TGs form a column with one TG a row: the n device on the left and the p device on the right, each in
    its kit guard ring. The p column shares one n-well on VDD. TG1 and TG2 (to VCTRL) are the middle rows.
  - The net lines BP, OUTP, BN, OUTN, VCMI and VCTRL are metal3 verticals, each only as long as the rows it serves.
    VCTRLG is a metal3 vertical beside the amplifier that joins the gates of MVP and MVN.
  - CCMP and CCMN sit below the TGs, side by side in the same orientation.
- **Bottom: the Cs array.** One row of 8 unit MIMs, 8 x 8 um, in the order **A B B A B A A B** (A = XCSA: AIN/TA,
  B = XCSB: AIP/TB). Both sides have their centroid at the row's middle.
  - A dummy ring surrounds the row: a full 8 x 8 dummy at each end and 8 x 2.5 dummy strips above and below. Each
    dummy has its plates shorted and is tied to VSS through metal2.
  - All taps leave upwards through the 3 um gaps between units: each bottom plate (metal3) on the unit's right,
    each top plate (metal4) on its left. The summing nodes run on two metal5 lines, AIN and AIP, 6.4 um apart
    (centre to centre 8 um). The switched plates run on two metal3 lines, TA and TB; TB crosses TA on metal2.
  - Two metal4 verticals at the amplifier's right end carry AIN and AIP up to the gate channel. They sit on the
    side away from the clocks: the extraction finds no capacitance at all between AIN/AIP and any clock line.
- **Ports.** All 17 ports (VDD VSS AIP AIN TA TB OUTP OUTN VCMI VCTRL VCTRLG VP VN P1 P1B P2 P2B) are labelled on
  metal in the top cell, in the schematic's port order. This includes the inner nets VP and VN.

The script takes every W, L and nf from variables at its top. A resize is a change of those numbers; the only
conditions are MN_NF = MP_NF and an even NF. The common-centroid order is written for 4 units a side.

## Unit capacitor

**4 units of W = 8, L = 8 um a side** (cap_mim_m3_1). This is the fewest units that gives each side a common
centroid in one row, and the four units have the area of the schematic's single 16 x 16 um device.

- **LVS matches the schematic unchanged:** the single `XCSA/XCSB W=16 L=16` matches the four drawn units after
  merging. No change to `xschem/guash_core.sch` was needed.
- **The simulated value still differs.** The kit model gives the four units 4 x (128 + 6.1) = 536 fF, because the
  model has a perimeter term. The single 16 x 16 device gives 524 fF, so the four units are 2.3 % larger. If the
  schematic runs should see the same value, XCSA/XCSB become `W=8 L=8 MF=4`; that is the lead's choice.
- **Extraction adds more between the plates.** It puts a further 6.2 fF between the plates of each unit (checked
  on a lone 8 x 8 unit: 6.23 fF top to bottom, 0.80 fF top plate to substrate, 2.87 fF bottom plate to
  substrate). The model's perimeter term probably covers the same fringe, so this is likely counted twice. It
  adds about 25 fF in parallel with each Cs, equal on both sides.

## Checks (runs)

`signoff run signoff/guash_core.toml` (the whole run, with the fault), 2026-12-25 15:09 UTC, at 17d0172
(layout unchanged since 77bc2df):

```
PASS  lock     2 of 2
PASS  pex      1 of 1        331.8 fF of wiring (guash_core.wiring_fF)
PASS  lvs      1 of 1        20 devices and 17 ports match
PASS  drc      1 of 1        no violation (KLayout deck and Magic full rules)
PASS  spec     2 of 2        core_gain 32.01 dB (at least 30) at ff_hot; 5 values from 32.01 to 36.46
PASS  faults   1 of 1        layout_swapped_gates caught by lvs
SIGNOFF PASS guash_core: 6 passed; not applicable: lef, rebuilt, goals
```

The same run also passed at c13e57e, the first layout (7686 um²), before the wiring changes below. From a clean
copy of the tracked files, `make netlists rtl layout` followed by `signoff run signoff/guash_core.toml` also
ends SIGNOFF PASS (lock is N/A there, with no ../shared beside the copy). `make signoff` now builds the layout
first, and .ci/run requires magic.

**core_ac on the extracted core** (`signoff sim signoff/guash_core.toml ac --corner ...`, the same figures as the
run above). op_err is the operating point's difference from the transient, and ocm_err is the output common mode
minus VCMI.

| corner | gain_db | gain_signed | op_err mV | VCTRL mV | ocm_err mV | VDD-VP mV | VN mV |
|---|---|---|---|---|---|---|---|
| tt | 35.47 | +59.4 | 0.03 | 970 | +5.5 | 98 | 141 |
| ss_cold | 36.46 | +66.5 | 0.09 | 754 | +20.6 | 30 | 102 |
| ss_hot | 34.99 | +56.1 | 0.01 | 993 | +9.9 | 130 | 111 |
| ff_cold | 35.33 | +58.4 | 0.03 | 999 | -3.5 | 95 | 175 |
| ff_hot | **32.02** | +39.9 | 0.05 | 1246 | -11.3 | 191 | 207 |

On the schematic netlist (`--schematic`), the same deck gives 35.48 / 36.45 / 34.97 / 35.37 / 32.05 dB, which is
within 0.05 dB of the extracted core at every corner.

The planted fault, `tests/faults/layout_swapped_gates.patch`, is a slip in one line: the A columns' gate stubs go
to the AIP bus and the B columns' stubs go to the AIN bus. Applied to a copy, DRC stays clean and LVS fails:

```
devices wired differently in the layout: pfet_01v8_lvt on outn ain vp, pfet_01v8_lvt on outp aip vp, nfet_01v8_lvt
on outp aip vn, nfet_01v8_lvt on outn ain vn; ... in the schematic: xamp/XMP1 on outp ain vp, xamp/XMN1 on outp ain vn, ...
```

## The bench (benches/core_ac.sp)

- **Circuit.** The core, extracted, with VCTRL joined to VCTRLG and 300 fF on each output. VCMI is 0.47·VDD
  through 50 Ω, and everything is fed from `{vdd}`. The sampler's switches are kit transmission gates of the
  sampler's sizes: the flip switches (16/0.15 + 64/0.35) close TA→OUTP and TB→OUTN in hold; for the track phase
  there are sampling switches (TA/TB to VCMI) and bottom-plate switches (AIP/AIN to VCMI).
- **Operating point.** 14 regular cycles run first, then P1 stays low and P2 high, and the operating point is
  taken 40 ns into that hold.
  - AIP, AIN and VCTRL are then held at their transient values through bench-only fixtures: a source through
    1 GH, switched in only then, so they are open at every analysed frequency. VCTRL floats in hold, so it is
    held as in benches/ac.sp.
  - The operating point must agree with the transient within 2 mV. If it does not, the deck prints no gain and
    the run fails.
- **Measurement.** A differential voltage is injected between the flip switches and TA/TB. `gain_signed` is
  (OUTP−OUTN)/(AIP−AIN) at 10 kHz, which is positive for a correct core, and `gain_db` is 20·log10 of it. A
  wrong sign reads −120 dB.

## Wiring capacitance (extraction, parasitics "c")

Each net's total is the sum of all its extracted wiring capacitors; the largest parts are listed.

| net | extracted | schematic estimate | largest parts |
|---|---|---|---|
| OUTP | 32.1 fF | 8 fF | VP 7.8, OUTN 7.5, VSS 5.8, VN 4.5, BP 2.9, AIN 2.1 |
| OUTN | 32.7 fF | 8 fF | OUTP 7.5, VP 7.2, VSS 7.2, VN 3.7, BN 3.1, AIP 2.0 |
| AIP | 59.0 fF | 3 fF | TB 26.1, VSS 18.5, AIN 6.7, VP 3.0, OUTN 2.0, TA 1.6 |
| AIN | 58.1 fF | 3 fF | TA 26.4, VSS 16.9, AIP 6.7, VP 2.5, TB 2.2, OUTP 2.1 |
| VCTRL | 8.4 fF | 4 fF | BN 2.1, VSS 1.6, VDD 1.5, BP 1.4, VCMI 0.8, VCTRLG 0.4 |
| TA | 57.3 fF | – | AIN 26.4, VSS 20.1, TB 9.2 |
| TB | 57.9 fF | – | AIP 26.1, VSS 20.3, TA 9.2 |

(VCTRLG: 10.6 fF, VP 58 fF, VN 14 fF.)

Reading:

- **The summing nodes are far above their 3 fF estimate.**
  - Of the 26 fF to TA/TB, about 25 fF is the per-unit plate-to-plate fringe described above. It sits in
    parallel with Cs.
  - The rest to VSS is 3.2 fF of the top plates themselves, plus the metal5 line, the taps past the VSS dummy
    ring, the metal4 vertical and the gate channel.
  - AIN–AIP is 6.7 fF. It was 12.9 fF with the metal5 lines 1.6 um apart and full length.
  - Against about 0.23 pF of inverter input capacitance per side, the 17 fF to VSS and the cross-coupling lower
    β by a few percent. The level above must re-simulate with the extracted core.
  - A 2-D array (2 x 4) would about halve the metal5 line length. I estimate it would save only about 2 fF per
    node, because the bottom row's taps get longer.
- **The outputs** carry about 32 fF against 8 fF, which is small next to the 300 fF load. The coupling to VP comes
  from the p row's drain strips crossing the VP bus.
- **VCTRL** is 8.4 fF against 4 fF. It was 12.3 fF before its line was cut to the TG1/TG2 rows.

### What the extracted core does to the whole-circuit ac bench (a trial, not committed)

I ran a temporary copy of `signoff/guash.toml` in which guash_core had `layout`, `mag_path` and
`parasitics = "c"`. It was not committed, and guash.toml itself is unchanged. The whole-circuit `ac` bench
(benches/ac.sp, loop broken at TA/TB) gave these results, against the same branch with the core simulated from
its schematic (no Cw):

| corner | netlist | gain_db | loop_gain_db | beta | f_unity MHz | pm_deg | cm_pm_deg |
|---|---|---|---|---|---|---|---|
| tt | schematic | 35.48 | 29.34 | 0.493 | 291.7 | 88.5 | 90.9 |
| tt | extracted | 35.47 | 28.49 | 0.448 | 253.4 | 88.8 | 91.1 |
| ss_cold | schematic | 36.45 | 30.87 | 0.526 | 181.1 | 87.7 | 90.5 |
| ss_cold | extracted | 36.46 | 30.01 | 0.476 | 153.2 | 87.9 | 90.9 |
| ff_hot | extracted | 31.92 | 25.28 | 0.466 | 287.5 | 89.9 | 92.8 |

The extracted core reads about 10 % lower in β, and 153 MHz against 181 MHz at ss_cold. I traced the cause in the
core-only deck: the divider v(AIN)/v(TA) at 10 kHz is 0.510 on the schematic and 0.460 extracted.

- **All extracted capacitors removed:** the divider is 0.514.
- **Only the AIN–OUTP and AIP–OUTN capacitors removed** (2.06 and 2.04 fF): the divider is 0.513.

So the whole drop is that 2 fF between each inverter's input and its own output, which the gain of about 60
multiplies (Miller) when the loop is broken at TA/TB. Of it, 1.8 fF is inside the fingers. A lone extracted finger
gives 0.108 fF gate to drain strip (n, 3/0.5) and 0.194 fF (p, 4/0.8), and any drawing of these devices has the
same six gate-to-drain edges a side, including the generator's own nf=6 device. In hold this capacitor sits in
parallel with the flipped Cs (a feedback path). The break at TA/TB leaves that path closed, so there it counts as
input load, and the `beta` and `f_unity_mhz` of benches/ac.sp read it that way. I have not simulated the
closed-loop settling (tran) on the extracted core; the settle row there is the judge. Whether the kit's
extraction counts this fringe a second time, beside the models' own gate-drain fringe, I have not settled either.

## Failures met, with cause and fix

1. **The VCRs were drawn five times too wide** (MVP 5 fingers of 45 um). Cause: the generator's `w` is the
   width of one finger. Fix: w = W/nf for every multi-finger device; the script says so at its top.
2. **DRC nwell.2a** (n-well spacing < 1.27 um) between the TG p devices' own wells in adjacent rows. Fix: one
   n-well (VDD) over the whole p column.
3. **DRC met2.2:** a via2's metal2 pad came 0.05 um from the neighbouring metal2 line of the same TG row. Cause:
   the 0.085 um enclosure sat across the line. Fix: via2 pads extend along the metal2 line.
4. **DRC met3.3d:** the metal3 taps were 0.35 um from the wide metal3 dummy plates; wide metal needs 0.4 um.
   Fix: the taps moved into the middle of wider gaps.
5. **DRC capm.11:** capm lay within 1.34 um of unrelated metal3, in two places: the BP/BN line ends above
   CCMP/CCMN, and the TA line above the top dummy strips. Fix: both line ends moved 1.6 um away.
6. **DRC met4.2:** a via4 on the AIN vertical came 0.35 um from a B unit's metal4 tap. Fix: the array is placed
   so that the two verticals land over the middle of a unit, clear of every tap.
7. **DRC met3.6** (metal3 area): the lone metal3 pad of the via2/via3 landing at the gate channel. Fix: a larger
   metal3 pad.
8. **DRC met1.2:** the via pad on a TG n device's gate contact was 0.115 um from the contact strips; the pad was
   taller than the gate contact. Fix: the gate via pads are wide and flat.
9. **DRC met1.2:** the VSS rail's extension stopped 0.1 um short of the tap rail. Fix: they overlap.
10. **LVS:** MVN's gate was not on VCTRLG. Cause: the MVP section reused the Tcl variable that held MVN's gate
    position, so the via went to an empty spot. Fix: separate names for the two VCRs.
11. **LVS:** BP and BN split in two. Cause: the BP line ended up left of the TG column, so the metal2 line from
    the n device never crossed the p device. Fix: the TG column is placed left of every net line, and the row
    procedure stops with an error if a line lies on the wrong side.
12. **DRC met3.6 and LVS**, after the line trimming: the clock lines, cut to the rows' centres, missed the gate
    vias, which sit above or below the centre. Fix: each span is taken from the via positions themselves.
13. **Bench:** `op_err_mv` was not found after the AC run, because ngspice had switched to the AC plot. Fix: the
    check reads `op1.op_err_mv`.
14. **Makefile:** `build/xschem/guash_core.spice` did not depend on guash_amp.sch and guash_cmfb.sch, so after the
    Cw removal the core netlist still held the estimated wire loads. Fix: the dependency is added. `make layout`
    now always redraws, so that a patched copy of the script never meets an older GDS that looks newer.

## Left alone (for the lead)

- **CCMP/CCMN are not common-centroid.** The schematic has one 5 x 5 device each, and a common centroid needs
  each split in at least two units. They are drawn as a side-by-side pair in the same orientation. Splitting
  them changes guash_cmfb.sch beyond the Cw removal, which is the only edit I was to make there.
- **The Cw wire loads are gone from the amp and CMFB schematics.** `signoff/guash.toml` still lists guash_core
  without a layout key, so the models configuration now simulates the core with no wiring at all until the
  core's cell there gets `layout = "build/layout/guash_core.mag"`, `mag_path = ["build/layout"]` and
  `parasitics = "c"`. I did not edit guash.toml.
- **signoff/pending:** I removed the rows core_layout, core_config and fault_layout. What they listed is now
  built and signs off.
- **Not judged:** well-tap distance and antenna rules. Signoff notes that it does not run antenna rules; the n and
  p rows each have a tap rail alongside.
- **The area has room to shrink.** There is empty space above the array, left of the array lines and right of
  the amplifier, and a compaction pass could take it back.
