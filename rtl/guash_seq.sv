// guash_seq: GUASH production self-test sequencer.
//
// Clock ckd is a buffered copy of the hold phase P2: it rises at the start of
// every hold (20 ns period). Every output is a flop that changes just after a
// ckd rising edge, i.e. early in a hold.
//
// test low: normal operation, sequencer in reset, every output 0. The reset
// asserts at once when test falls and is released through two flops on ckd.
//
// The latches (guash_selftest): while strb_en is high during hold h, their
// inputs are sampled at the end of hold h and fired in the following track;
// the sequencer reads them at the next ckd edge (h+1). The latch input mux
// (sel_cm, sel_sz) is set one edge before the judged hold and kept through it.
//   window  (sel_cm=0, sel_sz=0): A = VCTRL > VTHL, B = VCTRL < VTHH
//   CM      (sel_cm=1): A = held output CM below its upper edge,
//                       B = held output CM above its lower edge (hold with no step)
//   size    (sel_sz=1): A = held step above its low edge, B = below its high edge
// A step: tstep high at edge e is re-latched by the sampler at edge e+1, so
// the step sits in hold e+1. kick drives VCTRL to a rail for one cycle.
//
// Cycle plan, edges counted from the first ckd edge after test rises (edge 1);
// the synchronised reset releases after edge 2. E = 3 + WAIT (7 with WAIT=4),
// the edge after tsel has been high for WAIT holds.
//   3             tsel=1 (T/H input on VCMI, self-test switches on)
//   E             strb_en=1                        judge the window (hold E)
//   E+1           read window -> w_ok; sel_cm=1; strb_en=0
//   E+2           strb_en=1                        judge the CM (hold E+2, no step)
//   E+3           read CM -> c_ok; sel_cm=0; sel_sz=1; tstep=1; strb_en=0
//   E+4           tstep=0; strb_en=1               the step sits in hold E+4; judge its size
//   E+5           read size -> s_ok; sel_sz=0; kick=1; strb_en=0
//   E+6           kick=0; strb_en=1                judge the kicked VCTRL (hold E+6)
//   E+7           read -> k_ok (both pairs valid, not both A and B: outside the
//                 window); strb_en=0, or 1 when REC=1
//   E+6+REC       strb_en=1                        judge the recovered VCTRL
//   E+7+REC       read -> r_ok; pass = w_ok & c_ok & s_ok & k_ok & r_ok,
//                 fail = !pass, done=1; tsel=0, modes 0
// With WAIT=4 and REC=3, done rises at the 17th ckd edge after test rises.
//
// Latch pairs (qa,qan), (qb,qbn) count as good only when exactly 1,0; any
// other value, X or Z included, falls to the else branch and so to fail.
// k_ok needs both pairs valid (complementary, known) and not qa && qb.
// Flags hold until test falls.
//
// Power-up: test must start low. The outputs are gated by test and read 0
// while it is low; in simulation the flops leave X at the first ckd edge
// with test low (the reset is also taken on the clock), in silicon at once.
`timescale 1ns / 1ps

module guash_seq #(
    parameter int unsigned WAIT = 4,  // holds with tsel high before the window strobe (>= 1)
    parameter int unsigned REC  = 3   // tracks of recovery between the kicked and the judged hold (>= 1)
) (
    input  logic ckd,
    input  logic test,
    input  logic qa,
    input  logic qan,
    input  logic qb,
    input  logic qbn,
    output logic tsel,
    output logic tstep,
    output logic strb_en,
    output logic sel_cm,
    output logic sel_sz,
    output logic kick,
    output logic pass,
    output logic fail,
    output logic done
);

  // ---- reset: asynchronous assert, release through two flops ----
  logic sync1, sync2;
  always_ff @(posedge ckd or negedge test) begin
    if (!test) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      sync2 <= sync1;
    end
  end

  // Combinational 'and' keeps the assert immediate even if sync2 is unknown.
  logic rst_n;
  assign rst_n = test & sync2;

  // ---- latch judgements (an X or Z input makes the condition unknown, and
  // the 'if' then takes its else branch: a failed judgement) ----
  logic both_good;   // A and B both say "inside": (1,0) and (1,0)
  logic outside;     // both pairs valid and not both A and B
  always_comb begin
    both_good = 1'b0;
    if (qa && !qan && qb && !qbn) both_good = 1'b1;
    outside = 1'b0;
    if ((qa != qan) && (qb != qbn) && !(qa && qb)) outside = 1'b1;
  end

  // ---- sequence: each state is named after the hold that its edge starts ----
  typedef enum logic [3:0] {
    S_IDLE   = 4'd0,   // reset just released
    S_SETTLE = 4'd1,   // tsel=1, counting WAIT holds
    S_WIN    = 4'd2,   // hold E: window judged
    S_CMSEL  = 4'd3,   // hold E+1: mux on CM
    S_CM     = 4'd4,   // hold E+2: CM judged
    S_STEP   = 4'd5,   // hold E+3: mux on size, tstep requested
    S_SIZE   = 4'd6,   // hold E+4: the step sits here and is judged
    S_KICK   = 4'd7,   // hold E+5: VCTRL kicked to a rail
    S_KJ     = 4'd8,   // hold E+6: kicked VCTRL judged
    S_REC    = 4'd9,   // holds E+7 .. E+5+REC: recovery
    S_RJ     = 4'd10,  // hold E+6+REC: recovered VCTRL judged
    S_DONE   = 4'd11   // flags valid, held
  } state_t;

  localparam int CW = (WAIT > 1) ? $clog2(WAIT) : 1;
  localparam int RW = $clog2(REC + 2);  // holds 2 .. REC

  state_t         state;
  logic [CW-1:0]  cnt;
  logic [RW-1:0]  rcnt;
  logic           w_ok, c_ok, s_ok, k_ok;
  logic           tsel_q, tstep_q, strb_q, selcm_q, selsz_q, kick_q, pass_q, fail_q, done_q;

  always_ff @(posedge ckd or negedge rst_n) begin
    if (!rst_n) begin
      state   <= S_IDLE;
      cnt     <= '0;
      rcnt    <= '0;
      w_ok    <= 1'b0;
      c_ok    <= 1'b0;
      s_ok    <= 1'b0;
      k_ok    <= 1'b0;
      tsel_q  <= 1'b0;
      tstep_q <= 1'b0;
      strb_q  <= 1'b0;
      selcm_q <= 1'b0;
      selsz_q <= 1'b0;
      kick_q  <= 1'b0;
      pass_q  <= 1'b0;
      fail_q  <= 1'b0;
      done_q  <= 1'b0;
    end else begin
      case (state)
        S_IDLE: begin
          tsel_q <= 1'b1;
          cnt    <= '0;
          state  <= S_SETTLE;
        end
        S_SETTLE: begin
          // tsel has been high for cnt+1 holds; strobe after WAIT of them (edge E)
          if (cnt == CW'(WAIT - 1)) begin
            strb_q <= 1'b1;
            state  <= S_WIN;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_WIN: begin  // edge E+1
          w_ok    <= both_good;
          strb_q  <= 1'b0;
          selcm_q <= 1'b1;
          state   <= S_CMSEL;
        end
        S_CMSEL: begin  // edge E+2
          strb_q <= 1'b1;
          state  <= S_CM;
        end
        S_CM: begin  // edge E+3
          c_ok    <= both_good;
          strb_q  <= 1'b0;
          selcm_q <= 1'b0;
          selsz_q <= 1'b1;
          tstep_q <= 1'b1;
          state   <= S_STEP;
        end
        S_STEP: begin  // edge E+4: the sampler takes tstep here, the step is in this hold
          tstep_q <= 1'b0;
          strb_q  <= 1'b1;
          state   <= S_SIZE;
        end
        S_SIZE: begin  // edge E+5
          s_ok    <= both_good;
          strb_q  <= 1'b0;
          selsz_q <= 1'b0;
          kick_q  <= 1'b1;
          state   <= S_KICK;
        end
        S_KICK: begin  // edge E+6
          kick_q <= 1'b0;
          strb_q <= 1'b1;
          state  <= S_KJ;
        end
        S_KJ: begin  // edge E+7
          k_ok <= outside;
          if (REC == 1) begin
            strb_q <= 1'b1;  // E+7 = E+6+REC: judge the recovered VCTRL in this hold
            state  <= S_RJ;
          end else begin
            strb_q <= 1'b0;
            rcnt   <= RW'(2);
            state  <= S_REC;
          end
        end
        S_REC: begin  // edge E+6+rcnt
          if (rcnt == RW'(REC)) begin
            strb_q <= 1'b1;
            state  <= S_RJ;
          end else begin
            rcnt <= rcnt + 1'b1;
          end
        end
        S_RJ: begin  // edge E+7+REC
          strb_q <= 1'b0;
          tsel_q <= 1'b0;
          done_q <= 1'b1;
          if (w_ok && c_ok && s_ok && k_ok && both_good) begin
            pass_q <= 1'b1;
            fail_q <= 1'b0;
          end else begin
            pass_q <= 1'b0;
            fail_q <= 1'b1;
          end
          state <= S_DONE;
        end
        S_DONE: begin
          state <= S_DONE;  // hold the flags until test falls
        end
        default: begin
          // unreachable code: park as a failed test rather than hang
          state   <= S_DONE;
          tsel_q  <= 1'b0;
          tstep_q <= 1'b0;
          strb_q  <= 1'b0;
          selcm_q <= 1'b0;
          selsz_q <= 1'b0;
          kick_q  <= 1'b0;
          pass_q  <= 1'b0;
          fail_q  <= 1'b1;
          done_q  <= 1'b1;
        end
      endcase
    end
  end

  // Outputs gated by the reset: 0 while test is low whatever the flops hold.
  assign tsel    = rst_n & tsel_q;
  assign tstep   = rst_n & tstep_q;
  assign strb_en = rst_n & strb_q;
  assign sel_cm  = rst_n & selcm_q;
  assign sel_sz  = rst_n & selsz_q;
  assign kick    = rst_n & kick_q;
  assign pass    = rst_n & pass_q;
  assign fail    = rst_n & fail_q;
  assign done    = rst_n & done_q;

endmodule
