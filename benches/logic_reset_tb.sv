// logic_reset_tb: reset test of the logic (rtl/ustslew_logic.sv) in Icarus.
//
// From power-up every input is unknown (X). rst_n is then driven low, and the
// outputs (ncode, pcode, done, det_rst, clk_en, miss, n_cnt, p_cnt, n_ok,
// p_ok, vio_lo: 21 bits) are checked for X or Z at several moments: in reset
// with the clock unknown, with the clock running, with the pins defined as the
// product defines them, then after release with the clock running and every
// input defined, up to and after done, and in a second and third reset and
// release.
//
// What the test assumes of the pins (the datasheet, Ports):
// - rst_n is held low from power-up until the supplies and references are in
//   range; before it is driven low nothing is checked.
// - clk may be unknown or stopped while rst_n is low: the reset is
//   asynchronous, so every output must be known without a clock edge.
// - cmp_n, cmp_p come from comparator latches that det_rst clears; the test
//   lets them be X for the whole reset, which is stricter than the product.
// - vlo comes from the VDDIO comparator's latch: the test lets it be X in
//   reset and moves it between X, low and high there; after release it is
//   defined at the sampling edge (the third, count 1), as a comparison made
//   in the phi1 before gives it, and is X, low or high at the other edges.
// - thr_n, thr_p are strapped pins (tied to a rail through 10 kohm, as a pad
//   or fuse would be) and so defined at power-up; the test still lets them be
//   X in reset, since the codes in reset (7) must not depend on them.
// - ovr selects the code outputs directly (ncode = ovr ? novr : latched
//   code), and is a pin: with ovr unknown, ncode and pcode are unknown by the
//   pin's own definition, and no logic could define them. The product defines
//   ovr as strapped or driven: low in use, high only for trim with novr/povr
//   driven. So ncode and pcode are counted only at moments where ovr is
//   defined (low, or high with novr/povr defined); with ovr unknown the other
//   15 output bits are counted and the codes are printed, not counted.
// Every other moment counts all 21 bits.
//
// Prints one line for each check that saw an unknown bit, then
// "reset_unknown_outputs = N" (the number of output bits seen unknown at any
// counted check, at most 21) and "checks = M".
`timescale 1ns/1ps
module logic_reset_tb;
  logic clk, rst_n, cmp_n, cmp_p, vlo, ovr;  // every input unknown at power-up
  logic [27:0] thr_n, thr_p;
  logic [2:0] novr, povr;
  logic [2:0] ncode, pcode;
  logic done, det_rst, clk_en, miss, n_ok, p_ok, vio_lo;
  logic [3:0] n_cnt, p_cnt;

  ustslew_logic dut (
      .clk(clk), .rst_n(rst_n), .cmp_n(cmp_n), .cmp_p(cmp_p), .vlo(vlo),
      .thr_n(thr_n), .thr_p(thr_p), .ovr(ovr), .novr(novr), .povr(povr), .ncode(ncode),
      .pcode(pcode), .done(done), .det_rst(det_rst), .clk_en(clk_en),
      .miss(miss), .n_cnt(n_cnt), .p_cnt(p_cnt), .n_ok(n_ok), .p_ok(p_ok), .vio_lo(vio_lo));

  // the 21 output bits, codes first
  wire [20:0] outs = {ncode, pcode, done, det_rst, clk_en, miss, n_cnt, p_cnt, n_ok, p_ok, vio_lo};
  localparam logic [20:0] ALL = 21'h1FFFFF;
  localparam logic [20:0] NO_CODES = 21'h007FFF;  // all but ncode, pcode

  logic [20:0] seen_unknown = 21'd0;
  integer checks = 0;
  logic running = 1'b0;
  always #25 if (running) clk = ~clk;  // 20 MHz once started

  function automatic string names(input logic [20:0] bits);
    string s;
    integer b;
    string label[21];
    label = '{"vio_lo", "p_ok", "n_ok", "p_cnt[0]", "p_cnt[1]", "p_cnt[2]", "p_cnt[3]", "n_cnt[0]",
              "n_cnt[1]", "n_cnt[2]", "n_cnt[3]", "miss", "clk_en", "det_rst", "done",
              "pcode[0]", "pcode[1]", "pcode[2]", "ncode[0]", "ncode[1]", "ncode[2]"};
    s = "";
    for (b = 20; b >= 0; b = b - 1)
      if (bits[b]) s = {s, " ", label[b]};
    return s;
  endfunction

  task automatic check(input string moment, input logic [20:0] counted);
    logic [20:0] unknown;
    integer b;
    for (b = 0; b < 21; b = b + 1) unknown[b] = $isunknown(outs[b]);
    checks = checks + 1;
    if (unknown & counted) begin
      $display("UNKNOWN %s: expected every output known, seen unknown:%s", moment, names(unknown & counted));
      seen_unknown = seen_unknown | (unknown & counted);
    end
    if (unknown & ~counted)
      $display("note %s: ncode/pcode = %b/%b follow the undefined ovr pin (not counted)", moment, ncode, pcode);
  endtask

  integer i;
  integer unknown_count;

  initial begin
    // power-up: everything X
    #10 rst_n = 1'b0;
    #1 check("reset asserted, all other inputs X, clock X", NO_CODES);
    #20 check("reset held, all other inputs X, clock X", NO_CODES);

    // clock starts in reset, every other input still X
    clk = 1'b0;
    running = 1'b1;
    repeat (3) @(posedge clk);
    #1 check("reset, clock running, inputs X", NO_CODES);
    @(negedge clk);
    #1 check("reset, clock running, inputs X, clock low", NO_CODES);

    // ovr defined low (its use state), novr/povr, thresholds, comparators X
    ovr = 1'b0;
    #1 check("reset, ovr low, novr/povr/thr/cmp/vlo X", ALL);
    @(posedge clk);
    #1 check("reset, ovr low, after a clock edge", ALL);
    vlo = 1'b1;
    #1 check("reset, ovr low, vlo high, novr/povr/thr/cmp X", ALL);
    @(posedge clk);
    #1 check("reset, ovr low, vlo high, after a clock edge", ALL);
    vlo = 1'b0;
    @(posedge clk);
    #1 check("reset, ovr low, vlo low, after a clock edge", ALL);
    vlo = 1'bx;

    // ovr high (trim) with novr/povr driven, thresholds and comparators X
    ovr = 1'b1;
    novr = 3'd5;
    povr = 3'd2;
    #1 check("reset, ovr high, novr/povr defined, thr/cmp X", ALL);

    // the product's reset: straps defined, comparators cleared, ovr low,
    // VDDIO low (vlo high)
    ovr = 1'b0;
    vlo = 1'b1;
    thr_n = {4'd13, 4'd12, 4'd11, 4'd10, 4'd9, 4'd8, 4'd7};
    thr_p = {4'd13, 4'd12, 4'd11, 4'd10, 4'd9, 4'd8, 4'd7};
    cmp_n = 1'b0;
    cmp_p = 1'b0;
    #1 check("reset, every pin defined", ALL);

    // release 15 ns after a rising edge; N fires after 6 cycles, P after 9;
    // vlo high up to the sampling edge (3), X after it
    @(posedge clk);
    #15 rst_n = 1'b1;
    #1 check("just after release", ALL);
    for (i = 1; i <= 22; i = i + 1) begin
      @(posedge clk);
      #1 check($sformatf("after release, rising edge %0d", i), ALL);
      if (i == 3) vlo = 1'bx;
      @(negedge clk);
      if (i == 6) cmp_n = 1'b1;
      if (i == 9) cmp_p = 1'b1;
      #1 check($sformatf("after release, falling edge %0d", i), ALL);
    end
    if (done !== 1'b1) $display("note: done not high 22 cycles after release (the logic bench judges this)");

    // a second reset after done, the clock still running, then a release
    // whose comparators never fire (count saturates, done at count 15); vlo
    // X in reset, low at the sampling edge, then high
    #3 rst_n = 1'b0;
    cmp_n = 1'b0;
    cmp_p = 1'b0;
    #1 check("second reset, after done, vlo X", ALL);
    repeat (2) @(posedge clk);
    #1 check("second reset, two edges later, vlo X", ALL);
    vlo = 1'b0;
    #14 rst_n = 1'b1;
    for (i = 1; i <= 22; i = i + 1) begin
      @(posedge clk);
      #1 check($sformatf("second release, rising edge %0d", i), ALL);
      if (i == 3) vlo = 1'b1;
    end
    // a third release with N and P at 4: vlo low at edges 1 and 2, high at
    // the sampling edge, low after it
    rst_n = 1'b0;
    vlo = 1'b0;
    #1 check("third reset, vlo low", ALL);
    @(posedge clk);
    #15 rst_n = 1'b1;
    for (i = 1; i <= 10; i = i + 1) begin
      @(posedge clk);
      #1 check($sformatf("third release, rising edge %0d", i), ALL);
      if (i == 2) vlo = 1'b1;
      if (i == 3) vlo = 1'b0;
      @(negedge clk);
      if (i == 4) begin
        cmp_n = 1'b1;
        cmp_p = 1'b1;
      end
    end
    cmp_n = 1'b0;
    cmp_p = 1'b0;

    // reset mid-count with the clock stopped (high), then X on every
    // input but ovr while in reset
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    running = 1'b0;
    #5 rst_n = 1'b0;
    #1 check("reset mid-count, clock stopped high", ALL);
    thr_n = 'x;
    thr_p = 'x;
    cmp_n = 1'bx;
    cmp_p = 1'bx;
    novr = 'x;
    povr = 'x;
    vlo = 1'bx;
    clk = 1'bx;
    #10 check("reset, clock X, every input but ovr X (ovr low)", ALL);

    unknown_count = 0;
    for (i = 0; i < 21; i = i + 1) unknown_count = unknown_count + seen_unknown[i];
    $display("reset_unknown_outputs = %0d", unknown_count);
    $display("checks = %0d", checks);
    $finish;
  end

  initial begin
    #1ms;
    $display("UNKNOWN time-out: the reset test did not finish in 1 ms of simulated time");
    $fatal(1, "logic_reset_tb: time-out");
  end
endmodule
