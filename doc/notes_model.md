# guash_th real-number model: notes

The model is `model/guash_th.sv`, a SystemVerilog track-and-hold on real-valued pins (Icarus, `iverilog -g2012`).
Its parameters come from transistor runs of the whole circuit (extracted core, schematic sampler, clock
generator and self-test) at the same corner, made by the `model` command bench (`scripts/guash_model.py bench`,
decks `benches/model_dc.sp` and `benches/model_step.sp`). The bench then runs the model on the same step and
on a sine near Nyquist. The transistor SFDR near Nyquist is a separate bench (`benches/nyquist.sp`, `make
nyquist`, outside CI).

## Equations and where each parameter comes from

Per hold (CLK falls: the end of track; the hold follows):

| quantity | equation | parameter(s) | from |
|---|---|---|---|
| sampled input | x = vcp - vcn at CLK's fall, + vstep | TRACK_TAU_NS, TRACK_K1 ... TRACK_K4 | model_dc: each side's top plate (TA, TB) after a 5 mV step in a track, at nine levels |
| tracking | d(vc)/dt = (v - vc)/tau_side(v - VCMI); tau_side a table of nine (level, lag) points a side, linear between them and held at its ends (TRACK_PWL = 1, TRACK_UP/TP/UN/TN 0-8); the quartic tau(u) = TRACK_TAU*(1 + TRACK_K1 u + ... + TRACK_K4 u^4) stays as figures and as TRACK_PWL = 0 | as above | model_dc: each side's lag (first moment of the plate's response to the 5 mV step, from the source's ramp) at each level, as measured; the quartic by least squares over the 18 tail time constants |
| ramp correction | each sampled plate vc - dL_side(u)*s - dQ_side(u)*s^2, s the input's slope at CLK's fall (V/ns); dL, dQ tables of nine levels a side, linear between them (TRACK_RAMP = 1, TRACK_RU0-8, TRACK_LP/QP/LN/QN0-8) | as above | model_dc's last track: each source ramps up and down over +-0.27 V a side at 0.0368 V/ns (the full-scale sine's steepest slope near Nyquist); each plate's error = L*s + Q*s^2 at each level, less the same split of the model's own tracker (10 ps grid, lag table) on the same ramps |
| final value | vf = GAIN*(x + VOS) + K2*x^2 + K3*x^3 | GAIN, VOS_MV, K2, K3 | model_dc: held OUTP-OUTN 25 ns into a 30 ns hold, nine levels, cubic least squares |
| hold start | T_HOLD_NS after CLK's fall, vod = V_TRACK + KICK*x | T_HOLD_NS, V_TRACK, KICK | model_step: CLK fall to P2 rise; OUTP-OUTN 1 ns before CLK falls; the start that the fitted exponentials reach back to at P2's rise |
| settling | vod = y - s; dy/dt = (vf - y)/TAU (limited to SLEW), y(0) = v0 + s(0); s = SLOW_FRAC*(vf - v0)*exp(-t/TAU2) | TAU_NS, SLEW_V_PER_NS, TAU2_NS, SLOW_FRAC | model_step: error 4.5-7.5 ns after P2 rises (slow part), then the error less the slow part from 10 % down (main pole); fastest slope in the first 3 ns |
| outputs | voutp/voutn = VCMI + VOCM +- vod/2; in track vod = V_TRACK | VOCM_MV | model_dc: mean held output CM minus VCMI |

Conventions shared with `scripts/guash_measure.py` (tran): the hold starts when P2 rises (50 %); the settling
error is read 8.5 ns after it against the same polarity's hold stretched to 60 ns; the model reads its own
output the same way (T_HOLD_NS + 8.5 ns after CLK's fall). Of two polarities the model takes the slower (larger
TAU, TAU2, SLOW_FRAC, the more negative KICK, the smaller SLEW). Two conventions differ from tran's:

- The sampled input is read 0.5 ns before P1E falls, not at P1E's fall: at that instant the pins carry the
  sampler's kick through the 50 ohm sources (+2.25 mV of a 0.5 V step at tt, model_dc, and +9 mV 0.1 ns later).
  tran's `gain` reads it at P1E's fall, so its gain is about 0.45 % lower than the DC fit's at tt (0.9739 against
  0.9801 at +FS); its `gain_err_pct` is conservative by that much.
- `settle_match_pct` is in % of the full-scale step's own final value (about 0.49 V differential), the
  denominator of tran's `settle_err_pct`; against the 1.0 Vpp range it would read half.

What the model leaves out: noise (ngspice's transient devices are silent, and the model adds none), droop in the
hold, the clock pair skew, the self-test's test capacitor other than as `vstep`, and any memory from one hold
into the next (the output is reset to V_TRACK in every track). The flip switches' first charge sharing is
replaced by the start the exponentials reach back to (KICK), so the model's first 0.3 ns of each hold is not
the circuit's.

## Runs and figures

`signoff sim signoff/guash.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3 --out build/model_final`
(commit 915f2e8, with a1566fe's removal of a stale record before each deck for the corners that started later;
extracted core with the schematic sampler, clock generator and self-test; about 4 minutes a
corner, one ngspice run at a time in each):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| GAIN (incremental gain at 0) | 0.98011 | 0.99118 | 0.98556 | 0.96994 | 0.96164 |
| incremental gain at +0.25 V a side (-0.25 V within 0.0001) | 0.97537 | 0.98838 | 0.97585 | 0.96652 | 0.94841 |
| K3 (V/V^3) | -0.00632 | -0.00377 | -0.01296 | -0.00457 | -0.01762 |
| cubic share at full scale | -0.16 % | -0.095 % | -0.33 % | -0.12 % | -0.46 % |
| VOS_MV; fit residual (uV) | 0.002; 11 | -0.038; 35 | 0.018; 28 | 0.001; 4 | 0.106; 36 |
| VOCM_MV (held CM - VCMI) | +9.3 | +20.5 | +12.7 | +1.5 | -16.1 |
| TAU_NS | 0.374 | 0.608 | 0.516 | 0.454 | 0.399 |
| TAU2_NS; SLOW_FRAC | 1.03; 0.005 | 1.24; 0.227 | 0.87; 0.163 | 1.47; 0.006 | none; 0 |
| SLEW_V_PER_NS; T_HOLD_NS | 3.22; 0.843 | 1.21; 1.209 | 1.56; 1.201 | 6.18; 0.621 | 3.62; 0.700 |
| track tau over the levels (ns) | 0.148-0.250 | 0.235-0.622 | 0.255-0.393 | 0.101-0.163 | 0.144-0.175 |
| TRACK_TAU_NS; quartic fit residual (ps) | 0.192; 5 | 0.474; 74 | 0.344; 9 | 0.130; 2 | 0.156; 3 |
| circuit settling error (%) | 0.00022 | 0.0479 | 0.00225 | 0.000022 | 0.000044 |
| model settling error (%) | 0.00021 | 0.0447 | 0.00176 | 0.00017 | 0.00000003 |
| settle_match_pct (row model_match, at most 0.1) | 0.000053 | 0.0031 | 0.00049 | 0.00019 | 0.000044 |
| settle_match_signed_pct (model - circuit) | -0.000053 | -0.0031 | -0.00049 | -0.00019 | -0.000044 |
| sfdr_dbc (model, 64 samples at 24.22 MHz) | 64.8 | 43.8 | 58.0 | 70.3 | 58.7 |

The circuit's settling errors agree with tran's settle row (0.00020 % at tt, 0.048 % at ss_cold in the README's
run). The signed difference is negative at every corner: the model's error is the smaller one (at ff_cold and
ff_hot the circuit's error is an overshoot of 0.00001-0.00004 %, which the model does not have). At ss_cold the
model settles faster than the circuit by 0.003 % of the step: its slow part is fitted 1 ns before the read,
where the circuit's tail is still slowing down (its local time constant grows from 0.97 ns at 3 ns to 1.35 ns
at 8 ns). Moving the slow part's window to 5.5-7.5 ns cut that to 0.0009 % at ss_cold but lost the slow part at
ff_cold (offline, with the same records); the window stays at 4.5-7.5 ns. The locked row model_match (at most
0.1 %) is met at every corner by a factor of 30 or more.

The hold-phase settling is not one pole: at ss_cold 23 % of the step settles with 1.24 ns, the rest with
0.61 ns; at tt 0.5 % with 1.03 ns. A one-pole fit over the tail (2 % to 0.02 %) read 0.50 ns at tt and 1.24 ns
at ss_cold (model_step records, offline). Extrapolated by hand from the hold's start (no model run), such a
pole gives about 1/30 of the circuit's error at the read at tt and 2.5 times it at ss_cold.

## SFDR near Nyquist: transistors against the model

`make nyquist` = `signoff sim signoff/guash.toml nyquist --corner ss_cold,tt -j 2 --out build/nyquist`
(whole circuit, extracted core, 1.0 Vpp at 23.4375 MHz = 15/32 of the clock, 32 held samples after 8 warm-up
holds, read 8.5 ns after P2 rises; run at commit 297f749, the deck unchanged since). The model on the same
input: `python3 scripts/guash_model.py sine build/MODEL_RUN/spec/model/CORNER/model_params.txt VCMI 32`, with
the parameters of a model bench run at that corner.

| corner | transistors | model, no tracking term | model, tau quadratic in the level | model, tau quartic (kept) |
|---|---|---|---|---|
| ss_cold | 44.56 dBc (HD3, bin 13) | 72.46 dBc | 44.91 dBc | 44.04 dBc |
| tt | 66.76 dBc (HD3, bin 13) | not run | 66.03 dBc | 64.91 dBc |

The first model (hold transfer and settling only) read 27.9 dB above the transistors at ss_cold, so the model
gained the tracking term. The spur is HD3: the track time constant through the 50 ohm source, the input mux and
the sampling switches depends on the level. At ss_cold it peaks at 0.62 ns about 60-120 mV above VCMI (both
transmission-gate devices weak at 1.62 V, -40 C) and falls to 0.24 ns at -0.25 V; its even part gives the
differential HD3 (first order: HD3/fundamental = TRACK_TAU*w*|K2|*a^2/4, a the side's peak), its odd part
cancels between the sides. A quadratic in the level left 130 ps of residual at ss_cold and the model on it read
0.35 dB above the transistors; the quartic leaves 74 ps and reads 0.52 dB below at ss_cold and 1.85 dB below at
tt, so the model does not flatter the circuit there. The quadratic columns come from the model bench run at
commit 504a7c3 (build/model); the quartic ones from build/model_final.

The stretch row sfdr (at least 50 dBc on the model at ss_cold) is missed: 43.8 dBc (44.0 dBc on 32 samples,
44.6 dBc on transistors). The cause is the sampling path's tracking at ss_cold, not the amplifier: without the
tracking term the model reads 72 dBc there. The architecture's track time constant budget (0.3 ns, pending
`track_tau_budget`, estimated 0.42 ns) is exceeded at the levels above VCMI (0.62 ns, model_dc at ss_cold).

Since then the sampler was resized (doc/notes_track.md, attempt 2: sampling TG n 70 um, mux input-path p 480
um): at ss_cold the model bench reads sfdr_dbc 60.3 dBc (row met), the transistors 54.7 dBc on 32 samples, with
HD5 as their worst spur. The model's quartic tracking term under-reads that HD5, so the model now reads about
6 dB above the transistors (60.5 dBc on the same 32 samples); the figures above are the first sampler's. The
next section replaces that tracking term: the model then reads 1.8 dB above the transistors at ss_cold.

## Tracking term from the measured lags (the resized sampler)

With the resized sampler the model's quartic tau(v) read 5.8 dB above the transistors at ss_cold. Two changes,
each run at ss_cold (`signoff sim signoff/guash.toml model --corner ss_cold`, extracted core, schematic sampler,
clock generator and self-test, this tree after `make netlists rtl layout`):

1. The quartic replaced by each side's nine measured points, linear between them (commit 845a560): 58.6 dBc on
   the bench's 64 samples, 58.8 dBc on 32 (HD3 and HD5 both 58.8). Still 4.1 dB above the transistors: the
   points are the step's tail time constants (fitted from 80 % to 2 % of the step), and the path is not one
   pole (the pin behind 50 ohm, the mux's node, the plate), so the early part of the step is faster than the tail.
2. The points are the lags instead (commit 010f88d, scripts/guash_model.py track_lags): the first moment of each
   plate's response to the 5 mV step, counted from the source ramp's midpoint. For a sine the plate trails the
   source by that lag times dv/dt (first order in w). At ss_cold the lags span 0.123-0.458 ns where the tail
   time constants span 0.197-0.460 ns; they agree at the peak above VCMI and differ below it.

SFDR near Nyquist at ss_cold, 1.0 Vpp at 23.4375 MHz, 32 held samples (transistors: `signoff sim
signoff/guash.toml nyquist --corner ss_cold --out build/m2_nyq`; model: `python3 scripts/guash_model.py sine
build/m2_model_lag/spec/model/ss_cold/model_params.txt 0.7614136 32`, VCMI the model_dc record's mean; the
quartic and the tail-tau table on the same run's parameters; harmonics of the 32 samples, dBc):

| run | SFDR (spur) | HD3 | HD5 | HD7 | HD9 | against the transistors |
|---|---|---|---|---|---|---|
| transistors | 54.68 (HD5) | 62.2 | 54.7 | 59.5 | 72.1 | - |
| model, quartic (TRACK_PWL = 0) | 60.53 (HD3) | 60.5 | 63.3 | 87.1 | 113.9 | +5.85 dB |
| model, table of tail time constants | 58.82 (HD3) | 58.8 | 58.8 | 63.2 | 77.6 | +4.14 dB |
| model, table of lags (kept) | 56.50 (HD5) | 60.6 | 56.5 | 61.7 | 75.3 | +1.82 dB |

The model bench's own row (64 samples at 24.22 MHz): sfdr_dbc 56.20 dBc (row sfdr, at least 50: met; 60.27
with the quartic, 58.56 with the tail-time-constant table); settle_match_pct 0.0048 % (unchanged: the tracking
term does not enter the step's settling). The model now reads 1.8 dB above the transistors at ss_cold: within
3 dB, so the rule holds, but it still reads above them, not below. Its HD5 and HD7 are 1.8-2.2 dB short and its
HD3 1.6 dB too large; what the first-order tracking leaves out (the source-to-pin and mux-node dynamics beyond
their first moment) was not looked for here. The harmonics are read from the 32 samples' DFT by a scratch
script (not committed); the quartic row uses the kept run's parameters with TRACK_PWL = 0, the tail-table row
the run at 845a560 (build/m2_model, its other parameters the same to the printed digits).

At tt (`signoff sim signoff/guash.toml model --corner tt --out build/m2_model_lag_tt`, and `signoff sim
signoff/guash.toml nyquist --corner tt --out build/m2_nyq_tt`; the model on 32 samples with VCMI 0.8460217):

| run | SFDR (spur) | HD3 | HD5 | HD7 | against the transistors |
|---|---|---|---|---|---|
| transistors | 65.36 (HD3) | 65.4 | 78.6 | 95.4 | - |
| model, quartic (TRACK_PWL = 0) | 68.25 (HD3) | 68.2 | 87.8 | 140.1 | +2.89 dB |
| model, table of lags (kept) | 65.55 (HD3) | 65.5 | 84.8 | 96.2 | +0.19 dB |

At tt the lags span 0.133-0.263 ns, nearly linear in the level, and the model bench's row reads 65.35 dBc on its
64 samples (68.17 with the quartic); settle_match_pct 0.000035 %. With the resized sampler the quartic had come
to read 2.9 dB above the transistors at tt as well.

The other corners ran the bench with the lag table (`signoff sim signoff/guash.toml model --corner
ff_cold,ff_hot,ss_hot -j 2 --out build/m2_model_lag_rest`), model only: no transistor nyquist run was made there,
so the model is not compared with the circuit at these corners.

| figure | ss_hot | ff_cold | ff_hot |
|---|---|---|---|
| track lag over the levels (ns) | 0.190-0.349 | 0.118-0.193 | 0.183-0.209 |
| sfdr_dbc, 64 samples: lag table (quartic on the same parameters) | 60.48 (59.45) | 62.19 (64.61) | 57.47 (57.50) |
| settle_match_pct | 0.00075 | 0.000028 | 0.000042 |

## What the first-order tracking leaves out near Nyquist at ss_cold

The table of lags left the model 1.8 dB above the transistors at ss_cold. Three candidates were looked for on
the transistors, in a scratch copy of benches/nyquist.sp that also saves the sources, the plates TA and TB, the
bottom plates AIN and AIP, the mux nodes and the sampler's clocks (same stimulus, `signoff sim ... --corner
ss_cold`, extracted core; it gave the same 54.68 dBc as build/m2_nyq). Harmonics of the 32 samples, in mV of a
0.5 V fundamental (phase from the fundamental's):

| quantity (ss_cold, 32 samples) | H3 | H5 | H7 | H9 |
|---|---|---|---|---|
| held samples, through the inverse of the DC fit's cubic | 0.317 | 0.921 | 0.526 | 0.124 |
| TA - TB at CLK's fall (before the sampling edge) | 0.366 | 0.908 | 0.540 | 0.139 |
| TA - TB 0.4 ns after CLK's fall | 0.367 | 0.908 | 0.540 | 0.138 |
| the lag-table tracker (offline replica of the model) at CLK's fall | 0.437 | 0.748 | 0.411 | 0.085 |

- (a) a signal-dependent sampling instant, and (c) the held charge injection's level dependence: ruled out. The
  HD5 and HD7 of the held samples are already on the plates before P1E falls (0.908 against 0.921 mV of H5);
  the bottom plate switch opens at VCMI, and the top plate switch (P1 falls 245 ps after P1E) only moves
  charge that stays on the floating bottom plates. The DC fit leaves 26 uV (no static fifth-order term of the
  size of the missing 0.15 mV), and with the pins at rest the plates come within 25 uV of them 6 ns into a
  track that started from the previous level's held output, and within 2 uV at 8 ns (model_dc, ss_cold).
- (b) the path's dynamics beyond its small-signal first moment: it is this, as a large-signal effect. A second
  moment from the same 5 mV steps (their b2, -0.015 to +0.008 ns^2) moves H5 by under 0.01 mV; the steps show no
  slow tail (at +0.13 V the error falls with one time constant, about 0.47 ns, to 0.004 % of the step 4.4 ns
  after it). On the sine, and on a full-scale ramp in a long
  track (next paragraph), the plate departs from the lag-table tracker by up to 0.9 mV for a few ns after the
  level crosses 50-100 mV above VCMI and the departure depends on the direction of travel. By hand, that is where
  the sampling and mux NMOS come to their threshold (VGS about 0.8 V with the body effect at 1.62 V, -40 C); no
  device was probed.

Attempts (ss_cold; transistors from the probe run above, the model on the 32 samples as before; dBc):

| run | SFDR (spur) | HD3 | HD5 | HD7 | HD9 | against the transistors | kept |
|---|---|---|---|---|---|---|---|
| transistors | 54.68 (HD5) | 62.2 | 54.7 | 59.5 | 72.1 | - | - |
| model, table of lags (before) | 56.50 (HD5) | 60.6 | 56.5 | 61.7 | 75.3 | +1.82 dB | replaced |
| offline: the step's second moment added (-b2*v'') | H5 0.741 mV at the plates (0.748 before) | | | | | no change | no |
| offline: the ramps' lag L as the table | H5 0.745, H3 0.636 mV at the plates | | | | | worse | no |
| offline: the ramps' even term added, less the tracker's own tau*tau'*s^2 by hand | H5 1.141 mV at the plates | | | | | overshoots | no |
| model with the ramp correction (kept) | 55.37 (HD5) | 60.5 | 55.4 | 60.2 | 71.4 | +0.69 dB | yes |
| model, ramp tables from ramps at half the slope (0.0184 V/ns) | 54.99 (HD5) | 60.5 | 55.0 | 59.5 | 70.3 | +0.31 dB | no |
| model, the mean of the two slopes' tables | 55.18 (HD5) | 60.5 | 55.2 | 59.8 | 70.9 | +0.50 dB | no |
| offline: the tables interpolated in the slope between the two ramps | H5 0.864 mV at the plates | | | | | +0.01 mV | no |

The kept form: the model's own tracker is run (in scripts/guash_model.py, model_track, a replica of the
model's 10 ps grid as its bench drives it) on the same ramps as the transistors, and only the difference of
the two splits goes into the model: dL (-9.4 to -1.2 ps at ss_cold) and dQ (-0.47 to +0.21 ns^2/V).
The half-slope rows used a scratch copy of model_dc.sp with the ramps at half the slope (30 ns each, `signoff sim`
at ss_cold, build/m3/half_ss), their tables put into the kept run's parameter file by hand. At all levels but
+0.125 V and the ramps' ends (+-0.25 V) the two slopes give the same dL within 0.4 ps and the same dQ within
0.08 ns^2/V: on a ramp the even term does go as s^2. Reading the tables at the slope that the sine has at each
level (interpolated between the two ramps) moves H5 by only 0.01 mV, so the half-slope tables' closer reading
is not a better measurement of the slope law; picking them for it would fit the model to the nyquist result. Not
kept; model_dc keeps the one ramp at the full-scale sine's slope.
Offline, the even term with other powers of the slope (|s|^0 to |s|^4 scaled at the ramp's slope) fits the
transistor plates no better than s^2 (rms of the differential plate error 0.094 mV with s^2, 0.301 mV without the
correction, 0.097-0.169 mV with the other powers).

Runs: `taskset -c 7 signoff sim signoff/guash.toml model --corner ss_cold --out build/m3_model` and `--corner tt
--out build/m3_model_tt` (extracted core, schematic sampler, clock generator and self-test, this tree after `make
netlists rtl layout`); the model on 32 samples with `python3 scripts/guash_model.py sine
build/m3_model/spec/model/ss_cold/model_params.txt 0.7614104 32` (tt: 0.8460195, the records' VCMI means);
transistors at tt rerun fresh (`signoff sim signoff/guash.toml nyquist --corner tt --out build/m3_nyq_tt`: 65.35
dBc, the same as build/m2_nyq_tt to the printed digits).

| figure | ss_cold | tt |
|---|---|---|
| ramp lag over the levels (ns, transistors) | 0.121-0.443 | 0.135-0.250 |
| largest dL (ps); dQ range (ns^2/V) | 9.4; -0.47 to +0.21 | 3.8; -0.066 to -0.017 |
| sfdr_dbc, model bench (64 samples at 24.22 MHz; row sfdr, at least 50) | 55.02 | 65.31 |
| settle_match_pct (row model_match, at most 0.1) | 0.0048 | 0.000035 |
| SFDR on 32 samples: transistors / model, lag table / model, ramp correction | 54.68 / 56.50 / 55.37 | 65.35 / 65.55 / 65.50 |
| HD5 on 32 samples: transistors / model, ramp correction | 54.7 / 55.4 | 78.6 / 83.1 |

At tt the model reads 0.15 dB above the transistors (HD3 its worst spur on both). At ss_cold it reads 0.69 dB
above: closer than 1.82 dB, within 3 dB, but not within 0.5 dB. The residue is the plates' HD5 (0.852 mV with the
correction against 0.908 mV on the transistors at CLK's fall, 6 %) and the sampling event's own 0.013 mV of H5
(held against plates); a correction measured on one ramp at one slope stands in for a memory that depends on
the path (the sine's tracks start at the previous held sample and cross the levels at other slopes).
The model bench's other figures did not move (GAIN, K3, settling and settle_match_pct as in the runs above).

The other corners with the ramp correction (`signoff sim signoff/guash.toml model --corner ff_hot,ff_cold,ss_hot
-j 1 --out build/m3_model_rest`), model only, no transistor nyquist run there:

| figure | ss_hot | ff_cold | ff_hot |
|---|---|---|---|
| ramp lag over the levels (ns, transistors) | 0.186-0.349 | 0.122-0.189 | 0.183-0.206 |
| largest dL (ps); dQ range (ns^2/V) | 5.6; -0.122 to -0.014 | 3.2; -0.062 to -0.011 | 2.2; -0.055 to +0.012 |
| sfdr_dbc, 64 samples: ramp correction (lag table alone, earlier run) | 60.44 (60.48) | 62.08 (62.19) | 57.49 (57.47) |
| settle_match_pct | 0.00075 | 0.000028 | 0.000042 |

## Against the self-test's reworked sampler (main at ef95059)

The runs above are on this branch's base (dafac16). main has since enlarged the self-test's Ct (60 fF on each
summing node, beta about 3 % lower). On a scratch copy of main ef95059 with this branch's model files and
configuration block (`make netlists rtl layout`, then `signoff sim signoff/guash.toml model --corner ss_cold,tt
-j 2` and `signoff sim signoff/guash.toml nyquist --corner ss_cold`):

| figure | tt | ss_cold |
|---|---|---|
| GAIN | 0.97929 | 0.99037 |
| TAU_NS; TAU2_NS; SLOW_FRAC | 0.391; 1.06; 0.005 | 0.628; 1.26; 0.269 |
| circuit / model settling error (%) | 0.00025 / 0.00026 | 0.0552 / 0.0513 |
| settle_match_pct (signed) | 0.000025 (-0.000025) | 0.0039 (-0.0039) |
| sfdr_dbc (model, 64 samples) | 64.8 | 43.7 |
| SFDR on 32 samples: transistors / model | not run | 44.56 / 44.00 dBc |

The tracking terms did not move (the sampling path is unchanged); the model still reads below the transistors
at ss_cold.

## The planted fault that moves a model parameter

`tests/faults/amp_pmos_min_length.patch`: MP1/MP2 at L = 0.35 um (the kit's least) instead of 0.85 um, in the
drawing script and the schematic. On a patched copy (`make netlists rtl layout`, then `signoff sim`):

| run | good design | patched copy |
|---|---|---|
| ac, ol_gain at tt (dB) | 34.5 (README's run) | 27.9 |
| ac, ol_gain at ff_hot (dB, the fault's row ol_gain_ff_hot, at least 30) | 32.16 (this branch) | 23.75 |
| model at tt: GAIN; K3; sfdr_dbc | 0.9801; -0.0063; 65.9 | 0.9551; -0.0171; 58.5 |

The model columns are from the model bench at commit 504a7c3's scripts (quadratic tracking) on both sides.

## Failures met while building the model

1. **The DC fit read a sign-dependent term** (residuals of +-0.26 mV that alternated with the level at ss_cold,
   the gain rising from 0.9817 to 0.9878 with the level). Cause: the sampled input was read at P1E's fall, where
   the pins carry the sampler's kick (+1.2 mV differential at ss_cold, +2.25 mV at tt, at a 0.5 V
   differential level), larger for smaller levels in relative terms. Fix: the input is read 0.5 ns before P1E
   falls (the pins are flat there). Residual after the fix: 37 uV at ss_cold, 9 uV at tt; the cubic share at full scale -0.10 % and
   -0.16 % (it read +0.44 % and -0.36 % before).
2. **The model's hold started at the clock's fall and ran one step into the next track.** Smoke test of the
   first version: the output moved 10 ps after CLK fell instead of T_HOLD_NS later, and one grid step after CLK
   rose. Cause: a race on the fixed grid between the time step and the clock's edge blocks. Fix: the hold starts
   only after a fall seen since the last rise, and the settling runs only while CLK is low.
3. **Track time constants of 0.058 ns and 0.170 ns at +-0.25 V (ss_cold)**, against 0.23-0.62 ns at the other
   levels. Cause: the small step came 5 ns into a track that had started with the full swing from the previous
   level (about 0.48 V on a side), whose slow tail (1 mV left at ss_cold) lay under the 5 mV step's response.
   Fix: each level first runs a regular cycle, so that the stretched track starts with the plates at the held
   output, close to the level; the 18 time constants then lie on one smooth curve.
4. **One pole could not follow the hold's settling** (see above): fitted over the tail only, it would give
   2.5 times the circuit's settling error at ss_cold (by hand from the fitted numbers). Fix: a main pole plus a
   slow part, each fitted on its own window, and the start that they reach back to.
