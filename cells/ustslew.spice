* ustslew: the whole IP (the architecture plan, Block diagram). A parent: it
* only wires leaves, the logic's d_cosim wrapper and the kit's clock gates.
* Ports as the plan's top ports, and miss (high once done is high without a
* valid report from both comparators: the codes are then no measurement).
* thr_n/thr_p list bit 27 first; thr bits [4i+3:4i] are threshold i.
* rst_n must stay low until VDD, VDDIO, VREFN, VREFP and VREFV are in range
* (the datasheet, Ports): the logic cannot see VDDIO or the references.
.subckt ustslew vdd vss vddio vssio clk rst_n dout vrefn vrefp vrefv
+ thr_n27 thr_n26 thr_n25 thr_n24 thr_n23 thr_n22 thr_n21 thr_n20 thr_n19 thr_n18 thr_n17 thr_n16 thr_n15 thr_n14 thr_n13 thr_n12 thr_n11 thr_n10 thr_n9 thr_n8 thr_n7 thr_n6 thr_n5 thr_n4 thr_n3 thr_n2 thr_n1 thr_n0
+ thr_p27 thr_p26 thr_p25 thr_p24 thr_p23 thr_p22 thr_p21 thr_p20 thr_p19 thr_p18 thr_p17 thr_p16 thr_p15 thr_p14 thr_p13 thr_p12 thr_p11 thr_p10 thr_p9 thr_p8 thr_p7 thr_p6 thr_p5 thr_p4 thr_p3 thr_p2 thr_p1 thr_p0
+ ovr novr2 novr1 novr0 povr2 povr1 povr0 pad ncode2 ncode1 ncode0 pcode2 pcode1 pcode0 done miss
* Clock gates: the kit's latch-based gate, enable = clk_en = !done, so no edge
* reaches logic or monitor after done (F3 of the design review).
Xcgl gclk_l clk clk_en vdd vss sg13g2_lgcp_1
Xcgm gclk_m clk clk_en vdd vss sg13g2_lgcp_1
Xlogic vdd vss gclk_l rst_n cmp_n cmp_p vlo ovr novr0 novr1 novr2 povr0 povr1 povr2
+ thr_n27 thr_n26 thr_n25 thr_n24 thr_n23 thr_n22 thr_n21 thr_n20 thr_n19 thr_n18 thr_n17 thr_n16 thr_n15 thr_n14 thr_n13 thr_n12 thr_n11 thr_n10 thr_n9 thr_n8 thr_n7 thr_n6 thr_n5 thr_n4 thr_n3 thr_n2 thr_n1 thr_n0
+ thr_p27 thr_p26 thr_p25 thr_p24 thr_p23 thr_p22 thr_p21 thr_p20 thr_p19 thr_p18 thr_p17 thr_p16 thr_p15 thr_p14 thr_p13 thr_p12 thr_p11 thr_p10 thr_p9 thr_p8 thr_p7 thr_p6 thr_p5 thr_p4 thr_p3 thr_p2 thr_p1 thr_p0
+ vio_lo p_ok n_ok p_cnt3 p_cnt2 p_cnt1 p_cnt0 n_cnt3 n_cnt2 n_cnt1 n_cnt0 miss clk_en det_rst done
+ pcode2 pcode1 pcode0 ncode2 ncode1 ncode0 logic
* vlo: the monitor's VDDIO comparison (high when VDDIO is under its trip),
* which adds one code step to both codes
Xmon vdd vddio vss gclk_m det_rst vrefn vrefp vrefv cmp_n cmp_p vlo vdd_ok vn vp monitor
Xdrv vdd vddio vss vssio dout ncode2 ncode1 ncode0 pcode2 pcode1 pcode0 vdd_ok pad driver
* Wire loads, estimated: codes from the logic to leg_gate (~100 um, ~10 fF each),
* clocks to their gates and loads (~50 um).
XCW1 ncode2 vss cparasitic c=10f
XCW2 ncode1 vss cparasitic c=10f
XCW3 ncode0 vss cparasitic c=10f
XCW4 pcode2 vss cparasitic c=10f
XCW5 pcode1 vss cparasitic c=10f
XCW6 pcode0 vss cparasitic c=10f
XCW7 gclk_l vss cparasitic c=5f
XCW8 gclk_m vss cparasitic c=5f
XCW9 det_rst vss cparasitic c=5f
* vlo from the monitor's level-down to the logic (~100 um)
XCW10 vlo vss cparasitic c=10f
.ends ustslew
