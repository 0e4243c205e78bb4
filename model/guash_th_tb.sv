`timescale 1ns / 1ps
// guash_th_tb: drives the real-number model (model/guash_th.sv) for the model bench (scripts/guash_model.py).
// The model's parameters are this bench's (iverilog -P guash_th_tb.GAIN=...), passed through unchanged.
//   MODE "stim": applies STIM's events, one a line "t_ns clk vinp vinn vcmi vstep" in rising time, and writes
//                OUT: "t_ns voutp voutn" every DUMP_NS, until TAIL_NS after the last event.
//   MODE "sine": CLK of PERIOD_NS (high first, for half a period) and a differential sine of AMP_V peak about
//                VCMI_V at FIN_MHZ (each pin VCMI_V +- half of it), updated every 10 ps; writes OUT: "k od", od
//                = voutp - voutn read T_READ_NS after clk's k-th fall, for N_WARM <= k < N_WARM + N_SAMP.
// A missing or garbled stimulus stops the run with $fatal (non-zero exit).
module guash_th_tb #(
  parameter        MODE          = "stim",
  parameter        STIM          = "stim.txt",
  parameter        OUT           = "model_out.txt",
  parameter real   DUMP_NS       = 0.01,
  parameter real   TAIL_NS       = 1.0,
  parameter real   PERIOD_NS     = 20.0,
  parameter real   FIN_MHZ       = 23.4375,
  parameter real   AMP_V         = 0.5,
  parameter real   VCMI_V        = 0.846,
  parameter real   T_READ_NS     = 9.34,
  parameter integer N_WARM       = 4,
  parameter integer N_SAMP       = 32,
  // the model's parameters (model/guash_th.sv describes them; the track tables are used with TRACK_PWL = 1, the
  // ramp correction's with TRACK_RAMP = 1)
  parameter real GAIN = 0.980, VOS_MV = 0.0, K2 = 0.0, K3 = -0.0063, TAU_NS = 0.37, SLEW_V_PER_NS = 3.2,
  parameter real TAU2_NS = 1.03, SLOW_FRAC = 0.005, KICK = -0.59,
  parameter real VOCM_MV = 9.3, T_HOLD_NS = 0.84, V_TRACK = 0.0,
  parameter real TRACK_TAU_NS = 0.19, TRACK_K1 = 1.06, TRACK_K2 = 0.55, TRACK_K3 = 0.0,
  parameter real TRACK_K4 = 0.0, TSTEP_NS = 0.01,
  parameter integer TRACK_PWL = 0,
  parameter real TRACK_UP0 = -0.25, TRACK_UP1 = -0.1875, TRACK_UP2 = -0.125, TRACK_UP3 = -0.0625, TRACK_UP4 = 0,
  parameter real TRACK_UP5 = 0.0625, TRACK_UP6 = 0.125, TRACK_UP7 = 0.1875, TRACK_UP8 = 0.25,
  parameter real TRACK_TP0 = 0.19, TRACK_TP1 = 0.19, TRACK_TP2 = 0.19, TRACK_TP3 = 0.19, TRACK_TP4 = 0.19,
  parameter real TRACK_TP5 = 0.19, TRACK_TP6 = 0.19, TRACK_TP7 = 0.19, TRACK_TP8 = 0.19,
  parameter real TRACK_UN0 = -0.25, TRACK_UN1 = -0.1875, TRACK_UN2 = -0.125, TRACK_UN3 = -0.0625, TRACK_UN4 = 0,
  parameter real TRACK_UN5 = 0.0625, TRACK_UN6 = 0.125, TRACK_UN7 = 0.1875, TRACK_UN8 = 0.25,
  parameter real TRACK_TN0 = 0.19, TRACK_TN1 = 0.19, TRACK_TN2 = 0.19, TRACK_TN3 = 0.19, TRACK_TN4 = 0.19,
  parameter real TRACK_TN5 = 0.19, TRACK_TN6 = 0.19, TRACK_TN7 = 0.19, TRACK_TN8 = 0.19,
  parameter integer TRACK_RAMP = 0,
  parameter real TRACK_RU0 = -0.25, TRACK_RU1 = -0.1875, TRACK_RU2 = -0.125, TRACK_RU3 = -0.0625, TRACK_RU4 = 0,
  parameter real TRACK_RU5 = 0.0625, TRACK_RU6 = 0.125, TRACK_RU7 = 0.1875, TRACK_RU8 = 0.25,
  parameter real TRACK_LP0 = 0.0, TRACK_LP1 = 0.0, TRACK_LP2 = 0.0, TRACK_LP3 = 0.0, TRACK_LP4 = 0.0,
  parameter real TRACK_LP5 = 0.0, TRACK_LP6 = 0.0, TRACK_LP7 = 0.0, TRACK_LP8 = 0.0,
  parameter real TRACK_QP0 = 0.0, TRACK_QP1 = 0.0, TRACK_QP2 = 0.0, TRACK_QP3 = 0.0, TRACK_QP4 = 0.0,
  parameter real TRACK_QP5 = 0.0, TRACK_QP6 = 0.0, TRACK_QP7 = 0.0, TRACK_QP8 = 0.0,
  parameter real TRACK_LN0 = 0.0, TRACK_LN1 = 0.0, TRACK_LN2 = 0.0, TRACK_LN3 = 0.0, TRACK_LN4 = 0.0,
  parameter real TRACK_LN5 = 0.0, TRACK_LN6 = 0.0, TRACK_LN7 = 0.0, TRACK_LN8 = 0.0,
  parameter real TRACK_QN0 = 0.0, TRACK_QN1 = 0.0, TRACK_QN2 = 0.0, TRACK_QN3 = 0.0, TRACK_QN4 = 0.0,
  parameter real TRACK_QN5 = 0.0, TRACK_QN6 = 0.0, TRACK_QN7 = 0.0, TRACK_QN8 = 0.0
);
  logic clk = 1'b1;
  real vinp = 0.0, vinn = 0.0, vcmi = 0.0, vstep = 0.0;
  real voutp, voutn;

  guash_th #(.GAIN(GAIN), .VOS_MV(VOS_MV), .K2(K2), .K3(K3), .TAU_NS(TAU_NS), .SLEW_V_PER_NS(SLEW_V_PER_NS),
             .TAU2_NS(TAU2_NS), .SLOW_FRAC(SLOW_FRAC), .KICK(KICK), .VOCM_MV(VOCM_MV), .T_HOLD_NS(T_HOLD_NS),
             .V_TRACK(V_TRACK), .TRACK_TAU_NS(TRACK_TAU_NS), .TRACK_K1(TRACK_K1), .TRACK_K2(TRACK_K2),
             .TRACK_K3(TRACK_K3), .TRACK_K4(TRACK_K4), .TSTEP_NS(TSTEP_NS), .TRACK_PWL(TRACK_PWL),
             .TRACK_UP0(TRACK_UP0), .TRACK_UP1(TRACK_UP1), .TRACK_UP2(TRACK_UP2), .TRACK_UP3(TRACK_UP3), .TRACK_UP4(TRACK_UP4),
             .TRACK_UP5(TRACK_UP5), .TRACK_UP6(TRACK_UP6), .TRACK_UP7(TRACK_UP7), .TRACK_UP8(TRACK_UP8),
             .TRACK_TP0(TRACK_TP0), .TRACK_TP1(TRACK_TP1), .TRACK_TP2(TRACK_TP2), .TRACK_TP3(TRACK_TP3), .TRACK_TP4(TRACK_TP4),
             .TRACK_TP5(TRACK_TP5), .TRACK_TP6(TRACK_TP6), .TRACK_TP7(TRACK_TP7), .TRACK_TP8(TRACK_TP8),
             .TRACK_UN0(TRACK_UN0), .TRACK_UN1(TRACK_UN1), .TRACK_UN2(TRACK_UN2), .TRACK_UN3(TRACK_UN3), .TRACK_UN4(TRACK_UN4),
             .TRACK_UN5(TRACK_UN5), .TRACK_UN6(TRACK_UN6), .TRACK_UN7(TRACK_UN7), .TRACK_UN8(TRACK_UN8),
             .TRACK_TN0(TRACK_TN0), .TRACK_TN1(TRACK_TN1), .TRACK_TN2(TRACK_TN2), .TRACK_TN3(TRACK_TN3), .TRACK_TN4(TRACK_TN4),
             .TRACK_TN5(TRACK_TN5), .TRACK_TN6(TRACK_TN6), .TRACK_TN7(TRACK_TN7), .TRACK_TN8(TRACK_TN8),
             .TRACK_RAMP(TRACK_RAMP),
             .TRACK_RU0(TRACK_RU0), .TRACK_RU1(TRACK_RU1), .TRACK_RU2(TRACK_RU2), .TRACK_RU3(TRACK_RU3), .TRACK_RU4(TRACK_RU4),
             .TRACK_RU5(TRACK_RU5), .TRACK_RU6(TRACK_RU6), .TRACK_RU7(TRACK_RU7), .TRACK_RU8(TRACK_RU8),
             .TRACK_LP0(TRACK_LP0), .TRACK_LP1(TRACK_LP1), .TRACK_LP2(TRACK_LP2), .TRACK_LP3(TRACK_LP3), .TRACK_LP4(TRACK_LP4),
             .TRACK_LP5(TRACK_LP5), .TRACK_LP6(TRACK_LP6), .TRACK_LP7(TRACK_LP7), .TRACK_LP8(TRACK_LP8),
             .TRACK_QP0(TRACK_QP0), .TRACK_QP1(TRACK_QP1), .TRACK_QP2(TRACK_QP2), .TRACK_QP3(TRACK_QP3), .TRACK_QP4(TRACK_QP4),
             .TRACK_QP5(TRACK_QP5), .TRACK_QP6(TRACK_QP6), .TRACK_QP7(TRACK_QP7), .TRACK_QP8(TRACK_QP8),
             .TRACK_LN0(TRACK_LN0), .TRACK_LN1(TRACK_LN1), .TRACK_LN2(TRACK_LN2), .TRACK_LN3(TRACK_LN3), .TRACK_LN4(TRACK_LN4),
             .TRACK_LN5(TRACK_LN5), .TRACK_LN6(TRACK_LN6), .TRACK_LN7(TRACK_LN7), .TRACK_LN8(TRACK_LN8),
             .TRACK_QN0(TRACK_QN0), .TRACK_QN1(TRACK_QN1), .TRACK_QN2(TRACK_QN2), .TRACK_QN3(TRACK_QN3), .TRACK_QN4(TRACK_QN4),
             .TRACK_QN5(TRACK_QN5), .TRACK_QN6(TRACK_QN6), .TRACK_QN7(TRACK_QN7), .TRACK_QN8(TRACK_QN8))
    dut (.clk(clk), .vinp(vinp), .vinn(vinn), .vcmi(vcmi), .vstep(vstep), .voutp(voutp), .voutn(voutn));

  integer fo;
  initial begin
    fo = $fopen(OUT, "w");
    if (fo == 0) $fatal(1, "cannot write %s", OUT);
  end

  generate
    if (MODE == "stim") begin : g_stim
      integer fd, r, c, n;
      real t, vp, vn, vc, vs;
      initial begin
        fd = $fopen(STIM, "r");
        if (fd == 0) $fatal(1, "no stimulus file %s", STIM);
        n = 0;
        while (!$feof(fd)) begin
          r = $fscanf(fd, "%f %d %f %f %f %f\n", t, c, vp, vn, vc, vs);
          if (r != 6) $fatal(1, "%s: event %0d is not 't clk vinp vinn vcmi vstep'", STIM, n + 1);
          if (t < $realtime) $fatal(1, "%s: event %0d goes back in time", STIM, n + 1);
          #(t - $realtime);
          clk = c[0]; vinp = vp; vinn = vn; vcmi = vc; vstep = vs;
          n = n + 1;
        end
        if (n < 2) $fatal(1, "%s: %0d events", STIM, n);
        #(TAIL_NS);
        $fclose(fo);
        $finish;
      end
      // half a grid step after the model's updates
      initial begin
        #(TSTEP_NS / 2);
        forever begin
          $fdisplay(fo, "%.4f %.12f %.12f", $realtime, voutp, voutn);
          #(DUMP_NS);
        end
      end
    end else if (MODE == "sine") begin : g_sine
      localparam real PI = 3.14159265358979323846;
      integer k;
      initial begin
        vcmi = VCMI_V;
        forever begin
          vinp = VCMI_V + AMP_V / 2.0 * $sin(2.0 * PI * FIN_MHZ * 1e-3 * $realtime);
          vinn = VCMI_V - AMP_V / 2.0 * $sin(2.0 * PI * FIN_MHZ * 1e-3 * $realtime);
          #(0.01);
        end
      end
      always #(PERIOD_NS / 2.0) clk = ~clk;
      initial begin
        for (k = 0; k < N_WARM + N_SAMP; k = k + 1) begin
          #(PERIOD_NS / 2.0 + k * PERIOD_NS + T_READ_NS - $realtime);
          if (k >= N_WARM) $fdisplay(fo, "%0d %.12f", k - N_WARM, voutp - voutn);
        end
        $fclose(fo);
        $finish;
      end
    end else begin : g_bad
      initial $fatal(1, "MODE must be stim or sine, not %s", MODE);
    end
  endgenerate
endmodule
