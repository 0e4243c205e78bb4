# The residue-amplifier mode (MODE high): design notes

GUASH's second mode is the pipeline's first residue amplifier, a 1.5-bit x2 MDAC stage on the same core,
selected by the static pin MODE. It samples the input directly (no T/H ahead of it) and holds the residue

    OUTP - OUTN = G*(INP - INN) - D*S,   ideally G = 2, S = VR = VRP - VRN = 0.5 V,

with D = DP - DN in {-1, 0, +1} from two comparators at +-VR/4 = +-125 mV (guash_subadc). With MODE low GUASH is
the track-and-hold, and every T/H row is judged on the same netlist with MODE low.

## The parts

| part | file | what it adds |
|---|---|---|
| split Cs | xschem/guash_core.sch, layout/guash_core.tcl | each Cs (four 8 x 8 um units a side) as two halves: Cf (TA1, TB1) and Cd (TA2, TB2), one row A1 B1 A2 B2 B2 A2 B1 A1 in the dummy ring (doc/layout.md) |
| DAC switches | xschem/guash_sampler.sch | the sampling and flip TGs split per half (same widths a side); TA2/TB2 flip with MODE low or in the self-test, and go to VRP, VCMI or VRN by D in the residue configuration (MDC = MODE and not the latched TSEL); each control a NAND of two static inputs and P2, then two inverters |
| summing-node dummies | xschem/guash_sampler.sch | n 12/0.15 and p 24/0.35 lvt with source and drain on AIN (AIP), on only with MDC, clocked against P1E: they take back the bottom-plate TGs' channel charge, which Cf alone would carry onto the held common mode (design review M3) |
| second VCR pair | xschem/guash_vcr2.sch | copies of MVP and MVN on the core's stack nodes VP, VN, their gates on VCTRL with MODE high and at the rails with MODE low (design review M1, the speed lever) |
| sub-ADC | xschem/guash_subadc.sch | two four-input StrongARMs on sampled replicas of the input path, return-to-zero outputs behind a fixed deadline (doc/notes_subadc.md) |
| CMFB's TG5 | xschem/guash_cmfb.sch | the output equaliser on whenever P2 is low (the non-overlap gaps too), which breaks the neutralising pair's inner loop there (repair 1; both modes) |

## Polarity and the charge balance

INP is sampled on Cs = Cf + Cd at AIN (plates TA1, TA2); in hold Cf's plate TA1 flips to OUTP, Cd's plate TA2
goes to VRP for D = +1, VCMI for D = 0, VRN for D = -1, and TB2 to the opposite reference. Charge at AIN:
(Cf + Cd)(VCMI - VINP) = Cf(Vx - OUTP) + Cd(Vx - VDAC_A), so with Cd = Cf, OUTP - OUTN = 2(INP - INN) - D(VRP - VRN).
The common mode: (VRP + VRN)/2 = VCMI, so the DAC adds none; the input's own common mode reaches the output
times 2 (times 1 in the T/H).

## Speed (design review M1): the second VCR pair

With Cf alone in the feedback, beta falls from about 0.6 to 0.3 and the hold loop's unity frequency halves. The
goal (printed, not a row: calibration removes the linear part) is 0.4 % of the own final value at the 8.5 ns
read. tran_mdac on the schematic, ideal stand-in for the sub-ADC (development runs, not committed):

| lever | settle_err_pct ss_cold | sf_cold_lv | G ff_hot | stack current ss_cold |
|---|---|---|---|---|
| none (dummies n 8 / p 15) | 0.45 | - | 1.837 | 95 uA |
| MVP, MVN doubled (always on) | 0.157 | - | 1.834 | 128 uA |
| guash_vcr2 with MODE (dummies n 12 / p 24) | 0.152 | 0.406 | 1.824 | 128 uA |

The pair costs the T/H nothing with MODE low: its gates sit at the rails. Its first gate switches (lvt TGs)
leaked into VCTRL at ff_hot in the T/H mode, which pulled the held common mode from -23 to -70 mV; regular-Vt
n pass gates mended it (doc/failures.md). The bias changes with MODE, so the mode shows its own phase margins
and start-up (rows mdac_phase_margin, mdac_cm_phase_margin, mdac_cm_track_phase_margin, mdac_startup of
benches/mdac_loops.toml, run by `make mdac-loops` outside CI for time).

## The held common mode (design review M3): dummies, not centring

In the residue configuration the bottom-plate TGs' channel charge, left on the floating summing node as P1E
opens, divides by Cf instead of Cf + Cd, so the T/H's common-mode error from it doubles. Without cancellation
tran_mdac read +64 mV at ss_cold and -47 mV at ff_hot (schematic). Dummy devices with source and drain on the
summing node, turned on just after P1E opens (gates NOR(P1E, not MDC) and NAND(not P1E, MDC)), take the charge
back; they are off in the T/H configuration, which keeps the T/H's circuit. The n dummy sets the slow, cold end
(about -3 mV a um at ss_cold, -7 at ff_hot), the p dummy the fast, hot end (+0.2 and +7 mV a um). Sweep
(tran_mdac, schematic, with the second VCR pair; worst over the reads, mV):

| dummies n / p (um) | ss_cold | ff_hot |
|---|---|---|
| 12 / 20 | +14 | -54 (-35 settled) |
| 20 / 28 | -15 | -62 (-41 settled) |
| 28 / 36 | -39 | -70 (-46 settled) |
| 12 / 24 (kept) | +16 | -4 |

(the first three read their worst before VCTRL had settled from the deck's start value; the deck now starts
VCTRL at 0.46 VDD, with four warm-up cycles). With 12 / 24 the five corners read +16 (ss_cold), +9 (tt), +20
(ss_hot), +3 (ff_cold) and -4 mV (ff_hot) on the schematic. The dummies' channels add about 0.1 pF to each
summing node in the residue configuration's hold (beta -6 %).

## The sub-ADC against the main sample (design review M2, M4)

The comparators sample on their own cells, whose paths copy the main input path scaled to their 35 fF
(doc/notes_subadc.md). On the whole circuit the cells' sampling TGs kicked the input pins as they opened
(about 1.5 % of the input, 12 mV at full scale, 0.1 ns after P1E's 50 % point: their channel charge goes back
through the mux replicas and the 50 ohm). At ff_hot the main Cs, whose bottom plate opens on the same P1E, took
the kicked value: the DAC step read 1.7 % under G*VR/2 against the bench's source (tran_mdac, extracted core).
The cells now sample on P1E and P1EB delayed by two inverters (about 0.1 ns), after Cs has frozen its sample,
and the comparators' strobe follows the delayed clock. The cost is a sampling instant about 0.1 ns after Cs's:
8 mV near Nyquist, inside the redundancy's +-62.5 mV with the offset's 3 sigma (about 30 mV).

Decisions: the full-scale ones come about 0.05 ns after P2 rises, the ones 2 mV past a threshold 0.2-0.5 ns
after; the DAC switches follow 0.1-0.2 ns later. A decision after the deadline (0.4-0.8 ns after P2) leaves D = 0,
always inside the redundancy. tran_mdac's reads take D from DP/DN, so a D applied but not reported (or the
reverse) shows as a nonlinearity.

## Measurement

`scripts/guash_measure.py tran_mdac`: G, S and an offset c are fitted by least squares to the twelve read
residues with the D that the pins report; inl_pct is the worst deviation in % of the residue's 1.0 V full scale;
dac_ratio = S / (G*VR/2). The sampled input is the bench's source difference ahead of its 50 ohm (the pins carry
the samplers' kicks at the sampling instant). Tests: tests/test_measure_mdac.py.

## The mode's own loops and start-up (`make mdac-loops`, outside CI)

With MODE high the stack current rises, so the loops and start-up are judged again with the T/H's limits: rows of
`benches/mdac_loops.toml`, run by `make mdac-loops` outside CI for time (`signoff sim benches/mdac_loops.toml ac
startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at mode=1 -j 3 --out build/mdac_loops`, extracted core, the
circuit of commit 4a8ab6b):

| corner | A0 (dB) | PM (deg) | CM PM hold (deg) | CM PM track (deg) | start-up (cycles) | VCTRL settled (mV) |
|---|---|---|---|---|---|---|
| tt | 34.50 | 89.5 | 104.1 | 91.5 | 1 | 812.5 |
| ss_cold | 34.88 | 89.7 | 104.0 | 76.3 | 1 | 711.6 |
| ss_hot | 33.95 | 89.9 | 104.6 | 77.2 | 1 | 806.2 |
| ff_cold | 34.27 | 91.5 | 105.8 | 92.6 | 1 | 852.8 |
| ff_hot | not judged | | | | 1 | 952.9 |

Limits: PM at least 60, CM PMs at least 45 deg, start-up at most 20 cycles: met where judged. At ff_hot the ac
bench's operating point with MODE high lies 3.36 mV from its transient's (its own check allows 2 mV: the output
common mode 3.3 mV lower at DC than 40 ns into the held hold), so its loops were not judged there (pending
mdac_loops_ff_hot); the T/H's ac at ff_hot passes the same check. The start-up bench's alive rows are the T/H's
(a gain of +1): with MODE high its held samples are residues and those figures do not apply.

## Where the figures stand

The rows' figures at the five corners come from the clean-clone run at 36a0770 (`signoff run signoff/guash.toml`
in `.ci/run`, extracted core) and are in the README's results table: inl 0.03-0.09 %, G 1.809 (ff_hot) to
1.945 (ss_cold), dac_ratio 0.998-1.001, held common mode -19.1 (ff_cold) to +17.9 mV (ss_hot), the sub-ADC's trip
points -29.0 to +32.5 mV (3 sigma of 30 samples at tt), the self-test with MODE high PASS; settling 0.21 % at
ss_cold and under 0.05 % elsewhere (tran_mdac's settle_err_pct, the stretch row mdac_settle since). G at ff_hot
sits 0.5 % over its 1.8 limit: finite gain at the fast, hot corner, with the second pair's current and the
dummies' capacitance each taking a few tenths of a percent.
