// guash_logic_tb: self-checking bench of the self-test sequencer (rtl/guash_seq.sv) around the
// real-number track-and-hold model (model/guash_th.sv), in Icarus.
//
// Around the two: a behavioural self-test front end, written here and standing for no circuit file:
//   - clocks: clk high = track (P1), 20 ns period; ckd (buffered P2) rises 0.5 ns after clk falls and
//     falls 0.3 ns before clk rises;
//   - the T/H input: a 0.25 V-a-side sine about VCMI in normal mode, VCMI on both pins while tsel is high;
//   - the step: vstep = +STEP_V while tstep is high; the model takes vstep at the start of a hold (clk
//     falling), which stands for the sampler's re-latch of tstep at the next edge: a tstep set at edge e
//     puts the step in hold e+1;
//   - VCTRL: a first-order loop state that moves by a fraction F of its error to VCTRL_EQ at the end of
//     each track, and that kick drives to KICK_V (a rail) at once and at every track end while it is high;
//   - the latch mux: window (sel_cm=0, sel_sz=0): A = VCTRL > VTHL, B = VCTRL < VTHH; common mode
//     (sel_cm=1): A = held output CM < VCMI + CM_EDGE, B = CM > VCMI - CM_EDGE; size (sel_sz=1):
//     A = held step > SZL, B = held step < SZH; both selects high gives unknown decisions;
//   - two latches: while strb_en is high at the end of a hold (ckd falling, 0.3 ns before the track), each
//     compares its input plus a seeded offset (sigma LATCH_SIGMA_UV, drawn again for every run) and fires
//     1.3 ns later, 1 ns into the track; its outputs hold between strobes and start unknown (X) at power-up.
// The bench's numbers (VCTRL_EQ, F_GOOD, F_SLOW, CM_EDGE, SZL, SZH) are assumptions of this bench chosen so
// that every broken part lies clearly outside the window it is judged against; they are not measured.
// Window edges 0.35 and 0.87 VDD and VCMI = 0.47 VDD are the README's.
//
// Parts (the coverage list): a good part; a dead amplifier (held output gain 0, outputs at VSS); VCTRL
// stuck at VSS; VCTRL stuck at VDD; VCTRL tied to VCMI (the kick cannot move it); one CMFB capacitor open
// (recovery fraction F_SLOW instead of F_GOOD); no step; an inverted step; a half-dead amplifier (held
// step 0.78 of the good part's, output CM 0.6 V high). Two more parts make each of the five judgements
// the only one that fails for some part: VCTRL settled at 0.55 V, below the window (only the window check
// sees it: with REC <= 3, REC tracks after the kick it is still on its way down, inside), and the output
// CM 0.3 V high with a good gain (only the CM check). Per judgement, the parts that fail it alone: window
// vctrl_low; CM cm_high; size no_step, inverted_step; kick vctrl_at_vcmi; recovery open_ccm. The amplifier
// faults scale and shift the model's held output, since the model's interface fixes its ports and not its
// parameter names.
//
// Runs (each one TEST rise, fixed seed SEED):
//   1. every part, TEST rising 5 ns after an edge, run to DONE;
//   2. every part again at a random phase;
//   3. mid-sequence reset: TEST dropped at each edge 1 .. DONE_EDGE-1 of a run (random part, random phase),
//      each followed by a good part run to DONE;
//   4. N_RANDOM episodes: random part, random rise phase, half of them dropped at a random edge and phase.
// A run is wrong (it adds 1 to failures, with each reason printed) when: a completed good part is not
// PASS/FAIL = 1/0 or a broken one not 0/1 at DONE; DONE does not rise at ckd edge DONE_EDGE after TEST
// rose (late, early or missing); PASS or FAIL rises before DONE; the flags move between DONE and TEST
// falling; an output is not 0 right after TEST falls or while it is low; any output is X or Z (after the
// power-up reset); or the latches are strobed in a hold whose mux select changed at or after that hold's
// own edge (the mux must be set one edge before the judged hold).
// Prints: runs, good_runs and broken_runs (runs that reach DONE), dropped_runs (TEST dropped before DONE),
// unknown_outputs (times an output went X or Z), failures (wrong runs).
`timescale 1ns / 1ps

module guash_logic_tb;
  parameter int unsigned WAIT = 4;
  parameter int unsigned REC = 3;
  parameter int SEED = 20261225;
  parameter int N_RANDOM = 40;

  localparam int DONE_EDGE = 10 + WAIT + REC;  // ckd edges from TEST rising to DONE rising

  // ---- levels (V) ----
  localparam real VDD = 1.8;
  localparam real VCMI_V = 0.47 * VDD;  // README: VCMI = 0.47 VDD
  localparam real VTHL = 0.35 * VDD;    // README: window 0.35 .. 0.87 VDD
  localparam real VTHH = 0.87 * VDD;
  localparam real STEP_V = 0.4;         // differential step at unity gain (architecture: about 0.4 V)
  localparam real SZL = 0.86 * STEP_V;  // size window (architecture: low edge near 86 %)
  localparam real SZH = 1.14 * STEP_V;
  localparam real CM_EDGE = 0.1;        // held output CM window: VCMI +- 0.1 V
  localparam real VCTRL_EQ = 0.87;      // settled VCTRL (about its tt value)
  localparam real KICK_V = VDD;         // the rail that kick drives VCTRL to
  localparam real F_GOOD = 0.5;         // recovery fraction per track, good loop
  localparam real F_SLOW = 0.05;        // the same with one CMFB capacitor open
  localparam int LATCH_SIGMA_UV = 6000; // latch offset sigma (doc/notes_latch.md: 6.35 mV at tt)

  // ---- parts ----
  localparam int P_GOOD = 0, P_DEAD_AMP = 1, P_VCTRL_VSS = 2, P_VCTRL_VDD = 3, P_VCTRL_VCMI = 4,
                 P_OPEN_CCM = 5, P_NO_STEP = 6, P_INV_STEP = 7, P_HALF_DEAD = 8, P_VCTRL_LOW = 9,
                 P_CM_HIGH = 10, N_PARTS = 11;
  string part_name[N_PARTS] = '{"good", "dead_amp", "vctrl_at_vss", "vctrl_at_vdd", "vctrl_at_vcmi",
                                "open_ccm", "no_step", "inverted_step", "half_dead_amp", "vctrl_low",
                                "cm_high"};
  localparam real VCTRL_LOW = 0.55;     // vctrl_low: settles below VTHL, yet back above it REC tracks after a kick
  localparam real CM_HIGH = 0.3;        // cm_high: output CM 0.3 V high, gain as the good part's
  int part = P_GOOD;

  // ---- clocks ----
  logic clk = 1'b1, ckd = 1'b0;
  initial begin
    forever begin
      #10 clk = 1'b0;  // hold starts
      #0.5 ckd = 1'b1;
      #9.2 ckd = 1'b0;
      #0.3 clk = 1'b1;  // track starts
    end
  end

  // ---- DUT ----
  logic test = 1'b0;
  logic qa = 1'bx, qan = 1'bx, qb = 1'bx, qbn = 1'bx;
  wire tsel, tstep, strb_en, sel_cm, sel_sz, kick, pass, fail, done;

  guash_seq #(.WAIT(WAIT), .REC(REC)) dut (.*);

  wire [8:0] outs = {tsel, tstep, strb_en, sel_cm, sel_sz, kick, pass, fail, done};

  // ---- the track-and-hold model and its input ----
  real vcmi = VCMI_V;
  real vinp = VCMI_V, vinn = VCMI_V, vstep = 0.0;
  real voutp_m, voutn_m;

  guash_th u_th (
      .clk(clk), .vinp(vinp), .vinn(vinn), .vcmi(vcmi), .vstep(vstep),
      .voutp(voutp_m), .voutn(voutn_m)
  );

  // Input: VCMI on both pins in self-test, else a 0.25 V-a-side sine at 3.3 MHz.
  always #0.1 begin
    if (tsel === 1'b1) begin
      vinp = vcmi;
      vinn = vcmi;
    end else begin
      vinp = vcmi + 0.25 * $sin(2.0 * 3.14159265 * 3.3e-3 * $realtime);
      vinn = vcmi - 0.25 * $sin(2.0 * 3.14159265 * 3.3e-3 * $realtime);
    end
  end

  // Step source: +STEP_V (or its fault) while tstep is high.
  always @(tstep or part) begin
    if (tstep !== 1'b1) vstep = 0.0;
    else if (part == P_NO_STEP) vstep = 0.0;
    else if (part == P_INV_STEP) vstep = -STEP_V;
    else vstep = STEP_V;
  end

  // Held output as the latches see it: the amplifier faults scale and shift the model's output.
  real amp_scale = 1.0, amp_dcm = 0.0;  // the good part's until the first run sets them
  always @(part) begin
    amp_scale = 1.0;
    amp_dcm = 0.0;
    if (part == P_DEAD_AMP) begin
      amp_scale = 0.0;
      amp_dcm = -vcmi;  // both outputs at VSS
    end else if (part == P_HALF_DEAD) begin
      amp_scale = 0.78;
      amp_dcm = 0.6;
    end else if (part == P_CM_HIGH) begin
      amp_dcm = CM_HIGH;
    end
  end
  function automatic real out_cm();
    return 0.5 * (voutp_m + voutn_m) + amp_dcm;
  endfunction
  function automatic real out_diff();
    return amp_scale * (voutp_m - voutn_m);
  endfunction

  // ---- VCTRL ----
  real vctrl_state = VCTRL_EQ;
  function automatic real vctrl();
    if (part == P_VCTRL_VSS) return 0.0;
    if (part == P_VCTRL_VDD) return VDD;
    if (part == P_VCTRL_VCMI) return vcmi;
    return vctrl_state;
  endfunction
  always @(posedge kick) vctrl_state = KICK_V;
  always @(negedge clk) begin  // end of a track: the CMFB capacitors share charge onto VCTRL
    if (kick === 1'b1) vctrl_state = KICK_V;
    else vctrl_state = vctrl_state + ((part == P_OPEN_CCM) ? F_SLOW : F_GOOD)
                                   * (((part == P_VCTRL_LOW) ? VCTRL_LOW : VCTRL_EQ) - vctrl_state);
  end

  // ---- run bookkeeping ----
  int runs = 0, good_runs = 0, broken_runs = 0, dropped_runs = 0, failures = 0, unknown_outputs = 0;
  bit run_bad = 0;
  string run_label = "power-up";
  int seed = SEED;
  real t_ckd = 0.0;     // time of the latest ckd rising edge
  real t_mux = -100.0;  // time of the latest change of the mux selects
  always @(posedge ckd) t_ckd = $realtime;
  always @(sel_cm or sel_sz) t_mux = $realtime;

  task automatic wrong(input string why);
    if (!run_bad) $display("WRONG run %0d (%s, %s):", runs, run_label, part_name[part]);
    $display("  at %0.2f ns: %s", $realtime, why);
    run_bad = 1;
  endtask

  // Any X or Z on an output from the first reset on (TEST is low from time 0).
  bit armed = 0, in_unknown = 0;
  initial #0.5 armed = 1;
  always @(outs or armed) begin
    if (armed && $isunknown(outs)) begin
      if (!in_unknown) begin
        unknown_outputs++;
        wrong($sformatf("unknown output {tsel tstep strb_en sel_cm sel_sz kick pass fail done} %b", outs));
      end
      in_unknown = 1;
    end else in_unknown = 0;
  end

  // ---- latches ----
  int off_a_uv = 0, off_b_uv = 0;
  always @(negedge ckd) begin : latch_strobe
    real ina, inb;
    logic known;
    if (strb_en !== 1'b0) begin
      known = 1'b1;
      if (strb_en !== 1'b1 || $isunknown({sel_cm, sel_sz}) || (sel_cm && sel_sz)) begin
        known = 1'b0;
        ina = 0.0;
        inb = 0.0;
      end else if (sel_cm) begin
        ina = (vcmi + CM_EDGE) - out_cm();
        inb = out_cm() - (vcmi - CM_EDGE);
      end else if (sel_sz) begin
        ina = out_diff() - SZL;
        inb = SZH - out_diff();
      end else begin
        ina = vctrl() - VTHL;
        inb = VTHH - vctrl();
      end
      if (t_mux >= t_ckd)
        wrong($sformatf("latches strobed in a hold whose mux select changed at its own edge (%0.2f ns)",
                        t_mux));
      #1.3;  // fired in the track
      if (!known) begin
        {qa, qan, qb, qbn} = 4'bxxxx;
      end else begin
        qa  = (ina + off_a_uv * 1e-6) > 0.0;
        qan = !qa;
        qb  = (inb + off_b_uv * 1e-6) > 0.0;
        qbn = !qb;
      end
    end
  end

  // ---- one run ----
  // Waits for a ckd edge, raises TEST phase_ns later, and follows the run. drop_edge = 0: to DONE and
  // DONE_EDGE + 3 edges beyond, then TEST falls at drop_phase_ns after an edge; else TEST falls
  // drop_phase_ns after edge drop_edge. TEST then stays low for low_edges edges.
  task automatic run(input int p, input real phase_ns, input int drop_edge, input real drop_phase_ns,
                     input int low_edges, input string label);
    int k, done_at, last;
    logic [8:0] held;
    part = p;
    run_label = label;
    run_bad = 0;
    runs++;
    off_a_uv = $dist_normal(seed, 0, LATCH_SIGMA_UV);
    off_b_uv = $dist_normal(seed, 0, LATCH_SIGMA_UV);
    @(posedge ckd);
    #(phase_ns) test = 1'b1;
    done_at = 0;
    last = (drop_edge == 0) ? DONE_EDGE + 3 : drop_edge;
    for (k = 1; k <= last; k++) begin
      @(posedge ckd);
      #1;
      if (done === 1'b1 && done_at == 0) begin
        done_at = k;
        held = outs;
        if (k != DONE_EDGE) wrong($sformatf("DONE rose at edge %0d, expected %0d", k, DONE_EDGE));
        if (p == P_GOOD && !(pass === 1'b1 && fail === 1'b0))
          wrong($sformatf("good part: PASS %b FAIL %b at DONE", pass, fail));
        if (p != P_GOOD && !(pass === 1'b0 && fail === 1'b1))
          wrong($sformatf("broken part: PASS %b FAIL %b at DONE", pass, fail));
        if (held[8:3] !== 6'b0) wrong($sformatf("controls not all 0 at DONE: %b", held[8:3]));
      end else if (done_at == 0) begin
        if (pass !== 1'b0 || fail !== 1'b0) wrong($sformatf("PASS %b FAIL %b before DONE", pass, fail));
      end else if (outs !== held) begin
        wrong($sformatf("outputs moved after DONE: %b, at DONE %b", outs, held));
      end
    end
    if (drop_edge == 0 || drop_edge >= DONE_EDGE) begin  // a run that reaches DONE
      if (done_at == 0) wrong($sformatf("no DONE within %0d edges", last));
      if (p == P_GOOD) good_runs++;
      else broken_runs++;
    end else begin
      dropped_runs++;
    end
    #(drop_phase_ns - 1.0) test = 1'b0;
    #0.01;
    if (outs !== 9'b0) wrong($sformatf("outputs %b right after TEST fell", outs));
    for (k = 1; k <= low_edges; k++) begin
      @(posedge ckd);
      #1;
      if (outs !== 9'b0) wrong($sformatf("outputs %b with TEST low", outs));
    end
    if (run_bad) failures++;
  endtask

  // A phase after a ckd edge, kept 0.1 ns clear of the edges, so that TEST never meets ckd.
  function automatic real rand_phase();
    return 1.1 + ($unsigned($random(seed)) % 17800) * 1e-3;  // 1.1 .. 18.9 ns (the caller's #1 is inside)
  endfunction

  initial begin : main
    int p, e, n;
    real ph;
    // power-up: TEST low for three edges with unknown latch outputs
    repeat (3) begin
      @(posedge ckd);
      #1;
      if (outs !== 9'b0) wrong($sformatf("outputs %b at power-up with TEST low", outs));
    end
    if (run_bad) failures++;
    run_bad = 0;

    for (p = 0; p < N_PARTS; p++) run(p, 5.0, 0, 3.0, 2, "fixed phase");
    for (p = 0; p < N_PARTS; p++) run(p, rand_phase(), 0, rand_phase(), 1 + $unsigned($random(seed)) % 4, "random phase");
    for (e = 1; e < DONE_EDGE; e++) begin
      run($unsigned($random(seed)) % N_PARTS, rand_phase(), e, rand_phase(), 1 + $unsigned($random(seed)) % 3,
          $sformatf("TEST dropped after edge %0d", e));
      run(P_GOOD, rand_phase(), 0, rand_phase(), 2, "good after a drop");
    end
    for (n = 0; n < N_RANDOM; n++) begin
      p = $unsigned($random(seed)) % N_PARTS;
      ph = rand_phase();
      if ($unsigned($random(seed)) % 2) run(p, ph, 1 + $unsigned($random(seed)) % (DONE_EDGE + 2), rand_phase(), 1 + $unsigned($random(seed)) % 4,
                                  "random episode, dropped");
      else run(p, ph, 0, rand_phase(), 1 + $unsigned($random(seed)) % 4, "random episode");
    end

    $display("runs = %0d", runs);
    $display("good_runs = %0d", good_runs);
    $display("broken_runs = %0d", broken_runs);
    $display("dropped_runs = %0d", dropped_runs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // Watchdog in simulated time: the runs above take about 60 us.
  initial begin
    #2_000_000;
    $fatal(1, "guash_logic_tb: watchdog, the runs did not end within 2 ms of simulated time");
  end
endmodule
