// ustslew_logic: counter, encoder, code latch and override of the ustslew
// process monitor (the architecture plan, Logic).
//
// - rst_n low (asynchronous): counter 0, fired flags and done clear, both
//   codes 7 (all legs: an edge may be too fast, never too slow), det_rst high.
//   Release passes a two-flop synchroniser on the gated clock.
// - Start latency (the architecture plan, Logic; paid out of R2's 16 cycles):
//   det_rst falls after the first synchroniser edge (sync1), so the first
//   share happens in that cycle; the counter counts from the same flop; the
//   comparators' reports are taken once the second flop (run) is set. A report
//   of count N is therefore sampled at the (N + 2)th edge after release: one
//   edge to start, N shares, one sampling edge. det_rst rests on sync1 alone:
//   were sync1 metastable past a few ns of its 50 ns cycle (a chance of about
//   e^-30 a reset with flop resolution near 30 ps), the first share could be
//   partial, which moves the count by at most one, toward fewer legs; the
//   counter and the reports, both behind sync1 and run, stay aligned.
// - Counting: det_rst low; the counter counts gated-clock edges from sync1 and
//   saturates at 15. The comparators evaluate early in phi1 and hold their
//   decision in an SR latch, so the sample taken at a rising edge reports the
//   comparison made after `cnt` completed shares, where `cnt` is the count
//   before that edge's increment. On a comparator's first report its code
//   latches enc(cnt, thr), stepped at low VDDIO (below). A first report
//   before count 2 is a miss (stale or broken comparator): the code stays 7.
//   Later reports are ignored.
// - Encoder: the code is how many of the seven 4-bit thresholds the count
//   reaches, so a larger count (slower silicon) gives more legs, and any
//   threshold pins give a code in 0..7.
// - VDDIO step (the design review, E1): vlo comes from the monitor's third
//   comparator (a capacitive divider of VDDIO against a reference, through a
//   level-down), high when VDDIO is under its trip. It decides early in every
//   phi1 like cmp_n/cmp_p and holds its decision in an SR latch. It is sampled
//   once a detection into vlo_q (cleared by reset) at the edge where run is
//   set and cnt is 1: the third edge after release, at which a count-1 report
//   is taken. That is the first edge at which the latch surely holds a whole
//   comparison made with the phases running: the one made early in the phi1
//   that followed edge 2, some 45 ns before. At edge 2 the latch would hold
//   the phi1 of edge 1, whose comparison, if one is made at all, races
//   det_rst's fall behind sync1: a latch still in reset reads as VDDIO high
//   (fewer legs, the slow side). Edge 4 (count 2) is
//   the first at which a valid report latches its code; vlo_q must be settled
//   before it, so it is taken one edge earlier, and every code and count then
//   sees the same decision. A VDDIO near its trip may resolve late in its
//   phi1; the flop has the rest of the cycle, as the comparators' latches
//   have, and either decision is one step from the other. Each code latches
//   min(7, enc(cnt, thr) + vlo_q): one more leg step at low VDDIO, 7 staying 7.
//   A miss still leaves 7; vlo after the sampling edge moves nothing.
// - done rises when both comparators have reported or at count 15, and stays
//   high until reset; it stops both gated clocks (clk_en low) and raises
//   det_rst. miss is high once done is high and either comparator has not
//   reported validly (never, or before count 2): the codes are then not a
//   measurement of this silicon.
// - ovr puts novr/povr on the code outputs (uncompensated runs, trim checks),
//   with or without the VDDIO step.
// - n_cnt/p_cnt, n_ok/p_ok and vio_lo (vlo_q) expose the latched counts, valid
//   flags and the sampled VDDIO decision for the benches and production test.
module ustslew_logic (
    input  logic        clk,      // gated logic clock (kit clock gate, enable clk_en)
    input  logic        rst_n,    // asynchronous reset, active low
    input  logic        cmp_n,    // N comparator, high when VN is above VREFN
    input  logic        cmp_p,    // P comparator, high when VP is above VREFP
    input  logic        vlo,      // VDDIO comparator, high when VDDIO is under its trip
    input  logic [27:0] thr_n,    // seven 4-bit count thresholds for Ncode, [3:0] first
    input  logic [27:0] thr_p,    // the same for Pcode
    input  logic        ovr,      // override: codes from novr/povr
    input  logic [2:0]  novr,
    input  logic [2:0]  povr,
    output logic [2:0]  ncode,    // NMOS trim legs on
    output logic [2:0]  pcode,    // PMOS trim legs on
    output logic        done,     // detection over; gated clocks stopped
    output logic        det_rst,  // holds detectors, comparators and phases in reset
    output logic        clk_en,   // enable of both clock gates
    output logic        miss,     // done without a valid report from both comparators
    output logic [3:0]  n_cnt,    // count at the N comparator's first report (0: none yet)
    output logic [3:0]  p_cnt,
    output logic        n_ok,     // N comparator reported at count 2 or later
    output logic        p_ok,
    output logic        vio_lo    // vlo as sampled at the third edge after release (vlo_q)
);

  // Reset release synchronised to the gated clock (asynchronous assertion).
  logic sync1, run;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sync1 <= 1'b0;
      run   <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      run   <= sync1;
    end

  function automatic logic [2:0] enc(input logic [3:0] count, input logic [27:0] thr);
    logic [2:0] code;
    code = 3'd0;
    for (int i = 0; i < 7; i++)
      if (count >= thr[4*i +: 4]) code = code + 3'd1;
    return code;
  endfunction

  // one code step up at low VDDIO, 7 staying 7
  function automatic logic [2:0] vio_step(input logic [2:0] code, input logic up);
    return (up && code != 3'd7) ? code + 3'd1 : code;
  endfunction

  logic [3:0] cnt;
  logic       n_fired, p_fired, done_q;
  logic [2:0] ncode_q, pcode_q;
  logic       n_fire, p_fire;
  logic       vlo_q;

  assign n_fire = run && !done_q && !n_fired && cmp_n;
  assign p_fire = run && !done_q && !p_fired && cmp_p;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cnt     <= 4'd0;
      n_fired <= 1'b0;
      p_fired <= 1'b0;
      n_ok    <= 1'b0;
      p_ok    <= 1'b0;
      n_cnt   <= 4'd0;
      p_cnt   <= 4'd0;
      ncode_q <= 3'd7;
      pcode_q <= 3'd7;
      done_q  <= 1'b0;
      vlo_q   <= 1'b0;
    end else if (sync1 && !done_q) begin
      if (cnt != 4'd15) cnt <= cnt + 4'd1;
      if (run && cnt == 4'd1) vlo_q <= vlo;
      if (n_fire) begin
        n_fired <= 1'b1;
        n_cnt   <= cnt;
        if (cnt >= 4'd2) begin
          n_ok    <= 1'b1;
          ncode_q <= vio_step(enc(cnt, thr_n), vlo_q);
        end
      end
      if (p_fire) begin
        p_fired <= 1'b1;
        p_cnt   <= cnt;
        if (cnt >= 4'd2) begin
          p_ok    <= 1'b1;
          pcode_q <= vio_step(enc(cnt, thr_p), vlo_q);
        end
      end
      if (((n_fired || n_fire) && (p_fired || p_fire)) || cnt == 4'd15) done_q <= 1'b1;
    end

  assign done    = done_q;
  assign det_rst = !sync1 || done_q;
  assign clk_en  = !done_q;
  assign miss    = done_q && !(n_ok && p_ok);
  assign vio_lo  = vlo_q;
  assign ncode   = ovr ? novr : ncode_q;
  assign pcode   = ovr ? povr : pcode_q;

endmodule
