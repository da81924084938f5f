model_mon: the monitor's analog blocks characterised for the real-number model at one corner
* The architecture plan, Model: detectors (a and A) and comparators (trip
* point above the reference, decision time), at this corner, in the monitor's
* own loading. model/model_bench.py runs this deck and fits the model's
* parameters from what it writes (model_mon.dat).
*
* Part 1, the detectors: nol_gen clocks det_n and det_p at 20 MHz from a
* VDDIO-level source behind 200 ohm with 0.3 ns edges; each output drives its
* comparator against its reference, as in the monitor; rst is released at
* 302 ns, 3 ns before the first phi1. The outputs and references are written
* at every rising edge of cmp_clk, where the comparator starts deciding: the
* first edge after release sees no share, the k-th after it k shares.
*
* Part 2, the comparators' trip points: a second nol_gen, on its own VDDIO,
* clock and reset sources of the same waveforms, clocks two more comparators.
* Each compares the output node of a detector cell held with both phases off
* (its Co alone on the node, as in phi1, when the comparator decides) against
* a second reference instance (the refs subcircuit, 10 kohm and 10 pF). The
* node is pulled through 50 kohm (75 ns with about 1.5 pF) by a source that
* ramps from 20 mV under the reference to 10 mV over it in 15 cycles, 2 mV a
* cycle (the trip point lay 8 mV under the reference on det_n's side at fs
* with an earlier ramp), so the node moves about 2 mV between decisions and
* the comparator's kick lands on the same capacitance as in the monitor. The
* first decision that sets the latch brackets the trip point between the
* input differences at that edge and the one before.
.include ../cells/nol_gen.spice
.include ../cells/det_n.spice
.include ../cells/det_p.spice
.include ../cells/cmp.spice
.include ../cells/vio_div.spice
.include refs.spice

* Each part has its own VDDIO, clock and reset sources, so that the two share
* no node but ground: with one VDDIO, clock and reset for both, about one run
* in twelve stopped with "timestep too small" at a shared node (VDDIO, its
* package estimate, the clock's input) (the note "Model bench").
* VDDIO: a source ramping 0 to full in 100 ns, with no package estimate (the
* deck characterises blocks; the whole-circuit run, model_top.sp, keeps it).
Vio vddio 0 PWL(0 0 100n {vddio})
Vio2 vddio2 0 PWL(0 0 100n {vddio})
Vss vss 0 0

* clock: 20 MHz, 50% duty, 0.3 ns edges, behind 200 ohm
Vck ck0 vss PULSE(0 {vddio} 5n 0.3n 0.3n 24.7n 50n)
Rck ck0 in 200
Vck2 ck2 vss PULSE(0 {vddio} 5n 0.3n 0.3n 24.7n 50n)
Rck2 ck2 in2 200
* the clock pin's wire and input, about 20 fF (the monitor's own input is nol_gen's gate)
Cin in vss 20f
Cin2 in2 vss 20f
* reset: follows VDDIO up, released at 302 ns with a 0.3 ns edge, behind 200 ohm
Vrst rst0 vss PWL(0 0 100n {vddio} 302n {vddio} 302.3n 0)
Rrst rst0 rst 200
Vrst2 rst20 vss PWL(0 0 100n {vddio} 302n {vddio} 302.3n 0)
Rrst2 rst20 rst2 200

* ---- part 1: the detectors ----
Xref vss vrefn vrefp vrefv refs
XNOL vddio vss in rst phi1 phi1b phi2 phi2b cmp_clk nol_gen
XDN vddio vss phi1 phi1b phi2 phi2b rst vn det_n
XDP vddio vss phi1 phi1b phi2 phi2b rst vp det_p
* next stages: the two comparators, as in the monitor, each output loaded by
* about 5 fF (a level-down's input)
XCN vddio vss cmp_clk rst vn vrefn cn cmp
XCP vddio vss cmp_clk rst vp vrefp cp cmp
CCN cn vss 5f
CCP cp vss 5f
* the monitor's wire load on each detector output (cells/monitor.spice)
XCWN vn vss cparasitic c=2f
XCWP vp vss cparasitic c=2f
* the VDDIO comparison, as in the monitor: vio_div samples VDDIO as rst falls
* and a third comparator decides against VREFV. vio_beta (the divider's ratio,
* vdiv over VDDIO) and vio_ref (VREFV) are read at 350 ns, before the second
* decision, when the divider has settled; the comparator is the detectors'
* cell at about the same input level, so the model takes det_n's trip point
* for its own (model/model_bench.py)
Xvd vddio vss rst vdiv vio_div
XCV vddio vss cmp_clk rst vrefv vdiv cv cmp
CCV cv vss 5f
XCWV vdiv vss cparasitic c=2f

* ---- part 2: the trip points ----
Xref2 vss vrefn2 vrefp2 vrefv2 refs
XNOL2 vddio2 vss in2 rst2 phx1 phx1b phx2 phx2b cmp_clk2 nol_gen
* detector cells with phi1 = phi2 = 0 (switches open) and rst low: Co alone
XDN2 vddio2 vss vss vddio2 vss vddio2 vss tn det_n
XDP2 vddio2 vss vss vddio2 vss vddio2 vss tp det_p
XCWN2 tn vss cparasitic c=2f
XCWP2 tp vss cparasitic c=2f
* the ramp: 20 mV under the reference until 330 ns, then 2 mV a cycle
Bsn srn vss V = v(vrefn2) - 20m + 30m*min(1, max(0, (time - 330n)/750n))
Bsp srp vss V = v(vrefp2) - 20m + 30m*min(1, max(0, (time - 330n)/750n))
Rtn srn tn 50k
Rtp srp tp 50k
XCN2 vddio2 vss cmp_clk2 rst2 tn vrefn2 cn2 cmp
XCP2 vddio2 vss cmp_clk2 rst2 tp vrefp2 cp2 cmp
CCN2 cn2 vss 5f
CCP2 cp2 vss 5f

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
.tran 0.1n 1085n 0 1n
.meas tran vio_vdiv find v(vdiv) at=350n
.meas tran vio_beta param='vio_vdiv/vddio'
.meas tran vio_ref find v(vrefv) at=350n
.save v(cmp_clk) v(vn) v(vp) v(vrefn) v(vrefp) v(cn) v(cp) v(vdiv) v(vrefv) v(cv)
+ v(cmp_clk2) v(tn) v(tp) v(vrefn2) v(vrefp2) v(cn2) v(cp2)

.control
run
set wr_singlescale
set wr_vecnames
wrdata model_mon.dat v(cmp_clk) v(vn) v(vp) v(vrefn) v(vrefp) v(cn) v(cp) v(cmp_clk2) v(tn) v(tp) v(vrefn2) v(vrefp2) v(cn2) v(cp2)
quit
.endc
.end
