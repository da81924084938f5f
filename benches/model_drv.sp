model_drv: the driver's per-leg slews for the real-number model at one corner
* The architecture plan, Model: the driver's 20-80% rise and fall slew into
* 10 pF with the main leg alone (code 0) and with each trim leg added alone
* (codes 1, 2 and 4), from which the model's slew at any code is built.
* The circuit is the product's driver parent (leg_gate, eight level shifters,
* eight pre-drivers and out_stage, cells/driver.spice) with PAD into 10 pF.
* model/model_bench.py runs this deck and reads model_drv.dat.
*
* Supplies ramp through the top bench's package estimate; vdd_ok is tied to
* VDDIO through 10 kohm (supply_ok's output stand-in); DOUT and the code pins
* come from core-level sources behind 100 ohm with 0.3 ns edges.
* Sequence: four segments of eight 10 ns bits, 0 0 0 1 1 1 0 0, from 200 ns,
* with codes 0, 1, 2 and 4 on both ncode and pcode. Each code changes 5 ns into
* a segment's first bit, with DOUT low, so the rise after three zeros (bit 3)
* and the fall after three ones (bit 6) run with that code alone.
.include ../cells/driver.spice

.param tramp=100n tedge=0.3n ui=10n t0=200n seg=80n tstop=525n

* Supplies: package estimate a pin (1 nH, 0.2 ohm) and 200 pF of on-die
* decoupling with 1 ohm in series, 0 to full in tramp (as the top bench).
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

* vdd_ok stand-in: VDDIO through 10 kohm once both supplies are up
Vsok sok 0 pwl(0 0 150n 0 {150n+tedge} {vddio})
Rok sok vdd_ok 10k

* DOUT: in each segment s (from t0 + s seg), ones in bits 3 to 5
Vsdout sdout 0 pwl(0 0
+ {t0+3*ui} 0 {t0+3*ui+tedge} {vdd} {t0+6*ui} {vdd} {t0+6*ui+tedge} 0
+ {t0+seg+3*ui} 0 {t0+seg+3*ui+tedge} {vdd} {t0+seg+6*ui} {vdd} {t0+seg+6*ui+tedge} 0
+ {t0+2*seg+3*ui} 0 {t0+2*seg+3*ui+tedge} {vdd} {t0+2*seg+6*ui} {vdd} {t0+2*seg+6*ui+tedge} 0
+ {t0+3*seg+3*ui} 0 {t0+3*seg+3*ui+tedge} {vdd} {t0+3*seg+6*ui} {vdd} {t0+3*seg+6*ui+tedge} 0)
Rdout sdout dout 100
* code bit 0 high in segment 1, bit 1 in segment 2, bit 2 in segment 3
Vsc0 sc0 0 pwl(0 0 {t0+seg+5n} 0 {t0+seg+5n+tedge} {vdd} {t0+2*seg+5n} {vdd} {t0+2*seg+5n+tedge} 0)
Vsc1 sc1 0 pwl(0 0 {t0+2*seg+5n} 0 {t0+2*seg+5n+tedge} {vdd} {t0+3*seg+5n} {vdd} {t0+3*seg+5n+tedge} 0)
Vsc2 sc2 0 pwl(0 0 {t0+3*seg+5n} 0 {t0+3*seg+5n+tedge} {vdd})
Rc0 sc0 c0 100
Rc1 sc1 c1 100
Rc2 sc2 c2 100

Xdrv vdd vddio vss vssio dout c2 c1 c0 c2 c1 c0 vdd_ok pad driver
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
.save v(pad) v(dout)

.meas tran tl_vdd param='vdd'
.meas tran tl_vddio param='vddio'
.meas tran tl_t0 param='t0'
.meas tran tl_seg param='seg'
.meas tran tl_ui param='ui'

.control
run
set wr_singlescale
set wr_vecnames
wrdata model_drv.dat pad dout
quit
.endc
.end
