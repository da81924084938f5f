ustslew monitor: monitor, logic and clock gates; reset mid-count, a full detection, idle
* The architecture plan, Benches and figures, bench `monitor`. Figures come
* from benches/figures.py (post), which reads the timeline printed below as
* tl_* and the waveforms written to monitor.dat.
* Sequence: supplies ramp through a package estimate; rst_n released; a few
* cycles; reset again mid-count; released mid-cycle for a full detection;
* then at least 115 ns after the latest possible done, the idle window.
* The monitor's own supplies (Vmon_vdd: level shifters, level-downs, clock
* gates, the logic's output inverters; Vmon_vddio: everything at VDDIO) are
* measured; leg_gate, the codes' load, has a supply of its own. d_cosim draws
* no supply current: the logic's own switching is estimated from the flow.
.include ../cells/logic.spice
.include ../cells/monitor.spice
.include ../cells/vio_div.spice
.include refs.spice
.include thresholds.spice

.param tramp=100n tedge=0.3n period=50n
* the first release 85 ns after the supplies are full, as in the top bench
* (150 ns later before, for no figure); the second detection's timeline as before
.param trst1=185n tassert=335n trst2=435n tread=1300n tidle0=1400n tidle1=1600n tstop=1600n

* Supplies: package estimate a pin (0.2 ohm) and 200 pF of on-die
* decoupling with 1 ohm in series, 0 to full in tramp. The pins' 1 nH is
* left to the top bench, where the driver's 10 mA edges go through it: here
* the monitor's own edges rang in it and tripled the run (19063 against 7031
* time points at tt) while the analog counts moved by 0.006 and the margins
* at the firing share by 0.3 mV (doc/notes/bench-runtime.md).
Vmon_vdd svdd 0 pwl(0 0 {tramp} {vdd})
Vmon_vddio svddio 0 pwl(0 0 {tramp} {vddio})
Vload_vdd svddl 0 pwl(0 0 {tramp} {vdd})
Rvdd svdd vdd 0.2
Cdvdd vdd dvdd 200p
Rdvdd dvdd 0 1
Rvddio svddio vddio 0.2
Cdvddio vddio dvddio 200p
Rdvddio dvddio 0 1
Rvss 0 vss 0.2
Rvddl svddl vddl 0.2

* Clock and reset from sources behind 100 ohm with 0.3 ns edges.
Vsclk sclk 0 pulse(0 {vdd} 10n {tedge} {tedge} {period/2-tedge} {period})
Rclk sclk clk 100
Vsrst srst 0 pwl(0 0 {trst1} 0 {trst1+tedge} {vdd} {tassert} {vdd} {tassert+tedge} 0 {trst2} 0 {trst2+tedge} {vdd})
Rrst srst rst_n 100
Vovr ovr 0 0

* dvref: both references raised by this much (0 unless a row sets it)
.param dvref=0
Xref vss vrefn vrefp vrefv refs dvr={dvref}
Xthr vdd vss thr_n27 thr_n26 thr_n25 thr_n24 thr_n23 thr_n22 thr_n21 thr_n20 thr_n19 thr_n18 thr_n17 thr_n16 thr_n15 thr_n14 thr_n13 thr_n12 thr_n11 thr_n10 thr_n9 thr_n8 thr_n7 thr_n6 thr_n5 thr_n4 thr_n3 thr_n2 thr_n1 thr_n0 thr_p27 thr_p26 thr_p25 thr_p24 thr_p23 thr_p22 thr_p21 thr_p20 thr_p19 thr_p18 thr_p17 thr_p16 thr_p15 thr_p14 thr_p13 thr_p12 thr_p11 thr_p10 thr_p9 thr_p8 thr_p7 thr_p6 thr_p5 thr_p4 thr_p3 thr_p2 thr_p1 thr_p0 novr2 novr1 novr0 povr2 povr1 povr0 thr_ties

Xcgl gclk_l clk clk_en vdd vss sg13g2_lgcp_1
Xcgm gclk clk clk_en vdd vss sg13g2_lgcp_1
Xlogic vdd vss gclk_l rst_n cmp_n cmp_p vlo ovr novr0 novr1 novr2 povr0 povr1 povr2
+ thr_n27 thr_n26 thr_n25 thr_n24 thr_n23 thr_n22 thr_n21 thr_n20 thr_n19 thr_n18 thr_n17 thr_n16 thr_n15 thr_n14 thr_n13 thr_n12 thr_n11 thr_n10 thr_n9 thr_n8 thr_n7 thr_n6 thr_n5 thr_n4 thr_n3 thr_n2 thr_n1 thr_n0
+ thr_p27 thr_p26 thr_p25 thr_p24 thr_p23 thr_p22 thr_p21 thr_p20 thr_p19 thr_p18 thr_p17 thr_p16 thr_p15 thr_p14 thr_p13 thr_p12 thr_p11 thr_p10 thr_p9 thr_p8 thr_p7 thr_p6 thr_p5 thr_p4 thr_p3 thr_p2 thr_p1 thr_p0
+ vio_lo p_ok n_ok p_cnt3 p_cnt2 p_cnt1 p_cnt0 n_cnt3 n_cnt2 n_cnt1 n_cnt0 miss clk_en det_rst done
+ pcode2 pcode1 pcode0 ncode2 ncode1 ncode0 logic
Xmon vdd vddio vss gclk det_rst vrefn vrefp vrefv cmp_n cmp_p vlo vdd_ok vn vp monitor
* The codes' load: the driver's leg_gate, with DOUT held low.
Xlg vddl vss 0 ncode2 ncode1 ncode0 pcode2 pcode1 pcode0 pu_main pd_main pu2 pu1 pu0 pd2 pd1 pd0 leg_gate
* and leg_gate's own loads, one level-shifter input each (~5 fF)
Cl1 pu_main vss 5f
Cl2 pd_main vss 5f
Cl3 pu2 vss 5f
Cl4 pu1 vss 5f
Cl5 pu0 vss 5f
Cl6 pd2 vss 5f
Cl7 pd1 vss 5f
Cl8 pd0 vss 5f
XCW1 ncode2 vss cparasitic c=10f
XCW2 ncode1 vss cparasitic c=10f
XCW3 ncode0 vss cparasitic c=10f
XCW4 pcode2 vss cparasitic c=10f
XCW5 pcode1 vss cparasitic c=10f
XCW6 pcode0 vss cparasitic c=10f

* The solver setting of every deck that counts (top, monitor, det and the
* model's decks; the note "Solver setting"): trapezoidal, reltol 1e-3, chgtol
* 1e-16, KLU, a 1 Tohm shunt on every node, at most 1 ns a step. Against a
* tight reference (gear, reltol 1e-5, chgtol 1e-16, at most 20 ps a step) the
* detectors' outputs after each share and the comparators' trip points lie
* within 0.5 mV at tt and at the slow corner; with the default chgtol (10 fC)
* the shares at the slow corner were 3.3 mV off, and gear with reltol 1e-3
* stopped ("timestep too small") in three of about thirty runs. minbreak 1 ps:
* a breakpoint (a source's corner) less than 1 ps ahead is passed over, not
* stepped to; ngspice's own limit with XSPICE devices is 1e-10 of the step
* limit, and a landing a few fs short of a corner left a step the solver
* could not take: 4 of 41 CI runs stopped ("timestep too small", the note
* "Solver setting").
.options reltol=1e-3 chgtol=1e-16 rshunt=1e12 klu minbreak=1p
.tran 20p {tstop} 0 1n
.save v(clk) v(gclk) v(done) v(ncode0) v(ncode1) v(ncode2) v(pcode0) v(pcode1) v(pcode2)
+ v(n_ok) v(p_ok) v(vio_lo) v(n_cnt0) v(n_cnt1) v(n_cnt2) v(n_cnt3) v(p_cnt0) v(p_cnt1) v(p_cnt2) v(p_cnt3)
+ v(cmp_n) v(cmp_p) v(vn) v(vp) v(vrefn) v(vrefp) v(xmon.cmp_clk) i(vmon_vdd) i(vmon_vddio)

* The timeline, for benches/figures.py.
.meas tran tl_vdd param='vdd'
.meas tran tl_vddio param='vddio'
.meas tran tl_rst2 param='trst2'
.meas tran tl_read param='tread'
.meas tran tl_idle0 param='tidle0'
.meas tran tl_idle1 param='tidle1'

.control
* run once here and quit: batch mode would otherwise run the analysis again
run
let cmp_clk = v(xmon.cmp_clk)
set wr_singlescale
set wr_vecnames
wrdata monitor.dat clk gclk done ncode0 ncode1 ncode2 pcode0 pcode1 pcode2 n_ok p_ok vio_lo n_cnt0 n_cnt1 n_cnt2 n_cnt3 p_cnt0 p_cnt1 p_cnt2 p_cnt3 cmp_n cmp_p vn vp vrefn vrefp cmp_clk i(vmon_vdd) i(vmon_vddio)
quit
.endc
.end
