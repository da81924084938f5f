viocmp bench: the VDDIO comparison: divider ratio, trip level, decision at the corner's VDDIO, divider drift
* vio_div divides {vddio} (held steady); its vdiv drives the inn input of a
* comparator as in the product (Xcv: inp = vrefv, inn = vdiv, out high when
* VDDIO is low), clocked by nol_gen as in the monitor: a 20 MHz VDDIO-level
* clock behind 200 ohm with 0.3 ns edges into nol_gen's in; its phases carry
* two detectors' switch gates and cmp_clk the two other comparators' clock
* gates (lumped gate loads, as in benches/cmp.sp). One reset source drives
* nol_gen's rst, the comparator's rst and the divider's rst (rst_d in the
* monitor), falling at 0.3 us with a 0.3 ns edge while VDDIO is steady;
* cmp_clk first rises about 100 ns later. out drives a lvl_down on {vdd} and
* 5 fF (a d_cosim input bridge and wire). One comparator only: a second one
* on vdiv would add its input to the divider's parasitic and move the ratio.
*
* The comparator's inp is a bench source behind 10 kohm with 10 pF (the
* reference's delivery, a resistor-string tap with its filter capacitor, as
* VREFN and VREFP in benches/refs.spice; tau = 100 ns, two clock cycles):
* - to 0.45 us: vrefv itself (the source starts at its value, so the node is
*   settled from t = 0). vio_lo is the first decision (cmp_clk at about
*   0.4 us), read at 0.445 us: 1 when VDDIO is under the trip.
* - 0.45 to 0.5 us: the source jumps past the ramp's start so that the node
*   lands on it at 0.5 us with no slope (for an RC of tau, a source at
*   start + (start - v0) e^-x / (1 - e^-x) for x tau, x = 0.5, brings the
*   node from v0 to start).
* - 0.5 to 2.25 us: a ramp over 35 cycles centred on beta0 x VDDIO,
*   beta0 = vrefv / 3.25 V (the divider's design ratio), of +-wpct of it
*   (+-12.0 mV at 3.3 V, 0.69 mV a cycle); out rises at the first evaluation
*   with v(inp) past vdiv plus the comparator's offset. vflip is v(inp) (the
*   node itself, behind its filter) as out rises, less half a cycle of the
*   ramp (the crossing lies anywhere in the cycle before the decision):
*   +-0.35 mV of quantisation, +-1 mV of trip (in the first few cycles the
*   node rises more slowly than the ramp, by up to a cycle's 0.69 mV over
*   the first two, so there vflip reads up to 0.35 mV low).
*   vio_trip_v = vrefv / (vflip / VDDIO): the VDDIO at which the decision
*   against vrefv flips, if vdiv and the comparator's offset scale with
*   VDDIO. An offset e on vdiv that does not scale (the switch's charge, the
*   comparator's offset) is counted exactly at VDDIO = trip and with an error
*   of e (1 - trip/VDDIO) / beta away from it (about 0.3 e at 3.0 and 3.6 V:
*   under 1 mV of trip for e up to 3 mV). The node reaches the ramp's end
*   less its lag (2 cycles' rise), so trips of 3.219 to 3.286 V are found;
*   outside them there is no crossing and the run fails (so does row
*   vio_trip, 3.22 to 3.28 V).
* - 2.25 to 2.3 us: a jump that lands the node on vrefv at 2.3 us, as at
*   0.45 us; then vrefv.
* vio_beta: vdiv / VDDIO at 0.39 us, 90 ns after the release, before the
* first evaluation. vio_drift_mv: vdiv at 2.445 us less vdiv at 0.445 us, both
* 5 ns before a source clock edge (precharge, the same phase of the
* comparator) and with the reference node at vrefv (the reference's motion
* reaches vdiv through the comparator's pair, about 0.4% of it), over 2 us of
* release with the comparator clocking.
* vio_margin_mv: the distance of the trip inside 3.25 V +- 30 mV (negative
* outside).
* vio_rearm_mv: a second reading after a short reset: rst high again from
* 2.46 to 2.56 us (100 ns, as the monitor bench's reset mid-count gives rst_d
* about 130 ns), vdiv read at 2.645 us (85 ns after the second release, 5 ns
* before a source clock edge) less vdiv at 0.445 us (vda: the same phase, the
* comparator clocking; vd0, before the first clock, reads about 1 mV lower,
* the comparator's kicks being absent). The divider must be back at rest (top
* plate and vdiv at vss) by the release; a top plate still falling leaves
* vdiv low by its remaining share (the design review, E6).
.include ../cells/vio_div.spice
.include ../cells/cmp.spice
.include ../cells/nol_gen.spice
.include ../cells/lvl_down.spice
* vrefv: beta_eff x 3.25 V, beta_eff the divider's ratio at tt, 27 C, VDDIO
* 3.3 V (vio_beta of this bench: 0.33507 on the extracted divider, 0.33581
* on its schematic, for which vrefv was 1.093 V)
.param vrefv=1.089
.param beta0={vrefv/3.25}
* the ramp's half span: wpct of beta0 x VDDIO, the same trip window at every
* VDDIO (a wider window for a look outside the row: --at wpct=0.03)
.param wpct=0.011
.param rspan={wpct*beta0*vddio}
.param tr0=0.5u
.param tr1=2.25u
.param ncyc={(tr1 - tr0)/50n}
* the ramp's ends, the node's lag behind it (slope x tau) and the landing
* jumps' gain for x = 0.5: e^-0.5 / (1 - e^-0.5)
.param vst={beta0*vddio - rspan}
.param ven={beta0*vddio + rspan}
.param vlag={2*rspan/(tr1 - tr0)*100n}
.param kl={exp(-0.5)/(1 - exp(-0.5))}

* supplies: ramped in 0.2 us
Vvddio vddio 0 pwl(0 0 0.2u {vddio})
Vvdd vdd 0 pwl(0 0 0.2u {vdd})

* one reset source: high until 0.3 us
* and high again for 100 ns from 2.46 us (vio_rearm_mv)
Vrst rst 0 pwl(0 0 0.2u {vddio} 0.3u {vddio} 0.3003u 0 2.46u 0 2.4603u {vddio} 2.56u {vddio} 2.5603u 0)

* 20 MHz clock, first rising edge at 0.4 us, behind 200 ohm
Vckp cks 0 pulse(0 {vddio} 0.4u 0.3n 0.3n 24.7n 50n)
Rck cks in 200
* the clock pin's wire and input, about 20 fF: with nol_gen's gate alone on the
* node, one mismatch sample stopped ("timestep too small" at in), as the model
* bench's deck did (the note "Solver setting")
Cin in 0 20f
XNOL vddio 0 in rst phi1 phi1b phi2 phi2b cmp_clk nol_gen
* nol_gen's other loads: per phase line two detector switch gates (hv 1u);
* on cmp_clk the two other comparators' clock gates (clock inverter, tail
* NAND, precharge switches) and the monitor's wire
XL1A 0 phi1 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL1B 0 phi1 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL2A 0 phi2 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL2B 0 phi2 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL3A vddio phi1b vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL3B vddio phi1b vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL4A vddio phi2b vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL4B vddio phi2b vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLKP vddio cmp_clk vddio vddio sg13_hv_pmos w=11u l=0.4u ng=1 ad=3.74p as=3.74p pd=24.68u ps=24.68u
XLKN 0 cmp_clk 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
CLW cmp_clk 0 5f

* the reference input: vrefv, a landing jump, the ramp, a landing jump, vrefv;
* behind 10 kohm with 10 pF
Bvr vrs 0 V = time < 0.45u ? vrefv : time < tr0 ? vst + (vst - vrefv)*kl
+ : time < tr1 ? vst + (ven - vst)*(time - tr0)/(tr1 - tr0)
+ : time < tr1 + 50n ? vrefv + (vrefv - ven + vlag)*kl : vrefv
Rvr vrs vrefv 10k
Cvr vrefv 0 10p

XDIV vddio 0 rst vdiv vio_div
Xcv vddio 0 cmp_clk rst vrefv vdiv cv_io cmp
XLD vdd 0 cv_io cv_c lvl_down
CLD cv_c 0 5f

* gear, reltol 1e-4, at most 1 ns a step, KLU: the comparator bench's setting
* (benches/cmp.sp)
.options method=gear reltol=1e-4 abstol=1e-11 rshunt=1e12 klu
.tran 0.1n 2.66u 0 1n
.save v(vdiv) v(vrefv) v(cv_io) v(cv_c) v(cmp_clk) v(rst) v(xdiv.top)

.meas tran vd0 find v(vdiv) at=0.39u
.meas tran vio_beta param='vd0/vddio'
.meas tran vda find v(vdiv) at=0.445u
.meas tran vdb find v(vdiv) at=2.445u
.meas tran vrb find v(vrefv) at=2.445u
.meas tran vio_drift_mv param='1000*(vdb - vda)'
.meas tran vfl find v(vrefv) when v(cv_io)={vddio/2} rise=1 td={tr0}
.meas tran vflip param='vfl - rspan/ncyc'
.meas tran vio_trip_v param='vrefv*vddio/vflip'
.meas tran vio_margin_mv param='1000*(0.03 - abs(vio_trip_v - 3.25))'
.meas tran vlo find v(cv_io) at=0.445u
.meas tran vio_lo param='vlo > vddio/2 ? 1 : 0'
.meas tran vd2 find v(vdiv) at=2.645u
.meas tran vio_rearm_mv param='1000*(vd2 - vda)'
.end
