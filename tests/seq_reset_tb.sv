// seq_reset_tb: Icarus reset test of guash_seq alone.
// From power-up TEST is low (the reset) with unknown latch outputs; every output must read 0, never X or
// Z. Then, edge by edge against the cycle plan of rtl/guash_seq.sv (WAIT = 4, REC = 3): a passing
// sequence, a failing judgement at each of the five reads (window, common mode, size, kick, recovery),
// unknown and non-complementary latch pairs, a kick read with both pairs "inside", TEST dropped
// mid-sequence at each edge, and flags held while the latch inputs go X.
// Prints "N passed, N failed" for the edge-by-edge checks, and
//   reset_unknowns = N   the number of outputs (of 9) that were ever X or Z from time 0.5 ns on, seen by a
//                        monitor on every change and by every check.
`timescale 1ns / 1ps

module seq_reset_tb;
  logic ckd = 1'b0, test = 1'b0;
  logic qa = 1'b0, qan = 1'b1, qb = 1'b0, qbn = 1'b1;
  wire  tsel, tstep, strb_en, sel_cm, sel_sz, kick, pass, fail, done;

  guash_seq #(.WAIT(4), .REC(3)) dut (.*);

  always #10 ckd = ~ckd;  // 50 MHz

  int n_pass = 0, n_fail = 0;

  wire [8:0] outs = {tsel, tstep, strb_en, sel_cm, sel_sz, kick, pass, fail, done};
  localparam string NAMES = "{tsel tstep strb_en sel_cm sel_sz kick pass fail done}";

  // ---- unknown outputs: every output bit that is ever X or Z from 0.5 ns on ----
  logic [8:0] ever_unknown = '0;
  bit armed = 0;
  initial #0.5 armed = 1;
  always @(outs or armed) begin
    if (armed) begin
      for (int i = 0; i < 9; i++) if ($isunknown(outs[i])) ever_unknown[i] = 1'b1;
    end
  end

  task automatic check_outs(input string what, input logic [8:0] want);
    for (int i = 0; i < 9; i++) if ($isunknown(outs[i])) ever_unknown[i] = 1'b1;
    if (outs === want) n_pass++;
    else begin
      n_fail++;
      $display("FAIL %0t %s: %s = %b want %b", $time, what, NAMES, outs, want);
    end
  endtask

  // Wait for a rising ckd edge and let the flops settle (outputs are read 1 ns after the edge, as the
  // analog side sees them).
  task automatic edge1;
    @(posedge ckd);
    #1;
  endtask

  task automatic latches(input logic [3:0] v);  // {qa qan qb qbn}
    {qa, qan, qb, qbn} = v;
  endtask

  localparam logic [3:0] GOOD = 4'b1010;     // both latches "inside"
  localparam logic [3:0] KICKED = 4'b1001;   // VCTRL at VDD: A = 1, B = 0 (outside)
  localparam logic [3:0] KICKED_L = 4'b0110; // VCTRL at VSS: A = 0, B = 1 (outside)

  // Expected outputs after each edge of a full sequence, edges 1 .. 17 (WAIT = 4, REC = 3):
  //                   tsel tstep strb selcm selsz kick pass fail done
  function automatic logic [8:0] plan(input int k);
    case (k)
      1, 2:    return 9'b0_0_0_0_0_0_0_0_0;  // reset released through two flops
      3, 4, 5, 6: return 9'b1_0_0_0_0_0_0_0_0;  // tsel, WAIT holds
      7:       return 9'b1_0_1_0_0_0_0_0_0;  // E: window judged
      8:       return 9'b1_0_0_1_0_0_0_0_0;  // E+1: window read, mux on CM
      9:       return 9'b1_0_1_1_0_0_0_0_0;  // E+2: CM judged
      10:      return 9'b1_1_0_0_1_0_0_0_0;  // E+3: CM read, mux on size, step requested
      11:      return 9'b1_0_1_0_1_0_0_0_0;  // E+4: the step sits here, judged
      12:      return 9'b1_0_0_0_0_1_0_0_0;  // E+5: size read, kick
      13:      return 9'b1_0_1_0_0_0_0_0_0;  // E+6: kicked VCTRL judged
      14, 15:  return 9'b1_0_0_0_0_0_0_0_0;  // E+7: kick read; recovery
      16:      return 9'b1_0_1_0_0_0_0_0_0;  // E+9 = E+6+REC: recovered VCTRL judged
      default: return 9'b0;
    endcase
  endfunction

  // One self-test from TEST rising mid-track. The latch values presented before each read edge:
  // win (edge 8), cm (10), sz (12), kk (14), rec (17).
  task automatic run_test(input string name, input logic [3:0] win, cm, sz, kk, rec,
                          input logic exp_pass);
    int k;
    @(negedge ckd);
    #5 test = 1'b1;
    latches(win);
    for (k = 1; k <= 16; k++) begin
      edge1;
      check_outs($sformatf("%s edge %0d", name, k), plan(k));
      // present the next judgement's values right after each read
      if (k == 8) latches(cm);
      if (k == 10) latches(sz);
      if (k == 12) latches(kk);
      if (k == 14) latches(rec);
    end
    edge1;
    check_outs($sformatf("%s edge 17", name), exp_pass ? 9'b0_0_0_0_0_0_1_0_1 : 9'b0_0_0_0_0_0_0_1_1);
    // flags hold, whatever the latches do now
    latches(4'bxxxx);
    repeat (5) edge1;
    check_outs($sformatf("%s held", name), exp_pass ? 9'b0_0_0_0_0_0_1_0_1 : 9'b0_0_0_0_0_0_0_1_1);
    // TEST falls mid-hold: every output 0 at once
    #3 test = 1'b0;
    #0.1;
    check_outs($sformatf("%s async reset", name), 9'b0);
    repeat (3) edge1;
    check_outs($sformatf("%s in reset", name), 9'b0);
    latches(4'b0101);
  endtask

  // TEST dropped 2 ns after edge `at` of a sequence (latches all good), then a passing run.
  task automatic drop_at(input int at);
    int k;
    @(negedge ckd);
    #5 test = 1'b1;
    latches(GOOD);
    for (k = 1; k <= at; k++) begin
      edge1;
      check_outs($sformatf("drop at %0d: edge %0d", at, k), plan(k));
    end
    #1 test = 1'b0;
    #0.1;
    check_outs($sformatf("drop at %0d: async reset", at), 9'b0);
    repeat (2) edge1;
    check_outs($sformatf("drop at %0d: in reset", at), 9'b0);
    run_test($sformatf("pass after drop at %0d", at), GOOD, GOOD, GOOD, KICKED, GOOD, 1'b1);
  endtask

  initial begin
    // reset: TEST low from power-up, latches unknown
    latches(4'bxxxx);
    #0.5;
    check_outs("test low before any edge", 9'b0);
    repeat (3) edge1;
    check_outs("test low after 3 edges", 9'b0);
    n_pass++;
    if (^dut.state === 1'bx) begin
      n_pass--;
      n_fail++;
      $display("FAIL state unknown after 3 edges in reset");
    end

    run_test("pass", GOOD, GOOD, GOOD, KICKED, GOOD, 1'b1);
    run_test("pass, kicked low", GOOD, GOOD, GOOD, KICKED_L, GOOD, 1'b1);
    run_test("qb stuck low", 4'b1001, 4'b1001, 4'b1001, 4'b1001, 4'b1001, 1'b0);
    run_test("window bad", 4'b1001, GOOD, GOOD, KICKED, GOOD, 1'b0);
    run_test("cm bad", GOOD, 4'b0110, GOOD, KICKED, GOOD, 1'b0);
    run_test("size bad", GOOD, GOOD, 4'b0110, KICKED, GOOD, 1'b0);
    run_test("kick inside", GOOD, GOOD, GOOD, GOOD, GOOD, 1'b0);
    run_test("recovery bad", GOOD, GOOD, GOOD, KICKED, 4'b1001, 1'b0);
    run_test("qa unknown at size", GOOD, GOOD, 4'bx010, KICKED, GOOD, 1'b0);
    run_test("qb unknown at kick", GOOD, GOOD, GOOD, 4'b10x0, GOOD, 1'b0);
    run_test("qbn floating at kick", GOOD, GOOD, GOOD, 4'b100z, GOOD, 1'b0);
    run_test("kick pair not complementary", GOOD, GOOD, GOOD, 4'b1011, GOOD, 1'b0);
    run_test("kick read 0101 (valid, not both inside)", GOOD, GOOD, GOOD, 4'b0101, GOOD, 1'b1);
    run_test("recovery pair not complementary", GOOD, GOOD, GOOD, KICKED, 4'b1110, 1'b0);
    run_test("pass again", GOOD, GOOD, GOOD, KICKED, GOOD, 1'b1);

    // TEST dropped after each edge of a sequence, each followed by a full pass
    for (int at = 1; at <= 16; at++) drop_at(at);

    $display("seq_reset_tb: %0d passed, %0d failed", n_pass, n_fail);
    $display("reset_unknowns = %0d", $countones(ever_unknown));
    $finish(0);
  end

  initial begin
    #200000;
    $display("seq_reset_tb: time-out");
    $display("seq_reset_tb: %0d passed, %0d failed", n_pass, n_fail + 1);
    $fatal(1, "seq_reset_tb: time-out");
  end
endmodule
