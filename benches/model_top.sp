model_top: the whole circuit on transistors for the model bench: reset, count, latch, one compensated pattern
* The architecture plan, Model: what the real-number model is compared with at
* one corner. The circuit, supplies, sources and detection are the top
* bench's (benches/top.sp); after the codes latch, one 8-bit 100 Mb/s pattern,
* 0 0 0 1 1 1 0 0: a rising edge after three zeros and a falling edge after
* three ones, whose 20-80% slews are the compensated slews that the model
* predicts. Figures come from benches/figures.py (bench model_top), which
* reads the timeline printed below as tl_* and the waveforms written to
* model_top.dat.
.include ../cells/ustslew.spice
.include ../cells/logic.spice
.include ../cells/monitor.spice
.include ../cells/vio_div.spice
.include ../cells/driver.spice
.include refs.spice
.include thresholds.spice

.param tramp=100n tedge=0.3n period=50n
* the top bench's timeline (benches/top.sp): release, read, pattern 1
.param trst=185n tread=1050n
.param p1=1060n ui1=10n tstop=1145n

* Supplies: package estimate a pin (1 nH, 0.2 ohm) and 200 pF of on-die
* decoupling with 1 ohm in series, 0 to full in tramp.
Vsvdd svdd 0 pwl(0 0 {tramp} {vdd})
Vsvddio svddio 0 pwl(0 0 {tramp} {vddio})
Lvdd svdd lvdd 1n
Rvdd lvdd vdd 0.2
Cdvdd vdd dvdd 200p
Rdvdd dvdd 0 1
Lvddio svddio lvddio 1n
Rvddio lvddio vddio 0.2
Cdvddio vddio dvddio 200p
Rdvddio dvddio 0 1
Lvss 0 lvss 1n
Rvss lvss vss 0.2
Lvssio 0 lvssio 1n
Rvssio lvssio vssio 0.2

* Clock, reset, data and override from sources behind 100 ohm with 0.3 ns edges.
Vsclk sclk 0 pulse(0 {vdd} 10n {tedge} {tedge} {period/2-tedge} {period})
Rclk sclk clk 100
Vsrst srst 0 pwl(0 0 {trst} 0 {trst+tedge} {vdd})
Rrst srst rst_n 100
* DOUT: 0 0 0 1 1 1 0 0 from p1, 10 ns a bit
Vsdout sdout 0 pwl(0 0 {p1+3*ui1} 0 {p1+3*ui1+tedge} {vdd} {p1+6*ui1} {vdd} {p1+6*ui1+tedge} 0)
Rdout sdout dout 100
* ovr held low: the codes are the monitor's
Vsovr sovr 0 0
Rovr sovr ovr 100

Xref vss vrefn vrefp vrefv refs
Xthr vdd vss thr_n27 thr_n26 thr_n25 thr_n24 thr_n23 thr_n22 thr_n21 thr_n20 thr_n19 thr_n18 thr_n17 thr_n16 thr_n15 thr_n14 thr_n13 thr_n12 thr_n11 thr_n10 thr_n9 thr_n8 thr_n7 thr_n6 thr_n5 thr_n4 thr_n3 thr_n2 thr_n1 thr_n0 thr_p27 thr_p26 thr_p25 thr_p24 thr_p23 thr_p22 thr_p21 thr_p20 thr_p19 thr_p18 thr_p17 thr_p16 thr_p15 thr_p14 thr_p13 thr_p12 thr_p11 thr_p10 thr_p9 thr_p8 thr_p7 thr_p6 thr_p5 thr_p4 thr_p3 thr_p2 thr_p1 thr_p0 novr2 novr1 novr0 povr2 povr1 povr0 thr_ties

Xdut vdd vss vddio vssio clk rst_n dout vrefn vrefp vrefv
+ thr_n27 thr_n26 thr_n25 thr_n24 thr_n23 thr_n22 thr_n21 thr_n20 thr_n19 thr_n18 thr_n17 thr_n16 thr_n15 thr_n14 thr_n13 thr_n12 thr_n11 thr_n10 thr_n9 thr_n8 thr_n7 thr_n6 thr_n5 thr_n4 thr_n3 thr_n2 thr_n1 thr_n0
+ thr_p27 thr_p26 thr_p25 thr_p24 thr_p23 thr_p22 thr_p21 thr_p20 thr_p19 thr_p18 thr_p17 thr_p16 thr_p15 thr_p14 thr_p13 thr_p12 thr_p11 thr_p10 thr_p9 thr_p8 thr_p7 thr_p6 thr_p5 thr_p4 thr_p3 thr_p2 thr_p1 thr_p0
+ ovr novr2 novr1 novr0 povr2 povr1 povr0 pad ncode2 ncode1 ncode0 pcode2 pcode1 pcode0 done miss ustslew
* The load: 10 pF at the pad.
Cload pad 0 10p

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
.save v(clk) v(dout) v(pad) v(done) v(miss) v(ncode0) v(ncode1) v(ncode2) v(pcode0) v(pcode1) v(pcode2)
+ v(xdut.n_ok) v(xdut.p_ok) v(xdut.n_cnt0) v(xdut.n_cnt1) v(xdut.n_cnt2) v(xdut.n_cnt3)
+ v(xdut.p_cnt0) v(xdut.p_cnt1) v(xdut.p_cnt2) v(xdut.p_cnt3) v(xdut.vio_lo)
+ v(xdut.vn) v(xdut.vp) v(vrefn) v(vrefp) v(xdut.xmon.cmp_clk)

* The timeline, for benches/figures.py.
.meas tran tl_vdd param='vdd'
.meas tran tl_vddio param='vddio'
.meas tran tl_rst param='trst'
.meas tran tl_read param='tread'
.meas tran tl_bits param='8'
.meas tran tl_p1 param='p1'
.meas tran tl_ui1 param='ui1'

.control
* run once here and quit: batch mode would otherwise run the analysis again
run
let n_ok = v(xdut.n_ok)
let p_ok = v(xdut.p_ok)
let vio_lo = v(xdut.vio_lo)
let n_cnt0 = v(xdut.n_cnt0)
let n_cnt1 = v(xdut.n_cnt1)
let n_cnt2 = v(xdut.n_cnt2)
let n_cnt3 = v(xdut.n_cnt3)
let p_cnt0 = v(xdut.p_cnt0)
let p_cnt1 = v(xdut.p_cnt1)
let p_cnt2 = v(xdut.p_cnt2)
let p_cnt3 = v(xdut.p_cnt3)
let vn = v(xdut.vn)
let vp = v(xdut.vp)
let cmp_clk = v(xdut.xmon.cmp_clk)
set wr_singlescale
set wr_vecnames
wrdata model_top.dat clk dout pad done ncode0 ncode1 ncode2 pcode0 pcode1 pcode2 n_ok p_ok vio_lo n_cnt0 n_cnt1 n_cnt2 n_cnt3 p_cnt0 p_cnt1 p_cnt2 p_cnt3 vn vp vrefn vrefp cmp_clk
quit
.endc
.end
