// seq_reset_tb: Icarus test of guash_seq alone.
// Holds test low and checks that no output is X or 1; runs a passing
// sequence (checking each output cycle by cycle), a failing one (qb stuck
// low), one with an unknown latch output, one with a window-only failure,
// and a test dropped mid-sequence. Prints "N passed, N failed".
`timescale 1ns / 1ps

module seq_reset_tb;
  logic ckd = 1'b0, test = 1'b0;
  logic qa = 1'b0, qan = 1'b1, qb = 1'b0, qbn = 1'b1;
  wire  tsel, tstep, strb_en, sel, pass, fail, done;

  guash_seq #(.WAIT(4)) dut (.*);

  always #10 ckd = ~ckd;  // 50 MHz

  int n_pass = 0, n_fail = 0;

  task automatic check(input string what, input logic got, input logic want);
    if (got === want) n_pass++;
    else begin
      n_fail++;
      $display("FAIL %0t %s: got %b want %b", $time, what, got, want);
    end
  endtask

  wire [6:0] outs = {tsel, tstep, strb_en, sel, pass, fail, done};

  task automatic check_outs(input string what, input logic [6:0] want);
    if (outs === want) n_pass++;
    else begin
      n_fail++;
      $display("FAIL %0t %s: {tsel tstep strb sel pass fail done} = %b want %b",
               $time, what, outs, want);
    end
  endtask

  // Wait for a rising ckd edge and let the flops settle (outputs are read
  // 1 ns after the edge, as the analog side sees them).
  task automatic edge1;
    @(posedge ckd);
    #1;
  endtask

  // Latch outputs: good pattern unless a case says otherwise.
  task automatic latches(input logic a, an, b, bn);
    qa = a; qan = an; qb = b; qbn = bn;
  endtask

  // One self-test from test rising; returns the edge count at done.
  // exp_* give the expected final flags; win_* set latch values at the
  // window read and step_* at the step read.
  task automatic run_test(input string name, input logic [3:0] win, input logic [3:0] stp,
                          input logic exp_pass);
    int k;
    // test rises mid-track (5 ns after a falling edge)
    @(negedge ckd);
    #5 test = 1'b1;
    latches(win[3], win[2], win[1], win[0]);
    // edges 1..2: synchroniser, outputs still 0
    for (k = 1; k <= 2; k++) begin
      edge1;
      check_outs($sformatf("%s edge %0d", name, k), 7'b0000000);
    end
    // edges 3..6: tsel only
    for (k = 3; k <= 6; k++) begin
      edge1;
      check_outs($sformatf("%s edge %0d", name, k), 7'b1000000);
    end
    // edge 7: window strobe
    edge1;
    check_outs($sformatf("%s edge 7", name), 7'b1010000);
    // window read at edge 8; present the step values after it
    edge1;
    check_outs($sformatf("%s edge 8", name), 7'b1101000);
    latches(stp[3], stp[2], stp[1], stp[0]);
    // edge 9: step strobe
    edge1;
    check_outs($sformatf("%s edge 9", name), 7'b1011000);
    // edge 10: done
    edge1;
    check_outs($sformatf("%s edge 10", name), exp_pass ? 7'b0000101 : 7'b0000011);
    // flags hold, whatever the latches do now
    latches(1'bx, 1'bx, 1'bx, 1'bx);
    repeat (5) edge1;
    check_outs($sformatf("%s held", name), exp_pass ? 7'b0000101 : 7'b0000011);
    // test falls mid-hold: every output 0 at once
    #3 test = 1'b0;
    #0.1;
    check_outs($sformatf("%s async reset", name), 7'b0000000);
    repeat (3) edge1;
    check_outs($sformatf("%s in reset", name), 7'b0000000);
    latches(1'b0, 1'b1, 1'b0, 1'b1);
  endtask

  localparam logic [3:0] GOOD = 4'b1010;  // qa qan qb qbn

  initial begin
    // reset: test low from power-up, latches unknown
    latches(1'bx, 1'bx, 1'bx, 1'bx);
    #0.5;
    check_outs("test low before any edge", 7'b0000000);
    repeat (3) edge1;
    check_outs("test low after 3 edges", 7'b0000000);
    check("state reset", ^dut.state === 1'bx, 1'b0);

    run_test("pass", GOOD, GOOD, 1'b1);
    run_test("qb stuck low", 4'b1000, 4'b1000, 1'b0);
    run_test("qa unknown at step", GOOD, 4'bx010, 1'b0);
    run_test("window only bad", 4'b1011, GOOD, 1'b0);
    run_test("pair not complementary", GOOD, 4'b1110, 1'b0);
    run_test("sign wrong", GOOD, 4'b0110, 1'b0);
    run_test("pass again", GOOD, GOOD, 1'b1);

    // test dropped mid-sequence, then a full pass
    @(negedge ckd);
    #5 test = 1'b1;
    latches(1'b1, 1'b0, 1'b1, 1'b0);
    repeat (5) edge1;
    check_outs("mid-sequence", 7'b1000000);
    test = 1'b0;
    #0.1;
    check_outs("mid-sequence drop", 7'b0000000);
    repeat (2) edge1;
    run_test("pass after drop", GOOD, GOOD, 1'b1);

    $display("seq_reset_tb: %0d passed, %0d failed", n_pass, n_fail);
    $finish(0);
  end

  initial begin
    #20000;
    $display("seq_reset_tb: time-out");
    $display("seq_reset_tb: %0d passed, %0d failed", n_pass, n_fail + 1);
    $finish(0);
  end
endmodule
