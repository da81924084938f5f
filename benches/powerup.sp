ustslew powerup: whole circuit, VDDIO before VDD (order 1), VDD before VDDIO (order 2), early reset (order 3), VDD down (order 4)
* The architecture plan, Benches and figures, bench `powerup` (F6 of the
* design review). order 1: VDDIO is up from the start with the driver's main
* level shifters set in opposed states (pull-up and pull-down both asking for
* their leg), and VDD ramps slowly; order 2: VDD comes up first and VDDIO
* ramps slowly. Both supplies are full by tup + tslow; rst_n is released
* after that, as a core power-on reset that waits for both supplies would.
* order 3: as order 2, but rst_n is released while VDDIO is still ramping
* (at about 0.4 V), which the datasheet forbids: no comparator can fire, the
* codes stay 7 and miss must rise with done, so the system sees it.
* order 4 (power-down, the design review, D6): both supplies up, rst_n held
* low (both codes 7: every leg selected, the most drive that can overlap),
* DOUT toggling at 5 MHz from 0.2 us, then VDD falls to 0 V over tslow from
* tdown while VDDIO stays up. Level shifters stop following their inputs as
* VDD falls; supply_ok must disable the pre-drivers first.
* The clock starts only shortly before the reset release (a static circuit
* during the ramps keeps the run short); DOUT is held low.
* Each run stops 50 ns past its read: orders 1 and 2 read at 5.7 us (a
* detection that runs to count 15 ends at 5.65 us); order 3 reads at
* 1.9 us, since its detection always runs to count 15 and ends at 1.85 us
* with VDDIO (under 1.3 V) still below vddio_ok's trip at every corner; its
* ramp figures then cover [0, tstop] (the note "Monitor bench: 300 ns took
* 112 s", Power-up bench). Order 4 keeps 0.55 us after VDD is gone, read
* at 5.7 us: its per-period figures average over the 22.75 DOUT periods of
* [tdown, tstop].
* A ramp of 4 us stands in for the 1 ms of a real supply: the shifters and
* supply_ok hold static states, so the ramp's speed moves little but the
* charge, which scales with the time spent in any bad state.
* Figures: i_io_peak_ma, the most current into the IP's VDDIO pin during the
* ramps (a crowbar shows as mA; charging the pin's capacitance takes tens of uA);
* q_io_pc, the charge into that pin over the ramps; pad_max_v, the pad's
* highest level until both supplies are up (the pad must not be driven high);
* after the first detection: ncode, pcode, miss, done.
* Power-down figures (order 4; the other orders have no edges there and print
* about 0), over [tdown, tstop]: both_on_ns, the time per DOUT period that both
* main legs' gates are driven at least 1 V past the rail they leave (PMOS:
* VDDIO - gp_main, NMOS: gn_main), that is both legs conducting together, and
* beside it both_on_run_ns, the same per period while both supplies are up
* (the edges' own break-before-make); pd_q_io_pc, the charge
* into the VDDIO pin; pd_q_pad_pc, the charge that went into the pad's 10 pF
* on its rising edges; pd_extra_pc_per_edge, what VDDIO delivered beyond the
* pad's charge (pre-drivers, gate charge and any crowbar), per DOUT period;
* pd_pad_end_v, the pad once VDD is gone (high impedance: it keeps its last
* level), and pd_pad_mid_pct, how far that level lies from the nearer rail, in
* % of VDDIO (a pad left between the rails would read tens of %).
.include ../cells/ustslew.spice
.include ../cells/logic.spice
.include ../cells/monitor.spice
.include ../cells/vio_div.spice
.include ../cells/driver.spice
.include refs.spice
.include thresholds.spice

.param order=1
.param tup=0.5u tslow=4u tfast=0.2u tedge=0.3n period=50n
.param tclk={order==3 ? 0.9u : (order==4 ? 9u : 4.7u)} trst={order==3 ? 1.035u : (order==4 ? 9u : 4.835u)}
.param tdout=0.2u tdp=200n tdown=1.2u
.param tread={order==3 ? 1.9u : 5.7u} tstop={tread+50n}
* end of the power-up figures' window: the ramps, or the run if shorter
.param tramp={min(tup+tslow, tstop)}

* Supplies through a package estimate a pin (0.2 ohm) and 200 pF of on-die
* decoupling with 1 ohm in series. The pins' 1 nH is left to the top bench,
* where the driver's edges at 100 and 150 Mb/s go through it: here it rang
* on every clock edge and took more than half of the run (175 s against
* 82 s at tt, order 1), while the figures moved by under 0.1 pC and 1.2 mV
* (doc/notes/bench-runtime.md).
Vsvdd svdd 0 pwl(0 0 {order==1 ? tup : 0} 0 {order==1 ? tup+tslow : tfast} {vdd}
+ {order==4 ? tdown : tstop} {vdd} {order==4 ? tdown+tslow : tstop+1u} {order==4 ? 0 : vdd})
Vsvddio svddio 0 pwl(0 {order==1 || order==4 ? vddio : 0} {tup} {order==1 || order==4 ? vddio : 0} {tup+tslow} {vddio})
Rvdd svdd vdd 0.2
Cdvdd vdd dvdd 200p
Rdvdd dvdd 0 1
Rvddio svddio vddio 0.2
Cdvddio vddio dvddio 200p
Rdvddio dvddio 0 1
Rvss 0 vss 0.2
Rvssio 0 vssio 0.2
* the IP's VDDIO pin current
Vamm_io vddio vddio_ip 0

* Clock from a kit buffer on the core supply, so it follows VDD; reset and
* data from sources behind 100 ohm.
Vsclk sclk 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {period/2-tedge} {period})
Xclkbuf clk sclk vdd vss sg13g2_buf_1
Vsrst srst 0 pwl(0 0 {trst} 0 {trst+tedge} {vdd})
Rrst srst rst_n 100
* DOUT: held low, or (order 4) a 5 MHz square on the core supply's level
Vsdout sdout 0 pulse(0 {order==4 ? vdd : 0} {tdout} {tedge} {tedge} {tdp/2-tedge} {tdp})
Rdout sdout dout 100
Rovr ovr vss 100

Xref vss vrefn vrefp vrefv refs
Xthr vdd vss thr_n27 thr_n26 thr_n25 thr_n24 thr_n23 thr_n22 thr_n21 thr_n20 thr_n19 thr_n18 thr_n17 thr_n16 thr_n15 thr_n14 thr_n13 thr_n12 thr_n11 thr_n10 thr_n9 thr_n8 thr_n7 thr_n6 thr_n5 thr_n4 thr_n3 thr_n2 thr_n1 thr_n0 thr_p27 thr_p26 thr_p25 thr_p24 thr_p23 thr_p22 thr_p21 thr_p20 thr_p19 thr_p18 thr_p17 thr_p16 thr_p15 thr_p14 thr_p13 thr_p12 thr_p11 thr_p10 thr_p9 thr_p8 thr_p7 thr_p6 thr_p5 thr_p4 thr_p3 thr_p2 thr_p1 thr_p0 novr2 novr1 novr0 povr2 povr1 povr0 thr_ties

Xdut vdd vss vddio_ip vssio clk rst_n dout vrefn vrefp vrefv
+ thr_n27 thr_n26 thr_n25 thr_n24 thr_n23 thr_n22 thr_n21 thr_n20 thr_n19 thr_n18 thr_n17 thr_n16 thr_n15 thr_n14 thr_n13 thr_n12 thr_n11 thr_n10 thr_n9 thr_n8 thr_n7 thr_n6 thr_n5 thr_n4 thr_n3 thr_n2 thr_n1 thr_n0
+ thr_p27 thr_p26 thr_p25 thr_p24 thr_p23 thr_p22 thr_p21 thr_p20 thr_p19 thr_p18 thr_p17 thr_p16 thr_p15 thr_p14 thr_p13 thr_p12 thr_p11 thr_p10 thr_p9 thr_p8 thr_p7 thr_p6 thr_p5 thr_p4 thr_p3 thr_p2 thr_p1 thr_p0
+ ovr novr2 novr1 novr0 povr2 povr1 povr0 pad ncode2 ncode1 ncode0 pcode2 pcode1 pcode0 done miss ustslew
* the load, through a 0 V source that measures the pad's charging current
Vpadsense pad padc 0
Cload padc 0 10p

* Order 1: the main legs' shifters start opposed, each output high (leg on).
* The pad starts at 0 V: left to the operating point, a pad that nothing
* drives settles at whatever its leakage gives.
.ic v(padc)=0 v(xdut.xdrv.xlpm.nb)=0 v(xdut.xdrv.xlpm.na)={order==1 ? vddio : 0}
+ v(xdut.xdrv.xlnm.nb)=0 v(xdut.xdrv.xlnm.na)={order==1 ? vddio : 0}

* KLU: the kit's default sparse solver took 10 ms a factorisation at ss cold.
* gear: with the pins' 1 nH, gear stopped this deck with "timestep too small"
* on the driver's edges (doc/notes/monitor-timestep.md); without it, trap
* stopped there instead (fast, order 1 at 2.65 us; tt, order 4 at the first
* DOUT edge) and gear ran both. rshunt: a 1 Tohm shunt on every node
* (3 pA each): without it the operating point at t = 0 (VDDIO up, VDD at
* 0 V) found a singular matrix at the drawn comparator's input devices,
* whose nodes all float there, and the run stopped
.option reltol=1e-3 klu rshunt=1e12 method=gear
* tmax 1 ns: with the comparator's 10u input pair and vddio_ok in the
* design, gear stopped with "timestep too small" at the two points that
* had stopped trap before (fast, order 1 at 2.647 us; tt, order 4 at
* 2.717 us; as VDD passes supply_ok's trip), the whole solution NaN as in
* the note "cmp bench"; at most 1 ns a step (2 ns before) ran both
* through, reltol 1e-4 and trtol 1 did not. This moves the steps; the
* Newton runaway behind the stop is not removed (review table, B8).
* 2 ns again, with the present measures: the rows' 16 runs finished, but
* the ramps of fast, order 1, moved in 53 ps steps, stopped so in 1 of 20
* runs (3.452 us) and in 2 of 10 at 2.5 ns (3.451 and 2.647 us), against
* none of 20 at 1 ns (the note "Monitor bench: 300 ns took 112 s",
* Power-up bench)
.tran 20p {tstop} 0 1n
.save v(pad) i(vamm_io) i(vpadsense) v(xdut.xdrv.gp_main) v(xdut.xdrv.gn_main) v(ncode0) v(ncode1) v(ncode2) v(pcode0) v(pcode1) v(pcode2) v(miss) v(done)

* The measures read the solved vectors; where one needs an expression of
* them, it is a smooth one (tanh over 10 mV or 1 uA) at a modest scale, and
* the scaling to ns and pC is a param measure afterwards. ngspice solves each
* par() expression as a node of the circuit: with step functions (u()) of
* node voltages, scaled by 1e9 and 1e12, those nodes can jump by up to 1e9 V
* between iterations and stopped runs with "timestep too small" at them
* (the note "Power-up bench": slow, order 4, at vpadsense#branch; then slow,
* order 1, at pa_09).
.meas tran i_io_peak max i(vamm_io) from=10n to={tramp}
.meas tran i_io_peak_ma param='i_io_peak*1e3'
.meas tran q_io integ i(vamm_io) from=10n to={tramp}
.meas tran q_io_pc param='q_io*1e12'
.meas tran pad_max_v max v(pad) from=0 to={tramp}
.meas tran nc0 find v(ncode0) at={tread}
.meas tran nc1 find v(ncode1) at={tread}
.meas tran nc2 find v(ncode2) at={tread}
.meas tran pc0 find v(pcode0) at={tread}
.meas tran pc1 find v(pcode1) at={tread}
.meas tran pc2 find v(pcode2) at={tread}
.meas tran miss_v find v(miss) at={tread}
.meas tran done_v find v(done) at={tread}
.meas tran ncode param='(nc0 > 0.5*vdd ? 1 : 0) + (nc1 > 0.5*vdd ? 2 : 0) + (nc2 > 0.5*vdd ? 4 : 0)'
.meas tran pcode param='(pc0 > 0.5*vdd ? 1 : 0) + (pc1 > 0.5*vdd ? 2 : 0) + (pc2 > 0.5*vdd ? 4 : 0)'
.meas tran miss param='miss_v > 0.5*vdd ? 1 : 0'
.meas tran done param='done_v > 0.5*vdd ? 1 : 0'
* power-down (order 4): time both main legs conduct (each gate 1 V past its
* rail), as a 0 to 1 V node smoothed over 10 mV, integrated in s
.meas tran on_run_s integ par('0.25*(1+tanh((v(vddio_ip)-v(xdut.xdrv.gp_main)-1)/0.01))*(1+tanh((v(xdut.xdrv.gn_main)-1)/0.01))') from={tdout} to={tdown}
.meas tran on_down_s integ par('0.25*(1+tanh((v(vddio_ip)-v(xdut.xdrv.gp_main)-1)/0.01))*(1+tanh((v(xdut.xdrv.gn_main)-1)/0.01))') from={tdown} to={tstop}
.meas tran both_on_run_ns param='on_run_s*1e9/((tdown-tdout)/tdp)'
.meas tran both_on_ns param='on_down_s*1e9/((tstop-tdown)/tdp)'
.meas tran pd_q_io integ i(vamm_io) from={tdown} to={tstop}
.meas tran pd_q_io_pc param='pd_q_io*1e12'
* the pad's charging current alone (its positive part, smoothed over 1 uA)
.meas tran pd_q_pad integ par('i(vpadsense)*0.5*(1+tanh(i(vpadsense)/1e-6))') from={tdown} to={tstop}
.meas tran pd_q_pad_pc param='pd_q_pad*1e12'
.meas tran pd_extra_pc_per_edge param='(pd_q_io_pc-pd_q_pad_pc)/((tstop-tdown)/tdp)'
.meas tran pd_pad_end_v find v(pad) at={tstop-1n}
.meas tran pd_pad_mid_pct param='100*min(abs(pd_pad_end_v), abs(vddio-pd_pad_end_v))/vddio'
.end
