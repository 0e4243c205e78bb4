// guash_seq: GUASH production self-test sequencer.
//
// Clock ckd is a buffered copy of the hold phase P2: it rises at the start of
// every hold (20 ns period). Every output is a flop that changes just after a
// ckd rising edge, i.e. early in a hold.
//
// test low: normal operation, sequencer in reset, every output 0. The reset
// asserts at once when test falls and is released through two flops on ckd.
//
// Cycle plan (edge r is the edge at which the synchronised reset releases;
// test rose just before edge r-1):
//   r+1           tsel=1, sel=0 (T/H input on VCMI, self-test switches on)
//   r+1+WAIT      strb_en=1: the latches judge the VCTRL window held in this hold
//   r+2+WAIT      read the window (latch A: VCTRL>VTHL, B: VCTRL<VTHH);
//                 sel=1, tstep=1 (the sampler re-latches tstep at the next edge)
//   r+3+WAIT      tstep=0, strb_en=1: the step sits in this hold and is judged
//   r+4+WAIT      read the step (A: sign, B: size); pass/fail/done; tsel=0
// With WAIT=4, done rises at the 10th ckd edge after test rises.
//
// Latch pairs (qa,qan), (qb,qbn) count as good only when exactly 1,0; any
// other value, X or Z included, falls to the else branch and so to fail.
// Flags hold until test falls.
//
// Power-up: test must start low. The outputs are gated by test and read 0
// while it is low; in simulation the flops leave X at the first ckd edge
// with test low (the reset is also taken on the clock), in silicon at once.
`timescale 1ns / 1ps

module guash_seq #(
    parameter int unsigned WAIT = 4  // holds with tsel high before the window strobe (>= 1)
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
    output logic sel,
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

  // ---- sequence ----
  typedef enum logic [2:0] {
    S_IDLE   = 3'd0,  // just out of reset
    S_SETTLE = 3'd1,  // tsel=1, counting WAIT holds
    S_WSTRB  = 3'd2,  // window strobe hold
    S_STEP   = 3'd3,  // tstep requested
    S_SSTRB  = 3'd4,  // step strobe hold
    S_DONE   = 3'd5   // flags valid, held
  } state_t;

  localparam int CW = (WAIT > 1) ? $clog2(WAIT) : 1;

  state_t         state;
  logic [CW-1:0]  cnt;
  logic           window_ok;
  logic           tsel_q, tstep_q, strb_q, sel_q, pass_q, fail_q, done_q;

  always_ff @(posedge ckd or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_IDLE;
      cnt       <= '0;
      window_ok <= 1'b0;
      tsel_q    <= 1'b0;
      tstep_q   <= 1'b0;
      strb_q    <= 1'b0;
      sel_q     <= 1'b0;
      pass_q    <= 1'b0;
      fail_q    <= 1'b0;
      done_q    <= 1'b0;
    end else begin
      case (state)
        S_IDLE: begin
          tsel_q <= 1'b1;
          sel_q  <= 1'b0;
          cnt    <= '0;
          state  <= S_SETTLE;
        end
        S_SETTLE: begin
          // tsel has been high for cnt+1 holds; strobe after WAIT of them
          if (cnt == CW'(WAIT - 1)) begin
            state  <= S_WSTRB;
            strb_q <= 1'b1;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_WSTRB: begin
          // latches fired in the last track: read the VCTRL window
          if (qa && !qan && qb && !qbn) window_ok <= 1'b1;
          else window_ok <= 1'b0;
          strb_q  <= 1'b0;
          sel_q   <= 1'b1;
          tstep_q <= 1'b1;
          state   <= S_STEP;
        end
        S_STEP: begin
          // the sampler takes tstep at this edge: the step is in this hold
          tstep_q <= 1'b0;
          strb_q  <= 1'b1;
          state   <= S_SSTRB;
        end
        S_SSTRB: begin
          strb_q <= 1'b0;
          sel_q  <= 1'b0;
          tsel_q <= 1'b0;
          done_q <= 1'b1;
          if (window_ok && qa && !qan && qb && !qbn) begin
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
          sel_q   <= 1'b0;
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
  assign sel     = rst_n & sel_q;
  assign pass    = rst_n & pass_q;
  assign fail    = rst_n & fail_q;
  assign done    = rst_n & done_q;

endmodule
