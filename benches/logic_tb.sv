// logic_tb: self-checking Icarus bench of the logic (rtl/ustslew_logic.sv)
// inside the real-number model (model/ustslew_model.sv), against every rule of
// the architecture plan, Logic.
//
// Timing, as the model and the RTL give it: a 20 MHz clock, rst_n released
// 15 ns after a rising edge. The first gated-clock edge after release starts
// the detectors (det_rst falls), each phi2 shares once, and a comparator that
// decides after k shares is sampled at edge k + 2 with the count at k. So a
// count N is latched at edge N + 2, and done rises at the later of the two
// latching edges, or at edge 17 (count 15) when a comparator never fires. A
// comparator already high at release (before any share) is first sampled at
// count 1.
//
// VDDIO: the model's third comparator decides vlo = vio_beta VDDIO + vio_off <
// vio_ref in every phi1; here the divider is 0.25 and the reference 0.8125 V
// with a 1 mV trip, so VDDIO 3.0 V is low (vlo high) and 3.6 V high. The logic
// samples vlo once, at edge 3 (count 1), and every valid code then latches
// min(7, code + 1) when it was high. Cases that force the latch's output show
// that edge 3 alone counts, and cases that move VDDIO after edge 3 that the
// sampled value holds.
//
// Each case sets a, A and the reference of each detector so that its
// comparator first sees v_k = A (1 - (1 - a)^k) above vref + off at a chosen
// count k: vref + off is put half-way between v_(k-1) and v_k. The expected
// code is worked out here from the thresholds as the number of the seven that
// the count reaches; the strap cases also carry codes written out by hand.
//
// Every failed check prints one line (what was expected, what was seen); the
// last two lines are "failures = N" and "checks = M".
`timescale 1ns/1ps
module logic_tb;
  logic clk = 1'b0, rst_n;  // rst_n unknown until the bench drives it low
  logic [27:0] thr_n, thr_p;
  logic ovr = 1'b0;
  logic [2:0] novr = 3'd0, povr = 3'd0;
  logic [2:0] ncode, pcode;
  logic done, det_rst, clk_en, miss, n_ok, p_ok, vio_lo, gclk, cmp_n, cmp_p, vlo;
  logic [3:0] n_cnt, p_cnt;

  ustslew_model m (
      .clk(clk), .rst_n(rst_n), .thr_n(thr_n), .thr_p(thr_p), .ovr(ovr),
      .novr(novr), .povr(povr), .ncode(ncode), .pcode(pcode), .done(done),
      .det_rst(det_rst), .clk_en(clk_en), .miss(miss), .n_cnt(n_cnt),
      .p_cnt(p_cnt), .n_ok(n_ok), .p_ok(p_ok), .vio_lo(vio_lo), .gclk(gclk),
      .cmp_n(cmp_n), .cmp_p(cmp_p), .vlo(vlo));

  always #25 clk = ~clk;  // 20 MHz

  // ---- bookkeeping ----
  integer failures = 0, checks = 0;
  string where = "start";

  task automatic check(input string what, input integer seen, input integer expected);
    checks = checks + 1;
    if (seen !== expected) begin
      failures = failures + 1;
      $display("FAIL %s: %s expected %0d, seen %0d", where, what, expected, seen);
    end
  endtask

  // A 4-state value checked bit for bit (X or Z never passes).
  task automatic check_bits(input string what, input logic [3:0] seen, input logic [3:0] expected);
    checks = checks + 1;
    if (seen !== expected) begin
      failures = failures + 1;
      $display("FAIL %s: %s expected %b, seen %b", where, what, expected, seen);
    end
  endtask

  // ---- gated-clock edges after release ----
  integer edges = 0;       // rising gclk edges since the last release
  integer rises_seen = 0;  // all rising gclk edges (for the after-done count)
  integer falls_seen = 0;
  always @(posedge gclk) begin
    rises_seen = rises_seen + 1;
    if (rst_n === 1'b1) edges = edges + 1;
  end
  always @(negedge gclk) falls_seen = falls_seen + 1;

  // ---- the rules, worked out in the bench ----
  function automatic logic [27:0] straps(input integer t0, t1, t2, t3, t4, t5, t6);
    straps = {t6[3:0], t5[3:0], t4[3:0], t3[3:0], t2[3:0], t1[3:0], t0[3:0]};
  endfunction

  // code = how many of the seven thresholds the count reaches
  function automatic integer code_of(input integer count, input logic [27:0] thr);
    integer i, t, reached;
    reached = 0;
    for (i = 0; i < 7; i = i + 1) begin
      t = thr[4*i +: 4];
      if (count >= t) reached = reached + 1;
    end
    code_of = reached;
  endfunction

  // one step up at low VDDIO, 7 staying 7
  function automatic integer stepped(input integer code, input integer lo);
    stepped = (lo != 0 && code < 7) ? code + 1 : code;
  endfunction

  function automatic real level(input real a, input real amp, input integer k);
    level = amp * (1.0 - (1.0 - a) ** k);
  endfunction

  // The reference that makes the comparator first fire after `count` shares;
  // count 0: already above at release; count > 15: never (above A).
  function automatic real vref_for(input real a, input real amp, input real off, input integer count);
    if (count <= 0) vref_for = -0.05 - off;
    else if (count > 15) vref_for = amp + 0.1;
    else vref_for = 0.5 * (level(a, amp, count - 1) + level(a, amp, count)) - off;
  endfunction

  // the count that the logic latches for a comparator set to fire at `count`
  function automatic integer seen_count(input integer count);
    if (count > 15) seen_count = 0;       // never: nothing latched
    else if (count <= 0) seen_count = 1;  // high at release: first sampled at count 1
    else seen_count = count;
  endfunction

  function automatic integer latch_edge(input integer count);
    latch_edge = (count > 15) ? 17 : seen_count(count) + 2;
  endfunction

  // ---- sequencing ----
  task automatic set_detectors(input real an, input real ampn, input integer cn,
                               input real ap, input real ampp, input integer cp);
    m.a_n = an;
    m.amp_n = ampn;
    m.off_n = 0.001;
    m.vref_n = vref_for(an, ampn, 0.001, cn);
    m.a_p = ap;
    m.amp_p = ampp;
    m.off_p = 0.002;
    m.vref_p = vref_for(ap, ampp, 0.002, cp);
    m.tdec_n = 5.0;
    m.tdec_p = 7.0;
  endtask

  // VDDIO low (3.0 V, vlo high) or high (3.6 V) for the model's third comparator,
  // which trips at (0.8125 - 0.001) / 0.25 = 3.246 V
  task automatic set_vddio(input integer lo);
    m.vio_beta = 0.25;
    m.vio_ref = 0.8125;
    m.vio_off = 0.001;
    m.vddio = lo ? 3.0 : 3.6;
  endtask

  // returns 1 ns after gated edge n since release (at once if it is past)
  task automatic after_edge(input integer n);
    while (edges < n) begin
      @(posedge clk);
      #1;
    end
  endtask

  // Reset at a falling clock edge, hold two cycles, release 15 ns after a rising edge.
  task automatic reset_and_release;
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #15;
    edges = 0;
    rst_n = 1'b1;
  endtask

  // The reset state, checked right after rst_n falls (asynchronous) and while it is low.
  task automatic check_reset_state(input string moment);
    string keep;
    keep = where;
    where = {where, " (", moment, ")"};
    check("done", done, 0);
    check("det_rst", det_rst, 1);
    check("clk_en", clk_en, 1);
    check("miss", miss, 0);
    check("n_cnt", n_cnt, 0);
    check("p_cnt", p_cnt, 0);
    check("n_ok", n_ok, 0);
    check("p_ok", p_ok, 0);
    check("vio_lo", vio_lo, 0);
    check("vlo latch", vlo, 0);
    if (ovr === 1'b0) begin
      check("ncode", ncode, 7);
      check("pcode", pcode, 7);
    end
    check("counter", m.u_logic.cnt, 0);
    check("cmp_n latch", cmp_n, 0);
    check("cmp_p latch", cmp_p, 0);
    check("vn at 0 V (x1000)", $rtoi(m.vn * 1000.0), 0);
    check("vp at 0 V (x1000)", $rtoi(m.vp * 1000.0), 0);
    where = keep;
  endtask

  // Wait for done (at most 30 cycles); returns the edge at which it rose (99: never).
  // Checks on the way that det_rst is low and done low at every edge before.
  task automatic wait_done(output integer done_at);
    integer cycles, bad_rst, bad_done;
    done_at = 99;
    bad_rst = 0;
    bad_done = 0;
    for (cycles = 0; cycles < 30 && done_at == 99; cycles = cycles + 1) begin
      @(posedge clk);
      #1;
      if (done === 1'b1) done_at = edges;
      else begin
        if (det_rst !== 1'b0 && edges >= 1) bad_rst = bad_rst + 1;
        if (done !== 1'b0) bad_done = bad_done + 1;
      end
    end
    check("edges before done with det_rst not low", bad_rst, 0);
    check("edges before done with done unknown", bad_done, 0);
  endtask

  // After done: held for `cycles` clock cycles, no gated edge, det_rst high,
  // clk_en low, done and the results unchanged.
  task automatic check_after_done(input integer cycles);
    integer r0, f0, moved;
    logic [2:0] nc, pc;
    logic [3:0] nn, pn;
    logic vl;
    @(negedge clk);  // the falling edge that ends the done cycle
    #1;
    r0 = rises_seen;
    f0 = falls_seen;
    nc = ncode;
    pc = pcode;
    nn = n_cnt;
    pn = p_cnt;
    vl = vio_lo;
    moved = 0;
    repeat (cycles) begin
      @(posedge clk);
      #1;
      if (done !== 1'b1 || det_rst !== 1'b1 || clk_en !== 1'b0) moved = moved + 1;
      if (ncode !== nc || pcode !== pc || n_cnt !== nn || p_cnt !== pn || vio_lo !== vl) moved = moved + 1;
    end
    check("gated rising edges after done", rises_seen - r0, 0);
    check("gated falling edges after done", falls_seen - f0, 0);
    check("cycles after done with done, det_rst, clk_en or results moved", moved, 0);
    check("det_rst after done", det_rst, 1);
    check("clk_en after done", clk_en, 0);
    check("vn held at 0 V after done (x1000)", $rtoi(m.vn * 1000.0), 0);
  endtask

  // One detection: each comparator set to fire after cn / cp shares
  // (0: high at release, 16: never), VDDIO low when vio is 1; expected codes
  // from code_of, stepped at low VDDIO, and checked against the hand-worked
  // code where one is given (en, ep >= 0, the step included).
  task automatic detection(input string name, input real an, input real ampn, input integer cn,
                           input real ap, input real ampp, input integer cp,
                           input logic [27:0] tn, input logic [27:0] tp,
                           input integer en = -1, input integer ep = -1, input integer vio = 0);
    integer done_at, want_n, want_p, okn, okp, edge_n, edge_p, want_done;
    where = name;
    thr_n = tn;
    thr_p = tp;
    ovr = 1'b0;
    set_detectors(an, ampn, cn, ap, ampp, cp);
    set_vddio(vio);
    reset_and_release();
    wait_done(done_at);
    okn = (cn <= 15) && seen_count(cn) >= 2;
    okp = (cp <= 15) && seen_count(cp) >= 2;
    want_n = okn ? stepped(code_of(seen_count(cn), tn), vio) : 7;
    want_p = okp ? stepped(code_of(seen_count(cp), tp), vio) : 7;
    if (okn && en >= 0) check("hand-worked ncode agrees with the bench's rule", want_n, en);
    if (okp && ep >= 0) check("hand-worked pcode agrees with the bench's rule", want_p, ep);
    edge_n = latch_edge(cn);
    edge_p = latch_edge(cp);
    want_done = (edge_n > edge_p) ? edge_n : edge_p;
    if (want_done > 17) want_done = 17;
    check("done", done, 1);
    check("latch edge (edges from release to done)", done_at, want_done);
    check("n_cnt", n_cnt, seen_count(cn));
    check("p_cnt", p_cnt, seen_count(cp));
    check("n_ok", n_ok, okn);
    check("p_ok", p_ok, okp);
    check("ncode", ncode, want_n);
    check("pcode", pcode, want_p);
    check("miss", miss, !(okn && okp));
    check("vio_lo", vio_lo, vio);
    check("det_rst at done", det_rst, 1);
    check("clk_en at done", clk_en, 0);
    if (cn > 15 || cp > 15) check("counter saturated at 15", m.u_logic.cnt, 15);
    check_after_done(6);
  endtask

  // ---- the cases ----
  integer k, i, done_at, r_before;
  logic [27:0] rising, falling, mixed, dupes, all15, all0;
  logic [2:0] nc, pc;
  logic [3:0] nn, pn;

  // the model's VDDIO latch output forced to a level (a force takes constants only)
  task automatic force_vlo(input integer level);
    if (level != 0) force m.vlo = 1'b1;
    else force m.vlo = 1'b0;
  endtask

  // VDDIO at the sampling edge: the model's latch output forced to `at3` from
  // 10 ns after edge 2 to 10 ns after edge 3 and to the other level before and
  // after, so that only the sample at edge 3 sees `at3`. N fires at cn, P at
  // 10 (rising straps: code 4).
  task automatic vio_forced(input string name, input real an, input real ampn, input integer cn,
                            input integer at3);
    integer done_at;
    where = name;
    thr_n = rising;
    thr_p = rising;
    ovr = 1'b0;
    set_detectors(an, ampn, cn, 0.16, 1.25, 10);
    set_vddio(0);
    reset_and_release();
    force_vlo(!at3);
    after_edge(2);
    check("vio_lo at edge 2", vio_lo, 0);
    #9 force_vlo(at3);
    after_edge(3);
    check("vio_lo at edge 3", vio_lo, at3);
    #9 force_vlo(!at3);
    after_edge(4);
    check("vio_lo at edge 4", vio_lo, at3);
    wait_done(done_at);
    check("latch edge", done_at, 12);
    check("vio_lo at done", vio_lo, at3);
    check("ncode", ncode, stepped(code_of(cn, rising), at3));
    check("pcode", pcode, stepped(4, at3));
    check("miss", miss, 0);
    release m.vlo;
    check_after_done(2);
  endtask

  // VDDIO moved at edge at_edge + 10 ns, from low to high (lo_first 1) or back: the
  // model's comparator decides the new level from the next phi1 on. N fires
  // at 8 (code 2), P at 10 (code 4), rising straps.
  task automatic vio_moved(input string name, input integer lo_first, input integer at_edge);
    integer done_at, sampled;
    where = name;
    thr_n = rising;
    thr_p = rising;
    ovr = 1'b0;
    set_detectors(0.16, 1.25, 8, 0.16, 1.25, 10);
    set_vddio(lo_first);
    reset_and_release();
    after_edge(at_edge);
    #9 set_vddio(!lo_first);
    after_edge(at_edge + 2);
    check("vlo latch after VDDIO moved (the comparator sees the move)", vlo, !lo_first);
    // moved after edge 1: the comparison before edge 3 sees the new level;
    // after edge 3 or later: the sample already taken holds
    sampled = (at_edge < 2) ? !lo_first : lo_first;
    wait_done(done_at);
    check("latch edge", done_at, 12);
    check("vio_lo", vio_lo, sampled);
    check("ncode", ncode, stepped(2, sampled));
    check("pcode", pcode, stepped(4, sampled));
    check_after_done(2);
  endtask

  initial begin
    rising  = straps(7, 8, 9, 10, 11, 12, 13);   // the default straps
    falling = straps(13, 12, 11, 10, 9, 8, 7);    // same set, decreasing order
    mixed   = straps(3, 12, 5, 9, 15, 0, 8);      // non-monotonic garbage
    dupes   = straps(5, 5, 5, 10, 10, 10, 10);    // repeated thresholds
    all15   = straps(15, 15, 15, 15, 15, 15, 15);
    all0    = straps(0, 0, 0, 0, 0, 0, 0);
    thr_n = rising;
    thr_p = rising;

    // ---- 1. reset state from power-up ----
    where = "power-up reset";
    set_detectors(0.16, 1.25, 8, 0.16, 1.25, 8);
    #1 rst_n = 1'b0;
    #60;
    check_reset_state("rst_n low");

    // ---- 2. threshold straps: codes worked by hand ----
    //                   name                      a_n   A_n  cnt_n a_p   A_p  cnt_p thr_n    thr_p   ncode pcode
    detection("straps rising, counts 8/13",       0.16, 1.25, 8,  0.16, 1.25, 13, rising,  rising,  2, 7);
    detection("straps rising, counts 6/15",       0.16, 1.25, 6,  0.12, 1.30, 15, rising,  rising,  0, 7);
    detection("straps falling, counts 8/10",      0.16, 1.25, 8,  0.16, 1.25, 10, falling, falling, 2, 4);
    detection("straps mixed/falling, counts 8/2", 0.16, 1.25, 8,  0.30, 1.50, 2,  mixed,   rising,  4, 0);
    detection("straps rising/mixed, counts 7/12", 0.16, 1.25, 7,  0.16, 1.25, 12, rising,  mixed,   1, 6);
    detection("straps mixed, counts 2/15",        0.30, 1.50, 2,  0.12, 1.30, 15, mixed,   mixed,   1, 7);
    detection("straps repeated, counts 5/9",      0.16, 1.25, 5,  0.16, 1.25, 9,  dupes,   dupes,   3, 3);
    detection("straps repeated, counts 10/4",     0.16, 1.25, 10, 0.16, 1.25, 4,  dupes,   dupes,   7, 0);
    detection("straps all 15, counts 8/15",       0.16, 1.25, 8,  0.12, 1.30, 15, all15,   all15,   0, 7);
    detection("straps all 15, counts 14/3",       0.12, 1.30, 14, 0.25, 1.10, 3,  all15,   all15,   0, 0);
    detection("straps all 0, counts 2/8",         0.30, 1.50, 2,  0.16, 1.25, 8,  all0,    all0,    7, 7);
    detection("straps all 15 N, all 0 P, 9/9",    0.16, 1.25, 9,  0.16, 1.25, 9,  all15,   all0,    0, 7);

    // ---- 3. counts 2 to 15 on both detectors, several a and A ----
    for (k = 2; k <= 15; k = k + 1) begin
      detection($sformatf("count %0d/%0d, a 0.16/0.25", k, 17 - k),
                0.16, 1.25, k, 0.25, 1.60, 17 - k, rising, falling);
      detection($sformatf("count %0d/%0d, a 0.10/0.30", k, 17 - k),
                0.10, 1.05, k, 0.30, 1.70, 17 - k, mixed, dupes);
    end

    // ---- 4. saturation, misses, same edge ----
    detection("never fires, both (saturation)",  0.16, 1.25, 16, 0.16, 1.25, 16, rising, rising);
    detection("never fires, N; P at 6",          0.16, 1.25, 16, 0.16, 1.25, 6,  rising, all0);
    detection("never fires, P; N at 11",         0.16, 1.25, 11, 0.16, 1.25, 16, rising, rising);
    detection("detector stuck (a = 0), N",       0.0,  1.25, 16, 0.16, 1.25, 7,  rising, rising);
    detection("fires at count 1, N; P at 6",     0.30, 1.50, 1,  0.16, 1.25, 6,  all0,   rising);
    detection("fires at count 1, P; N at 9",     0.16, 1.25, 9,  0.30, 1.50, 1,  rising, all0);
    detection("high at release, N; P at 8",      0.16, 1.25, 0,  0.16, 1.25, 8,  all0,   rising);
    detection("fires at count 1, both",          0.30, 1.50, 1,  0.30, 1.50, 1,  all0,   all0);
    detection("fires at count 1, N; P never",    0.30, 1.50, 1,  0.16, 1.25, 16, all0,   all0);
    detection("same edge, count 9",              0.16, 1.25, 9,  0.16, 1.25, 9,  rising, mixed);
    detection("same edge, count 2",              0.30, 1.50, 2,  0.30, 1.50, 2,  all0,   mixed);
    detection("same edge, count 15",             0.12, 1.30, 15, 0.12, 1.30, 15, all15,  rising);
    // the fault a stuck detector a = 0 gives is "never": checked with m.a_n = 0 above
    // (vref_for(0, ...) puts the reference above A, and v stays at 0 V anyway)

    // ---- 5. reset mid-count, then a new detection ----
    where = "reset mid-count";
    thr_n = rising;
    thr_p = rising;
    set_detectors(0.16, 1.25, 8, 0.16, 1.25, 12);
    reset_and_release();
    repeat (6) @(posedge clk);
    #10 rst_n = 1'b0;  // asynchronous, inside a clock's high phase
    #1 check_reset_state("1 ns after rst_n fell");
    repeat (3) @(posedge clk);
    #1 check_reset_state("3 cycles into reset, clock running");
    detection("new detection after reset mid-count", 0.16, 1.25, 7, 0.16, 1.25, 9, rising, rising);

    // after N has latched, before P: the latched N result is cleared too
    where = "reset between the two latches";
    set_detectors(0.16, 1.25, 4, 0.16, 1.25, 12);
    reset_and_release();
    repeat (8) @(posedge clk);
    #1 check("n_ok before the reset", n_ok, 1);
    check("done before the reset", done, 0);
    #30 rst_n = 1'b0;  // inside the low phase
    #1 check_reset_state("1 ns after rst_n fell");
    detection("new detection after reset between latches", 0.16, 1.25, 10, 0.16, 1.25, 5, rising, rising);

    // ---- 6. reset after done, then a new detection ----
    where = "reset after done";
    repeat (5) @(posedge clk);
    #7 rst_n = 1'b0;
    #1 check_reset_state("1 ns after rst_n fell");
    @(negedge clk);
    #1 check_reset_state("at the next falling clock edge");
    // clock gate forced on again in reset: gated edges return
    r_before = rises_seen;
    repeat (2) @(posedge clk);
    #1 check("gated rising edges in reset (gate on again)", rises_seen - r_before, 2);
    detection("new detection after reset after done", 0.16, 1.25, 12, 0.16, 1.25, 3, rising, rising);

    // ---- 7. done sticky: comparators toggling, thresholds moved ----
    where = "done sticky";
    nc = ncode;
    pc = pcode;
    nn = n_cnt;
    pn = p_cnt;
    for (i = 0; i < 12; i = i + 1) begin
      @(posedge clk);
      if (i[0]) begin
        force m.cmp_n = 1'b1;
        force m.cmp_p = 1'b0;
      end else begin
        force m.cmp_n = 1'b0;
        force m.cmp_p = 1'b1;
      end
      thr_n = i[1] ? all0 : all15;
      thr_p = i[1] ? all15 : all0;
      #20;
      check($sformatf("done, toggle %0d", i), done, 1);
      check($sformatf("ncode, toggle %0d", i), ncode, nc);
      check($sformatf("pcode, toggle %0d", i), pcode, pc);
      check($sformatf("n_cnt, toggle %0d", i), n_cnt, nn);
      check($sformatf("p_cnt, toggle %0d", i), p_cnt, pn);
    end
    // end with both low, as the model's latches are while det_rst is high
    @(posedge clk);
    force m.cmp_n = 1'b0;
    force m.cmp_p = 1'b0;
    #1 release m.cmp_n;
    release m.cmp_p;
    check("det_rst while toggling", det_rst, 1);
    // comparators toggling with the clock gated off must not move anything
    // until reset; reset clears done
    @(negedge clk);
    rst_n = 1'b0;
    #1 check("done cleared by reset", done, 0);
    check_reset_state("reset after toggling");

    // ---- 8. later firings are ignored ----
    // N fires at 4; its comparator is pulled low for two cycles and rises
    // again before P fires at 12: the N count and code stay those of count 4.
    where = "later firing ignored";
    thr_n = rising;
    thr_p = all0;
    set_detectors(0.16, 1.25, 4, 0.16, 1.25, 12);
    reset_and_release();
    repeat (7) @(posedge clk);
    #1 check("n_cnt after first firing", n_cnt, 4);
    force m.cmp_n = 1'b0;
    repeat (2) @(posedge clk);
    #1 release m.cmp_n;
    force m.cmp_n = 1'b1;
    thr_n = all0;  // a later latch would give code 7 here
    repeat (2) @(posedge clk);
    #1 check("n_cnt after a second rise", n_cnt, 4);
    check("ncode after a second rise", ncode, code_of(4, rising));
    release m.cmp_n;
    wait_done(done_at);
    check("latch edge", done_at, 14);
    check("n_cnt at done", n_cnt, 4);
    check("ncode at done", ncode, 0);
    check("p_cnt at done", p_cnt, 12);
    check("pcode at done", pcode, 7);
    check("miss", miss, 0);

    // ---- 9. override: ovr 1 puts novr/povr on the codes, ovr 0 the logic's ----
    where = "override in reset";
    @(negedge clk);
    rst_n = 1'b0;
    for (i = 0; i < 8; i = i + 1) begin
      novr = i[2:0];
      povr = 3'd7 - i[2:0];
      ovr = 1'b1;
      #1 check_bits($sformatf("ncode, ovr 1, novr %0d", i), {1'b0, ncode}, {1'b0, novr});
      check_bits($sformatf("pcode, ovr 1, povr %0d", 7 - i), {1'b0, pcode}, {1'b0, povr});
      ovr = 1'b0;
      #1 check_bits($sformatf("ncode, ovr 0, novr %0d", i), {1'b0, ncode}, 4'd7);
      check_bits($sformatf("pcode, ovr 0, povr %0d", 7 - i), {1'b0, pcode}, 4'd7);
    end

    where = "override while counting";
    thr_n = rising;
    thr_p = rising;
    set_detectors(0.16, 1.25, 5, 0.16, 1.25, 11);
    #1;
    edges = 0;
    @(posedge clk);
    #15 rst_n = 1'b1;
    for (i = 0; i < 10; i = i + 1) begin
      @(posedge clk);
      #2;
      novr = i[2:0] ^ 3'd5;
      povr = i[2:0] ^ 3'd2;
      ovr = i[0];
      #1;
      if (ovr) begin
        check_bits($sformatf("ncode at edge %0d, ovr 1", edges), {1'b0, ncode}, {1'b0, novr});
        check_bits($sformatf("pcode at edge %0d, ovr 1", edges), {1'b0, pcode}, {1'b0, povr});
      end else begin
        // N latches count 5 at edge 7; P has not latched yet
        check($sformatf("ncode at edge %0d, ovr 0", edges), ncode, (edges >= 7) ? code_of(5, rising) : 7);
        check($sformatf("pcode at edge %0d, ovr 0", edges), pcode, 7);
      end
    end
    // the override must not disturb the latch: the logic's codes at done
    ovr = 1'b1;
    wait_done(done_at);
    check("latch edge with ovr high", done_at, 13);
    check("ncode with ovr high at done (novr)", ncode, novr);
    check("pcode with ovr high at done (povr)", pcode, povr);
    ovr = 1'b0;
    #1 check("ncode after ovr falls", ncode, code_of(5, rising));
    check("pcode after ovr falls", pcode, code_of(11, rising));
    check("n_cnt", n_cnt, 5);
    check("p_cnt", p_cnt, 11);

    where = "override after done";
    for (i = 0; i < 8; i = i + 1) begin
      novr = 3'd7 - i[2:0];
      povr = i[2:0];
      ovr = 1'b1;
      #1 check_bits($sformatf("ncode, ovr 1, novr %0d", 7 - i), {1'b0, ncode}, {1'b0, novr});
      check_bits($sformatf("pcode, ovr 1, povr %0d", i), {1'b0, pcode}, {1'b0, povr});
      ovr = 1'b0;
      #1 check($sformatf("ncode, ovr 0 (after novr %0d)", 7 - i), ncode, code_of(5, rising));
      check($sformatf("pcode, ovr 0 (after povr %0d)", i), pcode, code_of(11, rising));
    end
    check_after_done(4);

    // ---- 10. VDDIO step: one code step at low VDDIO, 7 staying 7, misses 7 ----
    //         name                                    a_n   A_n  cnt_n a_p   A_p  cnt_p thr_n    thr_p  ncode pcode vio
    detection("VDDIO low, straps rising, counts 8/13", 0.16, 1.25, 8,  0.16, 1.25, 13, rising,  rising,  3, 7, 1);
    detection("VDDIO low, straps rising, counts 6/2",  0.16, 1.25, 6,  0.30, 1.50, 2,  rising,  rising,  1, 1, 1);
    detection("VDDIO low, straps falling, 12/10",      0.16, 1.25, 12, 0.16, 1.25, 10, falling, falling, 7, 5, 1);
    detection("VDDIO low, straps mixed, counts 2/15",  0.30, 1.50, 2,  0.12, 1.30, 15, mixed,   mixed,   2, 7, 1);
    detection("VDDIO low, straps repeated, 5/9",       0.16, 1.25, 5,  0.16, 1.25, 9,  dupes,   dupes,   4, 4, 1);
    detection("VDDIO low, straps all 0, counts 2/8",   0.30, 1.50, 2,  0.16, 1.25, 8,  all0,    all0,    7, 7, 1);
    detection("VDDIO low, straps all 15, 14/3",        0.12, 1.30, 14, 0.25, 1.10, 3,  all15,   all15,   1, 1, 1);
    detection("VDDIO high, straps all 15, 14/3",       0.12, 1.30, 14, 0.25, 1.10, 3,  all15,   all15,   0, 0, 0);
    detection("VDDIO low, never fires, both",          0.16, 1.25, 16, 0.16, 1.25, 16, rising,  rising, -1, -1, 1);
    detection("VDDIO low, fires at count 1, N; P at 6", 0.30, 1.50, 1, 0.16, 1.25, 6,  rising,  rising, -1, 1, 1);
    detection("VDDIO low, high at release, N; P at 8", 0.16, 1.25, 0,  0.16, 1.25, 8,  all0,    rising, -1, 3, 1);
    detection("VDDIO low, never fires, P; N at 11",    0.16, 1.25, 11, 0.16, 1.25, 16, rising,  rising,  6, -1, 1);
    for (k = 2; k <= 15; k = k + 1)
      detection($sformatf("VDDIO low, count %0d/%0d, a 0.16/0.25", k, 17 - k),
                0.16, 1.25, k, 0.25, 1.60, 17 - k, rising, falling, -1, -1, 1);

    // ---- 11. the sampling edge: vlo at edge 3 alone counts ----
    vio_forced("vlo high at edge 3 only, N at 8",  0.16, 1.25, 8, 1);
    vio_forced("vlo low at edge 3 only, N at 8",   0.16, 1.25, 8, 0);
    vio_forced("vlo high at edge 3 only, N at 2",  0.30, 1.50, 2, 1);
    vio_forced("vlo low at edge 3 only, N at 2",   0.30, 1.50, 2, 0);

    // ---- 12. vlo moving later in the count leaves the sample ----
    vio_moved("VDDIO low, high from edge 3", 1, 3);
    vio_moved("VDDIO high, low from edge 3", 0, 3);
    vio_moved("VDDIO low, high from edge 6", 1, 6);
    vio_moved("VDDIO high, low from edge 6", 0, 6);
    // moved before the comparison that edge 3 samples: that one counts
    vio_moved("VDDIO low, high from edge 1", 1, 1);
    vio_moved("VDDIO high, low from edge 1", 0, 1);

    // ---- 13. override with VDDIO low; reset clears vio_lo ----
    detection("VDDIO low before the override", 0.16, 1.25, 5, 0.16, 1.25, 11, rising, rising, 1, 6, 1);
    where = "override after done, VDDIO low";
    for (i = 0; i < 8; i = i + 1) begin
      novr = i[2:0];
      povr = 3'd7 - i[2:0];
      ovr = 1'b1;
      #1 check_bits($sformatf("ncode, ovr 1, novr %0d", i), {1'b0, ncode}, {1'b0, novr});
      check_bits($sformatf("pcode, ovr 1, povr %0d", 7 - i), {1'b0, pcode}, {1'b0, povr});
      ovr = 1'b0;
      #1 check($sformatf("ncode, ovr 0 (after novr %0d)", i), ncode, 1);
      check($sformatf("pcode, ovr 0 (after povr %0d)", 7 - i), pcode, 6);
    end
    check("vio_lo before reset", vio_lo, 1);
    @(negedge clk);
    rst_n = 1'b0;
    #1 check_reset_state("reset after a VDDIO-low detection");
    where = "override in reset, vlo high";
    force m.vlo = 1'b1;
    for (i = 0; i < 8; i = i + 1) begin
      novr = 3'd7 - i[2:0];
      povr = i[2:0];
      ovr = 1'b1;
      #1 check_bits($sformatf("ncode, ovr 1, novr %0d", 7 - i), {1'b0, ncode}, {1'b0, novr});
      check_bits($sformatf("pcode, ovr 1, povr %0d", i), {1'b0, pcode}, {1'b0, povr});
      ovr = 1'b0;
      #1 check_bits($sformatf("ncode, ovr 0, novr %0d", 7 - i), {1'b0, ncode}, 4'd7);
      check_bits($sformatf("pcode, ovr 0, povr %0d", i), {1'b0, pcode}, 4'd7);
      check($sformatf("vio_lo in reset, vlo high, step %0d", i), vio_lo, 0);
    end
    @(posedge clk);
    #1 check("vio_lo in reset after an edge, vlo high", vio_lo, 0);
    release m.vlo;
    m.vlo = 1'b0;

    where = "reset after the sampling edge, VDDIO low";
    thr_n = rising;
    thr_p = rising;
    set_detectors(0.16, 1.25, 8, 0.16, 1.25, 12);
    set_vddio(1);
    reset_and_release();
    after_edge(5);
    check("vio_lo before the reset", vio_lo, 1);
    #10 rst_n = 1'b0;
    #1 check_reset_state("1 ns after rst_n fell");
    detection("VDDIO high after a reset that cleared vio_lo", 0.16, 1.25, 8, 0.16, 1.25, 12, rising, rising, 2, 6, 0);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  // a bench that hangs is a failed bench: no summary, non-zero exit
  initial begin
    #5ms;
    $display("FAIL time-out: the bench did not finish in 5 ms of simulated time");
    $fatal(1, "logic_tb: time-out");
  end
endmodule
