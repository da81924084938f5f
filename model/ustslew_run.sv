// ustslew_run: one detection of the real-number model at one corner.
// A 20 MHz clock, rst_n released 15 ns after a rising edge, 25 cycles, then
// the figures as "name = number" lines (model_ prefixed): counts, codes,
// whether done rose and when (latch cycles: gated-clock edges from release to
// done), the VDDIO decision the logic sampled (model_vio_lo), the detectors at each evaluation (model_vn_k, model_vp_k: after k
// shares; 0 once the gated clock has stopped), and the compensated slew at
// the codes.
//
// Every parameter comes from a plusarg (model/model_bench.py writes them from
// block simulations at this corner); a missing one, or one that is not a
// decimal number, stops the run with an error and a non-zero exit:
//   +a_n= +amp_n= +vsq_n= +a_p= +amp_p= +vsq_p= +vref_n= +vref_p= +off_n= +off_p=
//   +tdec_n= +tdec_p= (ns) +sr0= +sr1= +sr2= +sr4= +sf0= +sf1= +sf2= +sf4=
//   +vio_beta= +vio_ref= +vio_off= (the VDDIO comparison) +vddio= (V)
//   +thr_n= +thr_p= (seven 4-bit thresholds each, hexadecimal, [3:0] first)
`timescale 1ns/1ps
module ustslew_run;
  logic clk = 1'b0, rst_n;  // rst_n driven low at 1 ns: an initialiser gives no edge at time 0
  logic [27:0] thr_n, thr_p;
  logic [2:0] ncode, pcode, n_cnt3, p_cnt3;
  logic done, det_rst, clk_en, miss, n_ok, p_ok, vio_lo, gclk, cmp_n, cmp_p, vlo;
  logic [3:0] n_cnt, p_cnt;

  ustslew_model m (
      .clk(clk), .rst_n(rst_n), .thr_n(thr_n), .thr_p(thr_p), .ovr(1'b0),
      .novr(3'd0), .povr(3'd0), .ncode(ncode), .pcode(pcode), .done(done),
      .det_rst(det_rst), .clk_en(clk_en), .miss(miss), .n_cnt(n_cnt),
      .p_cnt(p_cnt), .n_ok(n_ok), .p_ok(p_ok), .vio_lo(vio_lo), .gclk(gclk),
      .cmp_n(cmp_n), .cmp_p(cmp_p), .vlo(vlo));

  always #25 clk = ~clk;

  // a decimal number as Python's "%.9g" writes it: sign, digits with at most
  // one point, an optional exponent (Icarus reads "abc" as 0 and "0.5x" as 0.5)
  function automatic bit is_number(input string text);
    integer i = 0, digits = 0, points = 0;
    if (i < text.len() && (text[i] == "-" || text[i] == "+")) i = i + 1;
    for (; i < text.len() && (text[i] == "." || (text[i] >= "0" && text[i] <= "9")); i = i + 1)
      if (text[i] == ".") points = points + 1;
      else digits = digits + 1;
    if (digits == 0 || points > 1) return 1'b0;
    if (i == text.len()) return 1'b1;
    if (text[i] != "e" && text[i] != "E") return 1'b0;
    i = i + 1;
    if (i < text.len() && (text[i] == "-" || text[i] == "+")) i = i + 1;
    if (i == text.len()) return 1'b0;
    for (; i < text.len(); i = i + 1)
      if (text[i] < "0" || text[i] > "9") return 1'b0;
    return 1'b1;
  endfunction

  task automatic need_real(input string name, output real value);
    string text;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "model: no +%s= given", name);
    if (!is_number(text))
      $fatal(1, "model: +%s=%s is not a number", name, text);
    value = text.atoreal();
  endtask

  integer edges = 0, latch = 99, k;
  real vn_at[0:15], vp_at[0:15];
  always @(posedge gclk) begin
    if (rst_n) edges = edges + 1;
    // the detectors as the comparators see them, before this phi1's decision:
    // the first edge after release (det_rst still high) sees no share, the
    // k-th after it k shares (benches/figures.py counts evaluations alike)
    if (rst_n && edges >= 1 && edges - 1 < 16) begin
      vn_at[edges - 1] = m.vn;
      vp_at[edges - 1] = m.vp;
    end
  end
  always @(posedge done) if (rst_n) latch = edges;

  initial begin
    need_real("a_n", m.a_n);
    need_real("amp_n", m.amp_n);
    need_real("vsq_n", m.vsq_n);
    need_real("a_p", m.a_p);
    need_real("amp_p", m.amp_p);
    need_real("vsq_p", m.vsq_p);
    need_real("vref_n", m.vref_n);
    need_real("vref_p", m.vref_p);
    need_real("off_n", m.off_n);
    need_real("off_p", m.off_p);
    need_real("tdec_n", m.tdec_n);
    need_real("tdec_p", m.tdec_p);
    need_real("sr0", m.sr0);
    need_real("sr1", m.sr1);
    need_real("sr2", m.sr2);
    need_real("sr4", m.sr4);
    need_real("sf0", m.sf0);
    need_real("sf1", m.sf1);
    need_real("sf2", m.sf2);
    need_real("sf4", m.sf4);
    need_real("vio_beta", m.vio_beta);
    need_real("vio_ref", m.vio_ref);
    need_real("vio_off", m.vio_off);
    need_real("vddio", m.vddio);
    if (!$value$plusargs("thr_n=%h", thr_n)) $fatal(1, "model: no +thr_n= given");
    if (!$value$plusargs("thr_p=%h", thr_p)) $fatal(1, "model: no +thr_p= given");
    for (k = 0; k < 16; k = k + 1) begin
      vn_at[k] = 0.0;
      vp_at[k] = 0.0;
    end
    #1 rst_n = 1'b0;
    #139 rst_n = 1'b1;  // 15 ns after the rising edge at 125 ns
    #(25 * 50);
    $display("model_done = %0d", done);
    $display("model_n_count = %0d", n_ok ? n_cnt : 99);
    $display("model_p_count = %0d", p_ok ? p_cnt : 99);
    $display("model_ncode = %0d", n_ok ? ncode : 99);
    $display("model_pcode = %0d", p_ok ? pcode : 99);
    $display("model_latch_cycles = %0d", (n_ok && p_ok) ? latch : 99);
    $display("model_vio_lo = %0d", vio_lo);
    for (k = 0; k < 16; k = k + 1) begin
      $display("model_vn_%0d = %.6f", k, vn_at[k]);
      $display("model_vp_%0d = %.6f", k, vp_at[k]);
    end
    $display("model_slew_rise_vns = %.6f", m.slew_rise_vns);
    $display("model_slew_fall_vns = %.6f", m.slew_fall_vns);
    $finish;
  end
endmodule
