detector bench: det_n and det_p clocked by nol_gen at 20 MHz, counting to the reference law
* The architecture plan, Technique and budgets. VDDIO ramps in through a package
* estimate; nol_gen's input is a 20 MHz VDDIO-level clock behind 200 ohm with
* 0.3 ns edges; rst is held high until the supplies are up and released at 302 ns,
* 3 ns before the first phi1. Each detector output drives its comparator
* against its reference, as in the monitor.
* Share k happens in the phi2 that starts near 330 + 50(k-1) ns; vn and vp are
* sampled 10 ns into the following phi1, where the comparator decides, after
* each of 20 shares (vn1..vn20, vp1..vp20).
.include ../cells/nol_gen.spice
.include ../cells/det_n.spice
.include ../cells/det_p.spice
.include ../cells/cmp.spice
* the reference law, VREF = VREF0 + c (VDDIO - 3.3 V) + k (T - 27 C), one per
* detector, behind 10 kohm and 10 pF: the same subcircuit as the other benches
.include refs.spice

* supplies: VDDIO from 0 in 100 ns through 0.5 ohm (package estimate)
Vio vio0 0 PWL(0 0 100n {vddio})
Rpk vio0 vddio 0.5
Vss vss 0 0

* clock: 20 MHz, 50% duty, 0.3 ns edges, behind 200 ohm
Vck ck0 vss PULSE(0 {vddio} 5n 0.3n 0.3n 24.7n 50n)
Rck ck0 in 200
* reset: follows VDDIO up, released at 302 ns with a 0.3 ns edge, behind 200 ohm
Vrst rst0 vss PWL(0 0 100n {vddio} 302n {vddio} 302.3n 0)
Rrst rst0 rst 200

* references generated from the law with temper, behind 10 kohm and 10 pF (the
* pin's filter); the source starts at its value, so it is settled from t = 0
Xref vss vrefn vrefp vrefv refs

XNOL vddio vss in rst phi1 phi1b phi2 phi2b cmp_clk nol_gen
XDN vddio vss phi1 phi1b phi2 phi2b rst vn det_n
XDP vddio vss phi1 phi1b phi2 phi2b rst vp det_p

* next stages: the two comparators, as in the monitor (clocked by cmp_clk,
* cleared by rst, each output loaded by about 5 fF of a level-down's input)
XCN vddio vss cmp_clk rst vn vrefn cn cmp
XCP vddio vss cmp_clk rst vp vrefp cp cmp
CCN cn vss 5f
CCP cp vss 5f

* the count table's paper A: VDDIO minus the drop of a copy of each diode pair
* (the cells' sizes) at 1 uA, about the current left at the end of phi1 with
* Cp (Cp n Ut / t, est.), from the kit's models at this corner
XQN1 qnm vddio vddio vss sg13_hv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XQN2 qnt qnm qnm vss sg13_hv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
IQN qnt vss 1u
XQP1 qpm qpm vddio vddio sg13_hv_pmos w=30u l=1u ng=6 ad=5.1p as=6.8p pd=32.04u ps=42.72u
XQP2 qpt qpt qpm vddio sg13_hv_pmos w=30u l=1u ng=6 ad=5.1p as=6.8p pd=32.04u ps=42.72u
IQP qpt vss 1u

.save v(vn) v(vp) v(vrefn) v(vrefp) v(xdn.cp) v(xdp.cp) i(vio) v(qnt) v(qpt)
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
.tran 0.1n 1335n 0 1n

* samples 10 ns into phi1 after shares 1 to 20 (the count table's data, model/det_samples.py)
.meas tran vn1 find v(vn) at=365n
.meas tran vn2 find v(vn) at=415n
.meas tran vn3 find v(vn) at=465n
.meas tran vn4 find v(vn) at=515n
.meas tran vn5 find v(vn) at=565n
.meas tran vn6 find v(vn) at=615n
.meas tran vn7 find v(vn) at=665n
.meas tran vn8 find v(vn) at=715n
.meas tran vn9 find v(vn) at=765n
.meas tran vn10 find v(vn) at=815n
.meas tran vn11 find v(vn) at=865n
.meas tran vn12 find v(vn) at=915n
.meas tran vn13 find v(vn) at=965n
.meas tran vn14 find v(vn) at=1015n
.meas tran vn15 find v(vn) at=1065n
.meas tran vn16 find v(vn) at=1115n
.meas tran vn17 find v(vn) at=1165n
.meas tran vn18 find v(vn) at=1215n
.meas tran vn19 find v(vn) at=1265n
.meas tran vn20 find v(vn) at=1315n
.meas tran vp1 find v(vp) at=365n
.meas tran vp2 find v(vp) at=415n
.meas tran vp3 find v(vp) at=465n
.meas tran vp4 find v(vp) at=515n
.meas tran vp5 find v(vp) at=565n
.meas tran vp6 find v(vp) at=615n
.meas tran vp7 find v(vp) at=665n
.meas tran vp8 find v(vp) at=715n
.meas tran vp9 find v(vp) at=765n
.meas tran vp10 find v(vp) at=815n
.meas tran vp11 find v(vp) at=865n
.meas tran vp12 find v(vp) at=915n
.meas tran vp13 find v(vp) at=965n
.meas tran vp14 find v(vp) at=1015n
.meas tran vp15 find v(vp) at=1065n
.meas tran vp16 find v(vp) at=1115n
.meas tran vp17 find v(vp) at=1165n
.meas tran vp18 find v(vp) at=1215n
.meas tran vp19 find v(vp) at=1265n
.meas tran vp20 find v(vp) at=1315n
* share fraction from the ratio of successive steps (shares 3 and 4 over 2 and 3)
.meas tran a_n param='1 - (vn4-vn3)/(vn3-vn2)'
.meas tran a_p param='1 - (vp4-vp3)/(vp3-vp2)'
* the level each output approaches (A_n, A_p; ngspice's measure names ignore
* case, so they print as amp_n, amp_p), from the same steps: v3 + (v4 - v3)/a.
* Cp's top at the end of the 21st phi1 (cptop_*) is where the pump ends once vn
* is near it; Cp's end level rises with its start, so it lies above amp_*.
.meas tran amp_n param='vn3 + (vn4-vn3)/a_n'
.meas tran amp_p param='vp3 + (vp4-vp3)/a_p'
.meas tran cptop_n find v(xdn.cp) at=1329n
.meas tran cptop_p find v(xdp.cp) at=1329n
.meas tran vn_step1_mv param='1000*vn1'
.meas tran vp_step1_mv param='1000*vp1'
* count: shares completed when the output first lies above its reference at the
* comparator's sample; the crossing happens inside share k's phi2 (330 + 50(k-1) ns on)
.meas tran tx_n when v(vn)=v(vrefn) cross=1
.meas tran tx_p when v(vp)=v(vrefp) cross=1
.meas tran n_count param='floor((tx_n-330n)/50n) + 1'
.meas tran p_count param='floor((tx_p-330n)/50n) + 1'
.meas tran adc_n find v(qnt) at=1329n
.meas tran adc_p find v(qpt) at=1329n
.meas tran vrefn_v find v(vrefn) at=1329n
.meas tran vrefp_v find v(vrefp) at=1329n
* VDDIO power of both detectors, nol_gen and the two comparators over 20 cycles
.meas tran i_io avg i(vio) from=305n to=1305n
.meas tran det_power_uw param='-1e6*i_io*vddio'

.end
