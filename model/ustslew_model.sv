// ustslew_model: real-number model of the ustslew monitor and driver (the
// architecture plan, Model). Every analog block is one equation with its
// parameters at one corner; the logic is the product's RTL itself.
//
//   clock gate   gclk = clk & en, en latched while clk is low (kit lgcp):
//                no edge reaches logic or monitor once clk_en is low
//   detector     in each phi2 (gclk low) with det_rst low:
//                  v <- v + a (A - v)^2 / (vsq + A - v)
//                in phi1 the diode pair charges Cp from v (where the last
//                share left it) toward A with a current that falls as the
//                square of what is left, so in the fixed phase Cp ends
//                (A - v) vsq / (vsq + A - v) under A (vsq = Cp / (K t_phi1),
//                K the pair's square-law constant); phi2 shares
//                a = Cp / (Cp + Co) of Cp's lead onto Co. vsq = 0 (Cp charged
//                to A) is v <- v + a (A - v). det_rst high holds v at 0
//   comparator   t_dec after each rising gclk edge (phi1 starts there and
//                the comparator decides early in it) its SR latch sets once
//                  v > vref + off
//                and holds until det_rst; vref is the reference at this
//                corner (VREF0 + c (VDDIO - 3.3 V) + k (T - 27 C)), off the
//                comparator's trip point above it in the monitor's loading
//   VDDIO        the third comparator, on the same clock and latch timing (its
//   comparison   decision time taken as det_n's comparator's, tdec_n), decides
//                in every phi1 with det_rst low
//                  vlo = vio_beta VDDIO + vio_off < vio_ref
//                vio_beta the capacitive divider's ratio, vio_ref its reference
//                (V), vio_off the comparator's trip (V) and VDDIO the I/O
//                supply at this corner (V); its SR latch holds the decision
//                until the next one and is cleared by det_rst
//   logic        rtl/ustslew_logic.sv on the gated clock
//   driver       20-80% slew into 10 pF, rise from pcode (pull-up legs) and
//                fall from ncode (pull-down legs), each from per-leg figures:
//                  s(code) = s0 + b0 (s1 - s0) + b1 (s2 - s0) + b2 (s4 - s0)
//                s0 the main leg alone (code 0), s1, s2, s4 the main leg with
//                one trim leg of weight 1, 2 or 4; b2 b1 b0 the code's bits
//
// The parameters are real variables of this module. ustslew_run.sv sets them
// from plusargs (the model bench, model/model_bench.py, fits them from block
// simulations at one corner); a self-checking bench may set them directly.
// Until set they hold NaN-free placeholders that no corner has (a = 0: the
// detectors never move; A = 1 V so that the share's quotient is never 0 / 0),
// so an unset model never fires. vsq left at 0 gives the two-parameter
// detector v <- v + a (A - v), which a bench that sets a and A alone gets.
// The VDDIO comparison's placeholders (all 0) give 0 < 0: VDDIO never low.
`timescale 1ns/1ps
module ustslew_model (
    input  logic        clk,      // system clock, 20 MHz
    input  logic        rst_n,    // asynchronous reset, active low
    input  logic [27:0] thr_n,    // seven 4-bit count thresholds for ncode
    input  logic [27:0] thr_p,    // the same for pcode
    input  logic        ovr,      // override: codes from novr/povr
    input  logic [2:0]  novr,
    input  logic [2:0]  povr,
    output logic [2:0]  ncode,
    output logic [2:0]  pcode,
    output logic        done,
    output logic        det_rst,
    output logic        clk_en,
    output logic        miss,
    output logic [3:0]  n_cnt,
    output logic [3:0]  p_cnt,
    output logic        n_ok,
    output logic        p_ok,
    output logic        vio_lo,   // the logic's sampled VDDIO decision
    output logic        gclk,     // the gated clock that logic and monitor see
    output logic        cmp_n,    // N comparator's latch (VN above VREFN + off_n)
    output logic        cmp_p,    // P comparator's latch
    output logic        vlo       // VDDIO comparator's latch (VDDIO under its trip)
);

  // ---- parameters at one corner ----
  real a_n = 0.0, amp_n = 1.0, vsq_n = 0.0;  // det_n: share fraction, level approached (V),
                                             // Cp's square-law charge scale (V)
  real a_p = 0.0, amp_p = 1.0, vsq_p = 0.0;  // det_p
  real vref_n = 0.0, vref_p = 0.0;  // references at this corner (V)
  real off_n = 0.0, off_p = 0.0;  // comparator trip above its reference (V)
  real tdec_n = 5.0, tdec_p = 5.0;  // decision time after the rising gclk edge (ns)
  real sr0 = 0.0, sr1 = 0.0, sr2 = 0.0, sr4 = 0.0;  // rise slew, V/ns
  real sf0 = 0.0, sf1 = 0.0, sf2 = 0.0, sf4 = 0.0;  // fall slew, V/ns
  real vio_beta = 0.0;  // VDDIO divider's ratio
  real vio_ref = 0.0;   // its reference (V)
  real vio_off = 0.0;   // the VDDIO comparator's trip above the reference (V)
  real vddio = 0.0;     // the I/O supply at this corner (V)

  // ---- states ----
  real vn = 0.0, vp = 0.0;        // detector outputs (V)
  real slew_rise_vns, slew_fall_vns;

  // ---- clock gate (latch transparent while clk is low) ----
  logic en_l;
  always_latch if (!clk) en_l = clk_en;
  assign gclk = clk & en_l;

  // ---- logic: the product's RTL ----
  ustslew_logic u_logic (
      .clk(gclk), .rst_n(rst_n), .cmp_n(cmp_n), .cmp_p(cmp_p),
      .thr_n(thr_n), .thr_p(thr_p), .ovr(ovr), .novr(novr), .povr(povr),
      .vlo(vlo), .ncode(ncode), .pcode(pcode), .done(done), .det_rst(det_rst),
      .clk_en(clk_en), .miss(miss), .n_cnt(n_cnt), .p_cnt(p_cnt),
      .n_ok(n_ok), .p_ok(p_ok), .vio_lo(vio_lo));

  // ---- detectors: one share in each phi2 ----
  always @(negedge gclk or posedge det_rst)
    if (det_rst) begin
      vn = 0.0;
      vp = 0.0;
    end else begin
      // Cp, charged from v in square law, ends (A - v)^2 / (vsq + A - v) over v; a of that is shared
      vn = vn + a_n * (amp_n - vn) * (amp_n - vn) / (vsq_n + amp_n - vn);
      vp = vp + a_p * (amp_p - vp) * (amp_p - vp) / (vsq_p + amp_p - vp);
    end

  // ---- comparators: decide t_dec into phi1, SR latch cleared by det_rst ----
  initial begin
    cmp_n = 1'b0;
    cmp_p = 1'b0;
    vlo = 1'b0;
  end
  always @(posedge det_rst) begin
    cmp_n <= 1'b0;
    cmp_p <= 1'b0;
    vlo <= 1'b0;
  end
  always @(posedge gclk) begin
    fork
      begin
        #(tdec_n);
        if (!det_rst && vn > vref_n + off_n) cmp_n <= 1'b1;
      end
      begin
        #(tdec_p);
        if (!det_rst && vp > vref_p + off_p) cmp_p <= 1'b1;
      end
      begin
        // the VDDIO comparison: decided anew in every phi1
        #(tdec_n);
        if (!det_rst) vlo <= (vio_beta * vddio + vio_off < vio_ref);
      end
    join_none
  end

  // ---- driver: slew from the code, by the per-leg figures ----
  function automatic real leg_slew(input logic [2:0] code, input real s0, input real s1,
                                   input real s2, input real s4);
    return s0 + (code[0] ? s1 - s0 : 0.0) + (code[1] ? s2 - s0 : 0.0) + (code[2] ? s4 - s0 : 0.0);
  endfunction

  always @(pcode or ncode or sr0 or sr1 or sr2 or sr4 or sf0 or sf1 or sf2 or sf4) begin
    slew_rise_vns = leg_slew(pcode, sr0, sr1, sr2, sr4);
    slew_fall_vns = leg_slew(ncode, sf0, sf1, sf2, sf4);
  end

endmodule
