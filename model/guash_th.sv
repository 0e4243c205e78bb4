`timescale 1ns / 1ps
// guash_th: real-number model of the GUASH track-and-hold (behaviour at its pins, no transistors).
//
// What it models, per hold (clk falls: the end of track, P1; the hold, P2, follows):
//   sampled input   x  = (vinp - vinn) at clk's fall, through the track switches (below), + vstep
//   final value     vf = GAIN*(x + VOS) + K2*x^2 + K3*x^3                 (the DC transfer bench's fit)
//   hold start      T_HOLD_NS after clk's fall (P2 rising), the output at v0 = V_TRACK + KICK*x: the flip
//                   switches' first charge sharing moves the output the wrong way (KICK < 0)
//   hold settling   vod = y - s, with step D = vf - v0:
//                     d(y)/dt = (vf - y)/TAU, limited to +-SLEW, y(0) = v0 + s(0)     (main pole, slew limit)
//                     s = SLOW_FRAC*D*exp(-t/TAU2)          (the share of the step that settles slowly: a doublet)
//                   so that vf - vod = (vf - y) + s: the error's tail is s, its fast part the main pole's.
//   outputs         voutp/voutn = VCMI + VOCM +- vod/2
//   track           vod = V_TRACK (the amplifier's outputs are equalised in track)
// GAIN is the closed-loop gain of the flip-around loop, 1/(1 + 1/(A0*beta)) less the charge lost on the
// summing nodes; it is taken from the fit directly, not rebuilt from A0 and beta.
// Tracking through the switches (TRACK_TAU_NS > 0): each side's sampling capacitor follows its input
// through a first-order network whose time constant depends on that side's level about VCMI,
//   d(vc)/dt = (v - vc)/tau_side(u), u = v - vcmi,
// the switches' on-resistance over the signal; TRACK_TAU_NS = 0 samples the pins directly. tau_side is either
//   TRACK_PWL = 0: tau(u) = TRACK_TAU_NS * (1 + TRACK_K1*u + TRACK_K2*u^2 + TRACK_K3*u^3 + TRACK_K4*u^4),
//                  one curve for both sides (the model bench's quartic least-squares fit), or
//   TRACK_PWL = 1: the measured points themselves, per side: a table of nine (level, tau) points, tau the
//                  plate's delay behind the source for a small step there (its first moment, which sets the
//                  lag on a sine; the model bench's track_lags),
//                  (TRACK_UP0, TRACK_TP0) ... (TRACK_UP8, TRACK_TP8) for INP's plate and TRACK_UN*, TRACK_TN* for
//                  INN's, levels ascending;
//                  tau(u) = TP_i + (TP_i+1 - TP_i)*(u - UP_i)/(UP_i+1 - UP_i) for UP_i <= u <= UP_i+1,
//                  tau(u) = TP0 below UP0 and TP8 above UP8 (held at the table's ends).
//                  At ss_cold tau peaks sharply 60-130 mV above VCMI; the quartic smooths that peak and its HD5
//                  (doc/notes_model.md), the table keeps it. The quartic is fitted to the step's tail time
//                  constant, which is slower than the lag below VCMI (the path is not one pole).
// The ramp correction (TRACK_RAMP = 1): the sampled plate of each side is the tracker's, less what that tracker
// leaves out on a large signal, to second order in the input's slope s = dv/dt (V/ns) at clk's fall,
//   vc_sampled = vc - dL_side(u)*s - dQ_side(u)*s^2,   u = v - vcmi,
// dL and dQ tables of nine points (TRACK_RU0..8; TRACK_LP*, TRACK_QP* for INP, TRACK_LN*, TRACK_QN* for INN),
// linear between them and held at their ends. The model bench measures them on a full-scale up and down ramp
// of each source in a long track at the full-scale sine's steepest slope near Nyquist: the transistors' error
// source - plate = L*s + Q*s^2 at each level, less the same split of this tracker's own error on the same ramps
// (scripts/guash_model.py ramp_terms). The lag table comes from 5 mV steps at rest; on a large signal, crossing
// the levels 50-100 mV above VCMI (ss_cold; where, by hand, the sampling and mux NMOS reach their threshold)
// leaves the plate a memory of a few ns that the small steps do not show (doc/notes_model.md). s is the input's
// change over the last grid step in track; with inputs at rest at clk's fall (the step bench) the correction is 0.
// The even part of tau gives the differential HD3 (first order: HD3/fundamental = TRACK_TAU*w*|K2|*a^2/4 for a
// side's peak a) and, with sharper shapes, HD5 and above; the odd part cancels between the sides.
// The defaults are the tt figures of the model bench, rounded (signoff sim signoff/guash.toml model --corner tt,
// extracted core, doc/notes_model.md); every corner's run passes its own. vinp and vinn stand for the sources
// behind the bench's 50 ohm (TRACK_TAU_NS holds the 50 ohm); in steady state they equal the pins.
// Time: the outputs are updated on a fixed grid of TSTEP_NS; each step of the exponentials is exact.
module guash_th #(
  parameter real GAIN          = 0.980,  // closed-loop gain, V/V (held final value / sampled input)
  parameter real VOS_MV        = 0.0,    // input-referred offset, mV
  parameter real K2            = 0.0,    // second-order term of the held transfer, V/V^2
  parameter real K3            = -0.0063, // cubic (compression) term of the held transfer, V/V^3
  parameter real TAU_NS        = 0.37,   // hold-phase settling: the main pole's time constant, ns
  parameter real SLEW_V_PER_NS = 3.2,    // differential output slew limit, V/ns
  parameter real TAU2_NS       = 1.03,   // time constant of the slowly settling share of the step, ns
  parameter real SLOW_FRAC     = 0.005,  // that share, of the step from the hold's start (0: one pole)
  parameter real KICK          = -0.59,  // output at the hold's start per volt of sampled input, V/V
  parameter real VOCM_MV       = 9.3,    // held output common mode minus VCMI, mV
  parameter real T_HOLD_NS     = 0.84,   // clk's fall (50 %) to the hold's start (P2 rising, 50 %), ns
  parameter real V_TRACK       = 0.0,    // differential output during track, V
  parameter real TRACK_TAU_NS  = 0.19,   // track time constant from the 50 ohm source through the switches, ns
                                         // (0: the pins are sampled directly)
  parameter real TRACK_K1      = 1.06,   // its relative change per volt of the side's level about VCMI, 1/V
  parameter real TRACK_K2      = 0.55,   // its relative change per volt squared, 1/V^2
  parameter real TRACK_K3      = 0.0,    // per volt cubed, 1/V^3
  parameter real TRACK_K4      = 0.0,    // per volt to the fourth, 1/V^4
  parameter integer TRACK_PWL   = 0,    // 1: tau from the per-side tables below instead of the quartic
  // the per-side tables (TRACK_PWL = 1): levels about VCMI (V, ascending) and tau there (ns); the defaults,
  // unused while TRACK_PWL = 0, are a flat 0.19 ns over the nine nominal levels
  parameter real TRACK_UP0 = -0.25, TRACK_UP1 = -0.1875, TRACK_UP2 = -0.125, TRACK_UP3 = -0.0625, TRACK_UP4 = 0,
  parameter real TRACK_UP5 = 0.0625, TRACK_UP6 = 0.125, TRACK_UP7 = 0.1875, TRACK_UP8 = 0.25,  // INP's plate (TA)
  parameter real TRACK_TP0 = 0.19, TRACK_TP1 = 0.19, TRACK_TP2 = 0.19, TRACK_TP3 = 0.19, TRACK_TP4 = 0.19,
  parameter real TRACK_TP5 = 0.19, TRACK_TP6 = 0.19, TRACK_TP7 = 0.19, TRACK_TP8 = 0.19,
  parameter real TRACK_UN0 = -0.25, TRACK_UN1 = -0.1875, TRACK_UN2 = -0.125, TRACK_UN3 = -0.0625, TRACK_UN4 = 0,
  parameter real TRACK_UN5 = 0.0625, TRACK_UN6 = 0.125, TRACK_UN7 = 0.1875, TRACK_UN8 = 0.25,  // INN's plate (TB)
  parameter real TRACK_TN0 = 0.19, TRACK_TN1 = 0.19, TRACK_TN2 = 0.19, TRACK_TN3 = 0.19, TRACK_TN4 = 0.19,
  parameter real TRACK_TN5 = 0.19, TRACK_TN6 = 0.19, TRACK_TN7 = 0.19, TRACK_TN8 = 0.19,
  // the ramp correction (TRACK_RAMP = 1): what the tracker above leaves out on a full-scale ramp, per side, at the
  // levels TRACK_RU0..8 about VCMI (V, ascending): a lag dL (ns) and an even term dQ (ns^2/V); the defaults are 0
  parameter integer TRACK_RAMP  = 0,    // 1: the sampled plates carry the ramp correction
  parameter real TRACK_RU0 = -0.25, TRACK_RU1 = -0.1875, TRACK_RU2 = -0.125, TRACK_RU3 = -0.0625, TRACK_RU4 = 0,
  parameter real TRACK_RU5 = 0.0625, TRACK_RU6 = 0.125, TRACK_RU7 = 0.1875, TRACK_RU8 = 0.25,
  parameter real TRACK_LP0 = 0.0, TRACK_LP1 = 0.0, TRACK_LP2 = 0.0, TRACK_LP3 = 0.0, TRACK_LP4 = 0.0,
  parameter real TRACK_LP5 = 0.0, TRACK_LP6 = 0.0, TRACK_LP7 = 0.0, TRACK_LP8 = 0.0,
  parameter real TRACK_QP0 = 0.0, TRACK_QP1 = 0.0, TRACK_QP2 = 0.0, TRACK_QP3 = 0.0, TRACK_QP4 = 0.0,
  parameter real TRACK_QP5 = 0.0, TRACK_QP6 = 0.0, TRACK_QP7 = 0.0, TRACK_QP8 = 0.0,
  parameter real TRACK_LN0 = 0.0, TRACK_LN1 = 0.0, TRACK_LN2 = 0.0, TRACK_LN3 = 0.0, TRACK_LN4 = 0.0,
  parameter real TRACK_LN5 = 0.0, TRACK_LN6 = 0.0, TRACK_LN7 = 0.0, TRACK_LN8 = 0.0,
  parameter real TRACK_QN0 = 0.0, TRACK_QN1 = 0.0, TRACK_QN2 = 0.0, TRACK_QN3 = 0.0, TRACK_QN4 = 0.0,
  parameter real TRACK_QN5 = 0.0, TRACK_QN6 = 0.0, TRACK_QN7 = 0.0, TRACK_QN8 = 0.0,
  parameter real TSTEP_NS      = 0.01    // output update grid, ns
) (
  input  logic clk,          // high = track (P1), low = hold (P2); samples at clk's fall
  input  real  vinp, vinn,   // input pins (V)
  input  real  vcmi,         // common-mode reference (V)
  input  real  vstep,        // differential test step referred to the held output at unity gain (V),
                             // taken at the start of a hold; 0 in normal mode
  output real  voutp, voutn  // held outputs (V); valid at any time (updated on a fixed time grid)
);
  real vcp, vcn;         // the sampling capacitors' top plates (the tracked input), V
  real x;                // the sampled differential input of this hold, V
  real vf;               // this hold's final value, V
  real vod;              // the differential held output, V
  real y;                // its main-pole part, V
  real s;                // its slow part, V
  real t_fall;           // time of clk's last fall, ns
  logic holding;         // the amplifier is in hold (P2): from T_HOLD_NS after clk's fall to clk's rise
  logic sampled;         // clk has fallen since its last rise (guards the grid against the fall's own instant)

  // The tables as arrays (filled and checked at time 0, before the first grid step).
  localparam integer NTAB = 9;
  real tab_u[0:1][0:NTAB-1];   // [side][point]: level about VCMI, V (side 0: INP, 1: INN)
  real tab_t[0:1][0:NTAB-1];   // tau there, ns
  real ramp_u[0:NTAB-1];       // the ramp correction's levels about VCMI, V
  real ramp_l[0:1][0:NTAB-1];  // [side][point]: dL, ns
  real ramp_q[0:1][0:NTAB-1];  // dQ, ns^2/V
  real vinp_last, vinn_last;   // the inputs at the last grid step in track, V
  real dvp, dvn;               // their slopes over that step, V/ns
  logic slope_ok;              // a track step has run since time 0 (dvp, dvn valid)

  // tau_side(u): the quartic, or the side's table interpolated linearly and held at its ends.
  function automatic real track_tau(input integer side, input real v, input real vc);
    real d, k, f;
    integer i;
    d = v - vc;
    if (TRACK_PWL != 0) begin
      if (d <= tab_u[side][0]) return tab_t[side][0];
      if (d >= tab_u[side][NTAB-1]) return tab_t[side][NTAB-1];
      for (i = 0; i < NTAB - 1; i = i + 1)
        if (d < tab_u[side][i+1]) begin
          f = (d - tab_u[side][i]) / (tab_u[side][i+1] - tab_u[side][i]);
          return tab_t[side][i] + (tab_t[side][i+1] - tab_t[side][i]) * f;
        end
      return tab_t[side][NTAB-1];
    end
    k = 1.0 + d * (TRACK_K1 + d * (TRACK_K2 + d * (TRACK_K3 + d * TRACK_K4)));
    if (k < 0.1) k = 0.1;  // a time constant never goes negative: the fit is held to its range
    return TRACK_TAU_NS * k;
  endfunction

  // One tracking step of a side: exact for a constant input over the step.
  function automatic real track_step(input integer side, input real vc_now, input real v, input real vref);
    if (TRACK_TAU_NS <= 0.0) return v;
    return v + (vc_now - v) * $exp(-TSTEP_NS / track_tau(side, v, vref));
  endfunction

  // dL_side(u)*s + dQ_side(u)*s^2: the tables interpolated linearly, held at their ends.
  function automatic real ramp_corr(input integer side, input real u, input real sl);
    real f, l, q;
    integer i;
    if (u <= ramp_u[0]) begin
      l = ramp_l[side][0]; q = ramp_q[side][0];
    end else if (u >= ramp_u[NTAB-1]) begin
      l = ramp_l[side][NTAB-1]; q = ramp_q[side][NTAB-1];
    end else begin
      l = ramp_l[side][NTAB-1]; q = ramp_q[side][NTAB-1];
      for (i = NTAB - 2; i >= 0; i = i - 1)
        if (u >= ramp_u[i]) begin
          f = (u - ramp_u[i]) / (ramp_u[i+1] - ramp_u[i]);
          l = ramp_l[side][i] + (ramp_l[side][i+1] - ramp_l[side][i]) * f;
          q = ramp_q[side][i] + (ramp_q[side][i+1] - ramp_q[side][i]) * f;
          break;
        end
    end
    return l * sl + q * sl * sl;
  endfunction

  function automatic real transfer(input real u);
    return GAIN * (u + VOS_MV * 1e-3) + K2 * u * u + K3 * u * u * u;
  endfunction

  // A table that is not a table stops the run: levels not strictly ascending, or a tau that is not positive.
  initial begin : tables
    integer sd, i;
    tab_u[0][0] = TRACK_UP0; tab_t[0][0] = TRACK_TP0;
    tab_u[0][1] = TRACK_UP1; tab_t[0][1] = TRACK_TP1;
    tab_u[0][2] = TRACK_UP2; tab_t[0][2] = TRACK_TP2;
    tab_u[0][3] = TRACK_UP3; tab_t[0][3] = TRACK_TP3;
    tab_u[0][4] = TRACK_UP4; tab_t[0][4] = TRACK_TP4;
    tab_u[0][5] = TRACK_UP5; tab_t[0][5] = TRACK_TP5;
    tab_u[0][6] = TRACK_UP6; tab_t[0][6] = TRACK_TP6;
    tab_u[0][7] = TRACK_UP7; tab_t[0][7] = TRACK_TP7;
    tab_u[0][8] = TRACK_UP8; tab_t[0][8] = TRACK_TP8;
    tab_u[1][0] = TRACK_UN0; tab_t[1][0] = TRACK_TN0;
    tab_u[1][1] = TRACK_UN1; tab_t[1][1] = TRACK_TN1;
    tab_u[1][2] = TRACK_UN2; tab_t[1][2] = TRACK_TN2;
    tab_u[1][3] = TRACK_UN3; tab_t[1][3] = TRACK_TN3;
    tab_u[1][4] = TRACK_UN4; tab_t[1][4] = TRACK_TN4;
    tab_u[1][5] = TRACK_UN5; tab_t[1][5] = TRACK_TN5;
    tab_u[1][6] = TRACK_UN6; tab_t[1][6] = TRACK_TN6;
    tab_u[1][7] = TRACK_UN7; tab_t[1][7] = TRACK_TN7;
    tab_u[1][8] = TRACK_UN8; tab_t[1][8] = TRACK_TN8;
    ramp_u[0] = TRACK_RU0;
    ramp_l[0][0] = TRACK_LP0; ramp_q[0][0] = TRACK_QP0;
    ramp_l[1][0] = TRACK_LN0; ramp_q[1][0] = TRACK_QN0;
    ramp_u[1] = TRACK_RU1;
    ramp_l[0][1] = TRACK_LP1; ramp_q[0][1] = TRACK_QP1;
    ramp_l[1][1] = TRACK_LN1; ramp_q[1][1] = TRACK_QN1;
    ramp_u[2] = TRACK_RU2;
    ramp_l[0][2] = TRACK_LP2; ramp_q[0][2] = TRACK_QP2;
    ramp_l[1][2] = TRACK_LN2; ramp_q[1][2] = TRACK_QN2;
    ramp_u[3] = TRACK_RU3;
    ramp_l[0][3] = TRACK_LP3; ramp_q[0][3] = TRACK_QP3;
    ramp_l[1][3] = TRACK_LN3; ramp_q[1][3] = TRACK_QN3;
    ramp_u[4] = TRACK_RU4;
    ramp_l[0][4] = TRACK_LP4; ramp_q[0][4] = TRACK_QP4;
    ramp_l[1][4] = TRACK_LN4; ramp_q[1][4] = TRACK_QN4;
    ramp_u[5] = TRACK_RU5;
    ramp_l[0][5] = TRACK_LP5; ramp_q[0][5] = TRACK_QP5;
    ramp_l[1][5] = TRACK_LN5; ramp_q[1][5] = TRACK_QN5;
    ramp_u[6] = TRACK_RU6;
    ramp_l[0][6] = TRACK_LP6; ramp_q[0][6] = TRACK_QP6;
    ramp_l[1][6] = TRACK_LN6; ramp_q[1][6] = TRACK_QN6;
    ramp_u[7] = TRACK_RU7;
    ramp_l[0][7] = TRACK_LP7; ramp_q[0][7] = TRACK_QP7;
    ramp_l[1][7] = TRACK_LN7; ramp_q[1][7] = TRACK_QN7;
    ramp_u[8] = TRACK_RU8;
    ramp_l[0][8] = TRACK_LP8; ramp_q[0][8] = TRACK_QP8;
    ramp_l[1][8] = TRACK_LN8; ramp_q[1][8] = TRACK_QN8;
    if (TRACK_RAMP != 0)
      for (i = 1; i < NTAB; i = i + 1)
        if (!(ramp_u[i] > ramp_u[i-1]))
          $fatal(1, "guash_th: ramp correction levels not ascending at point %0d", i);
    if (TRACK_PWL != 0 && TRACK_TAU_NS > 0.0)
      for (sd = 0; sd < 2; sd = sd + 1)
        for (i = 0; i < NTAB; i = i + 1) begin
          if (!(tab_t[sd][i] > 0.0))
            $fatal(1, "guash_th: track table %0d point %0d: tau %g ns is not positive", sd, i, tab_t[sd][i]);
          if (i > 0 && !(tab_u[sd][i] > tab_u[sd][i-1]))
            $fatal(1, "guash_th: track table %0d: levels not ascending at point %0d", sd, i);
        end
  end

  initial begin
    vcp = 0.0; vcn = 0.0; x = 0.0; vf = V_TRACK; vod = V_TRACK; y = V_TRACK; s = 0.0;
    t_fall = 0.0; holding = 1'b0; sampled = 1'b0;
    vinp_last = 0.0; vinn_last = 0.0; dvp = 0.0; dvn = 0.0; slope_ok = 1'b0;
    voutp = 0.0; voutn = 0.0;
  end

  // The sample: the tracked plates at clk's fall, plus the test step of this hold.
  always @(negedge clk) begin
    if (TRACK_TAU_NS <= 0.0) begin
      vcp = vinp; vcn = vinn;
    end
    if (TRACK_RAMP != 0 && TRACK_TAU_NS > 0.0 && slope_ok)
      x = (vcp - ramp_corr(0, vinp - vcmi, dvp)) - (vcn - ramp_corr(1, vinn - vcmi, dvn)) + vstep;
    else
      x = (vcp - vcn) + vstep;
    vf = transfer(x);
    t_fall = $realtime;
    sampled = 1'b1;
  end

  always @(posedge clk) begin
    holding = 1'b0;
    sampled = 1'b0;
  end

  // The time grid: tracking in track; in hold, the start, then the main pole (slew-limited) and the slow part.
  always begin
    #(TSTEP_NS);
    if (clk === 1'b1) begin
      vcp = track_step(0, vcp, vinp, vcmi);
      vcn = track_step(1, vcn, vinn, vcmi);
      if (slope_ok) begin
        dvp = (vinp - vinp_last) / TSTEP_NS;
        dvn = (vinn - vinn_last) / TSTEP_NS;
      end
      vinp_last = vinp; vinn_last = vinn; slope_ok = 1'b1;
      vod = V_TRACK;
    end else begin
      if (sampled && !holding && $realtime >= t_fall + T_HOLD_NS - 1e-6) begin
        holding = 1'b1;
        vod = V_TRACK + KICK * x;
        s = SLOW_FRAC * (vf - vod);
        y = vod + s;
      end else if (holding) begin : settle
        real lin;
        lin = (vf - y) * (1.0 - $exp(-TSTEP_NS / TAU_NS));   // the main pole's step
        if (lin > SLEW_V_PER_NS * TSTEP_NS) lin = SLEW_V_PER_NS * TSTEP_NS;
        if (lin < -SLEW_V_PER_NS * TSTEP_NS) lin = -SLEW_V_PER_NS * TSTEP_NS;
        y = y + lin;
        if (TAU2_NS > 0.0) s = s * $exp(-TSTEP_NS / TAU2_NS);
        else s = 0.0;
        vod = y - s;
      end
    end
    voutp = vcmi + VOCM_MV * 1e-3 + vod / 2.0;
    voutn = vcmi + VOCM_MV * 1e-3 - vod / 2.0;
  end
endmodule
