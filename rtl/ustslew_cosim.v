// ustslew_cosim: the logic in the form that ngspice's d_cosim loads through
// ngspice's Verilator shim. The shim sets and reads port bits with a 32-bit
// shift, so no vector here is wider than 31 bits; the 68 inputs therefore
// stand in three vectors, and the 21 outputs in one. vlnggen lists ports in the
// order that Verilator declares them; the Makefile checks that order
// (ctl, thn, thp, then dout) in the generated inputs.h and outputs.h.
// The shim maps the first node of each vector in the d_cosim instance to the
// vector's most significant bit. Bit maps (index: signal):
//   ctl[0] clk, ctl[1] rst_n, ctl[2] cmp_n, ctl[3] cmp_p, ctl[4] ovr,
//   ctl[7:5] novr[2:0], ctl[10:8] povr[2:0], ctl[11] vlo
//   thn[27:0] thr_n[27:0], thp[27:0] thr_p[27:0]
//   dout[2:0] ncode, dout[5:3] pcode, dout[6] done, dout[7] det_rst,
//   dout[8] clk_en, dout[9] miss, dout[13:10] n_cnt, dout[17:14] p_cnt,
//   dout[18] n_ok, dout[19] p_ok, dout[20] vio_lo
`timescale 1ns/1ps
module ustslew_cosim (
    input  [11:0] ctl,
    input  [27:0] thn,
    input  [27:0] thp,
    output [20:0] dout
);
  ustslew_logic u_logic (
      .clk   (ctl[0]),
      .rst_n (ctl[1]),
      .cmp_n (ctl[2]),
      .cmp_p (ctl[3]),
      .vlo   (ctl[11]),
      .thr_n (thn),
      .thr_p (thp),
      .ovr   (ctl[4]),
      .novr  (ctl[7:5]),
      .povr  (ctl[10:8]),
      .ncode (dout[2:0]),
      .pcode (dout[5:3]),
      .done  (dout[6]),
      .det_rst(dout[7]),
      .clk_en(dout[8]),
      .miss  (dout[9]),
      .n_cnt (dout[13:10]),
      .p_cnt (dout[17:14]),
      .n_ok  (dout[18]),
      .p_ok  (dout[19]),
      .vio_lo(dout[20])
  );
endmodule
