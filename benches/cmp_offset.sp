cmp_offset bench: comparator input offset and hysteresis from a slow ramp, one mismatch sample a run
* The offset part of the cmp bench (benches/cmp.sp) alone, so that the
* 20-sample mismatch runs at tt and at the slow corner, both ends of the input
* range, take about half of that bench's time each. The circuit around the
* comparator is the cmp bench's: nol_gen clocked at 20 MHz from a VDDIO-level
* source behind 200 ohm, its other loads, one reset source (no series resistance),
* inn = vcm behind 10 kohm with 1 pF, inp the same way, out into a lvl_down.
* vcmsel picks the end of the input range: 0 gives Vcm = 0.6 V, 1 gives
* Vcm = VDDIO - 1.2 V.
*
* Sequence (source clock edges at 0.2 us + k 50 ns; cmp_clk follows 1 to
* 3 ns later):
* - supplies ramp in 0.1 us; reset until 0.15 us.
* - from 0.262 us inp ramps from vcm - 5 mV to vcm + 5 mV over 14 cycles
*   (0.71 mV a cycle); out rises where inp - inn passes the trip point. At
*   0.962 us inp jumps to 2 mV above that crossing (held by the bench's ideal
*   track-and-hold, not part of the block), and from 1.012 us ramps down at
*   the same slope for 6 cycles; out falls where inp - inn passes the trip
*   point downward. offset_mv is the mean of the two crossings (the RC lag
*   cancels, and the ramp's quantisation leaves at most +-0.36 mV), hyst_mv
*   their difference (quantisation adds 0 to 1.4 mV). Both read the sources
*   ahead of the 10 kohm, so the transient kick on the 1 pF nodes does not
*   enter them. A sample whose trip point lies outside +-5 mV (over 4 sigma)
*   has no crossing, and the run fails.
.include ../cells/cmp.spice
.include ../cells/nol_gen.spice
.include ../cells/lvl_down.spice
.param vcmsel=0
.param vcm={vcmsel*(vddio-1.8)+0.6}
* up ramp: half span rr from t0 over tr; down ramp from tb + 50 ns over 6
* cycles at the same slope, to tend
.param rr=5m
.param t0=0.262u
.param tr=0.7u
.param tb=0.962u
.param tend=1.312u

* supplies: the comparator's own VDDIO source, nol_gen's, the core's
Vvddio vddio 0 pwl(0 0 0.1u {vddio})
Vvnol vnol 0 pwl(0 0 0.1u {vddio})
Vvdd vdd 0 pwl(0 0 0.1u {vdd})

* one reset source for nol_gen and the comparator: high until 0.15 us
Vrst rst 0 pwl(0 0 0.1u {vddio} 0.15u {vddio} 0.1503u 0)
* the source drives the reset line directly: the reset ends before the first
* clock edge, so its source impedance enters no figure

* 20 MHz clock, first rising edge at 0.2 us
Vckp ckp 0 pulse(0 {vddio} 0.2u 0.3n 0.3n 24.7n 50n)
Rck ckp in 200
XNOL vnol 0 in rst phi1 phi1b phi2 phi2b cmp_clk nol_gen
* nol_gen's other loads: per phase line two detector switch gates (hv 1u);
* on cmp_clk the second comparator's clock gates (its clock inverter, tail
* NAND and precharge switches)
XL1A 0 phi1 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL1B 0 phi1 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL2A 0 phi2 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL2B 0 phi2 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL3A vnol phi1b vnol vnol sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL3B vnol phi1b vnol vnol sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL4A vnol phi2b vnol vnol sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL4B vnol phi2b vnol vnol sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLKP vnol cmp_clk vnol vnol sg13_hv_pmos w=5.5u l=0.4u ng=1 ad=1.87p as=1.87p pd=12.68u ps=12.68u
XLKN 0 cmp_clk 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reference: vcm behind 10 kohm, 1 pF
Vinn inns 0 pwl(0 0 0.1u {vcm})
Rinn inns inn 10k
Cinn inn 0 1p

* signal: vcm + up ramp (rmp); then the held up crossing + down ramp (s2, dr)
Vvcm vcmn 0 pwl(0 0 0.1u {vcm})
Vrmp rmp 0 pwl(0 {-rr} {t0} {-rr} {t0+tr} {rr} {tb+1n} 0)
Vs2 s2 0 pwl(0 0 {tb} 0 {tb+1n} 1)
Vdr dr 0 pwl(0 2m {tb+50n} 2m {tend} {2m-6*2*rr/14})
Binp inps 0 V=v(vcmn) + v(rmp) + v(s2)*(v(hu) + v(dr))
Rinp inps inp 10k
Cinp inp 0 1p

* the bench's track-and-hold (ideal): hu follows inps - inns until fu rises
* with out on the up ramp (within about 1 ns of out's crossing). The flag
* follows out through a tanh, so that no source of the bench jumps.
Bfu 0 fu I=1m*0.01*ln(1 + exp((((time > t0) && (time < tb) ? 1 : 0)*0.5*(1 + tanh(20*(v(out) - vddio/2))) - v(fu))/0.01))
Cfu fu 0 1p
Rfu fu 0 1G
Bhu 0 hu I=1e-3*(v(inps) - v(inns) - v(hu))*0.5*(1 - tanh(20*(v(fu) - 0.5)))
Chu hu 0 1p
Rhu hu 0 1G

XDUT vddio 0 cmp_clk rst inp inn out cmp
* next stage: lvl_down to the core and a d_cosim input bridge
XLD vdd 0 out outc lvl_down
CLD outc 0 5f

* as in the cmp bench: gear, reltol 1e-4, at most 1 ns a step, abstol
* 1e-11, a 1 Tohm shunt on every node, and KLU (with the default solver
* a diverged Newton iteration at an output flip stopped about one run in
* a hundred with "timestep too small")
.options method=gear reltol=1e-4 abstol=1e-11 rshunt=1e12 klu
.tran 0.1n {tend} 0 1n
.save v(out) v(inns) v(inps)

.meas tran vpup find v(inps) when v(out)={vddio/2} rise=1 td={t0}
.meas tran vnup find v(inns) when v(out)={vddio/2} rise=1 td={t0}
.meas tran vpdn find v(inps) when v(out)={vddio/2} fall=1 td={tb}
.meas tran vndn find v(inns) when v(out)={vddio/2} fall=1 td={tb}
.meas tran offset_mv param='500*(vpup-vnup+vpdn-vndn)'
.meas tran hyst_mv param='1000*(vpup-vnup-vpdn+vndn)'
.end
