cmp bench: comparator offset, hysteresis, decision delays at 10 mV and 1 mV from its own trip point, kickback, power and idle current
* The comparator runs from {vddio} (its own source, so that its current is
* measured alone), clocked by nol_gen as in the monitor: a 20 MHz VDDIO-level
* clock behind 200 ohm with 0.3 ns edges into nol_gen's in; nol_gen's cmp_clk
* drives the comparator's clk and, as in the product, the clock gates of a
* second comparator (lumped gate load); its phases carry two detectors' switch
* gates. One reset source (no series resistance) drives nol_gen's rst and the
* comparator's rst. inn is the reference, vcm behind 10 kohm with 1 pF (a
* detector's output impedance); inp comes the same way. out drives a
* lvl_down on {vdd} and 5 fF (a d_cosim input bridge and wire).
* vcmsel picks the end of the input range: 0 gives Vcm = 0.6 V, 1 gives
* Vcm = VDDIO - 1.2 V.
*
* Sequence (source clock edges at 0.35 us + k 50 ns; cmp_clk follows 1 to
* 3 ns later):
* - supplies ramp in 0.2 us; reset until 0.3 us.
* - offset: from 0.412 us inp ramps from vcm - 5 mV to vcm + 5 mV over 14
*   cycles (0.71 mV a cycle); out rises where inp - inn passes the trip point.
*   At 1.112 us inp jumps to 2 mV above that crossing (held, see below), and
*   from 1.162 us ramps down at the same slope for 6 cycles; out falls where
*   inp - inn passes the trip point downward. offset_mv is the mean of the two
*   crossings (the RC lag cancels, and the ramp's quantisation leaves at most
*   +-0.36 mV), hyst_mv their difference (quantisation adds 0 to 1.4 mV).
*   Both read the sources ahead of the 10 kohm, so the transient kick on the
*   1 pF nodes does not enter them. A sample whose trip point lies outside
*   +-5 mV (over 4 sigma) has no crossing, and the run fails.
* - delays from the sample's own trip point: a track-and-hold of the bench
*   (ideal B sources, not part of the block) holds inps - inns at each
*   crossing; from 1.462 us inp = vcm + (mean of the two held values) + a
*   stepped overdrive, so each test below is relative to this sample's trip
*   point, under mismatch too. Steps come 12 ns after a source clock edge, once
*   that cycle's decision is made, so the 1 pF nodes (10.5 ns) settle for
*   about 40 ns before the next evaluation; the 1 mV steps are 1.05 mV so that
*   the node, about 2 mV away 40 ns before, is 1.0 mV past the trip point when
*   the evaluation starts.
*     1.55 us: +10 mV, out rises; 1.60 us: -10 mV, out falls (delay_ns, the
*     larger of the two; kick_mv during the first)
*     1.65 us: -1 mV (out stays low; the node settles)
*     1.70 us: +1 mV, out rises; 1.75 us: -1 mV, out falls (delay_1mv_ns, the
*     larger; window_ns, cmp_clk's high time at 1.70 us)
*     1.80 us: +10 mV, out rises, and the clock stops high
*   kick_dec_mv is the largest deviation of inn from vcm at those four
*   decisions. A delay is taken from cmp_clk rising (VDDIO/2) to out crossing
*   VDDIO/2 in that cycle, and only if out was at the other level 2 ns before
*   the cycle's source edge; otherwise the figure is 999, which fails its row.
* - idle: the clock held high (decided, tail off) from 1.81 us, then low
*   (precharge) from 2.125 us: iq_dec_na and iq_pre_na are the comparator's
*   VDDIO current over the last 100 ns of each (300 ns). After a decision the
*   floating tail still drains through the pair for a while, and its swing
*   through the wells' junction capacitance is most of what is left (a few
*   nA, falling with time); there is no DC path.
* - power_uw: the comparator's VDDIO current over 8 cycles of the up ramp,
*   times VDDIO.
.include ../cells/cmp.spice
.include ../cells/nol_gen.spice
.include ../cells/lvl_down.spice
.param vcmsel=0
.param vcm={vcmsel*(vddio-1.8)+0.6}
* up ramp: half span rr from t0 over tr; down ramp from tb + 50 ns over 6
* cycles at the same slope; tests from tt0; oda: the 1 mV step with the
* node's settling error
.param rr=5m
.param t0=0.412u
.param tr=0.7u
.param tb=1.112u
.param tt0=1.462u
.param oda=1.05m

* supplies: the comparator's own VDDIO source, nol_gen's, the core's
Vvddio vddio 0 pwl(0 0 0.2u {vddio})
Vvnol vnol 0 pwl(0 0 0.2u {vddio})
Vvdd vdd 0 pwl(0 0 0.2u {vdd})

* one reset source for nol_gen and the comparator: high until 0.3 us
Vrst rst 0 pwl(0 0 0.2u {vddio} 0.3u {vddio} 0.3003u 0)
* the source drives the reset line directly: the reset ends before the first
* clock edge, so its source impedance enters no figure

* 20 MHz clock, first rising edge at 0.35 us; frh forces it high (stopped
* after a decision, from 1.81 us, while it is high anyway), frl forces it low
* (stopped in precharge, from 2.125 us, as the pulse falls)
Vckp ckp 0 pulse(0 {vddio} 0.35u 0.3n 0.3n 24.7n 50n)
Vfrh frh 0 pwl(0 0 1.81u 0 1.8103u {vddio})
Vfrl frl 0 pwl(0 {vddio} 2.125u {vddio} 2.1253u 0)
Bck clks 0 V=min(max(v(ckp), v(frh)), v(frl))
Rck clks in 200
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
Vinn inns 0 pwl(0 0 0.2u {vcm})
Rinn inns inn 10k
Cinn inn 0 1p

* signal: vcm + up ramp (rmp); then the held up crossing + down ramp (s2, dr);
* then the held trip point + overdrive (sel, odv)
Vvcm vcmn 0 pwl(0 0 0.2u {vcm})
Vrmp rmp 0 pwl(0 {-rr} {t0} {-rr} {t0+tr} {rr} {tb+1n} 0)
Vs2 s2 0 pwl(0 0 {tb} 0 {tb+1n} 1 {tt0} 1 {tt0+1n} 0)
Vdr dr 0 pwl(0 2m {tb+50n} 2m {tt0} {2m-6*2*rr/14})
Vsel sel 0 pwl(0 0 {tt0} 0 {tt0+1n} 1)
Vodv odv 0 pwl(0 0 {tt0} 0 {tt0+1n} -10m
+ 1.512u -10m 1.513u 10m 1.562u 10m 1.563u -10m
+ 1.612u -10m 1.613u -1m 1.662u -1m 1.663u {oda}
+ 1.712u {oda} 1.713u {-oda} 1.762u {-oda} 1.763u 10m)
Binp inps 0 V=v(vcmn) + v(rmp) + v(s2)*(v(hu) + v(dr)) + v(sel)*v(trip) + v(odv)
Rinp inps inp 10k
Cinp inp 0 1p

* the bench's track-and-hold (ideal): hu follows inps - inns until fu rises
* with out on the up ramp, hd until fd rises with out falling on the down
* ramp (each within about 1 ns of out's crossing); trip is their mean. The
* flags follow out through a tanh, so that no source of the bench jumps.
Bfu 0 fu I=1m*0.01*ln(1 + exp((((time > t0) && (time < tb) ? 1 : 0)*0.5*(1 + tanh(20*(v(out) - vddio/2))) - v(fu))/0.01))
Cfu fu 0 1p
Rfu fu 0 1G
Bfd 0 fd I=1m*0.01*ln(1 + exp((((time > tb) && (time < tt0) ? 1 : 0)*0.5*(1 - tanh(20*(v(out) - vddio/2))) - v(fd))/0.01))
Cfd fd 0 1p
Rfd fd 0 1G
Bhu 0 hu I=1e-3*(v(inps) - v(inns) - v(hu))*0.5*(1 - tanh(20*(v(fu) - 0.5)))
Chu hu 0 1p
Rhu hu 0 1G
Bhd 0 hd I=1e-3*(v(inps) - v(inns) - v(hd))*0.5*(1 - tanh(20*(v(fd) - 0.5)))
Chd hd 0 1p
Rhd hd 0 1G
Btrip trip 0 V=0.5*(v(hu) + v(hd))

XDUT vddio 0 cmp_clk rst inp inn out cmp
* next stage: lvl_down to the core and a d_cosim input bridge
XLD vdd 0 out outc lvl_down
CLD outc 0 5f

* gear, reltol 1e-4, at most 1 ns a step. abstol 1e-11 (10 pA against nA
* idle figures) and a 1 Tohm shunt on every node (3 pA each, about 0.6 nA
* in all, counted in iq_dec_na and iq_pre_na). KLU solves the matrix: with
* ngspice's default solver (Sparse 1.3) the Newton iteration at a step in
* which the output latch flips sometimes diverged, the next tries started
* from its last iterate, PSP returned NaN there and the run stopped with
* "timestep too small" (about one run in a hundred; 19 of 140 runs of a
* stress set with the clock shifted by 0.13 ps steps, none of 140 with
* KLU; the note "cmp: the comparator bench under mismatch")
.options method=gear reltol=1e-4 abstol=1e-11 rshunt=1e12 klu
.tran 0.1n 2.43u 0 1n
.save v(cmp_clk) v(out) v(inn) v(inns) v(inps) v(trip) i(Vvddio)

* offset and hysteresis from the ramp
.meas tran vpup find v(inps) when v(out)={vddio/2} rise=1 td={t0}
.meas tran vnup find v(inns) when v(out)={vddio/2} rise=1 td={t0}
.meas tran vpdn find v(inps) when v(out)={vddio/2} fall=1 td={tb}
.meas tran vndn find v(inns) when v(out)={vddio/2} fall=1 td={tb}
.meas tran offset_mv param='500*(vpup-vnup+vpdn-vndn)'
.meas tran hyst_mv param='1000*(vpup-vnup-vpdn+vndn)'
* the held trip point the tests use, against the measured one (uV)
.meas tran vtrip find v(trip) at=1.5u
.meas tran trip_err_uv param='1e6*vtrip - 1000*offset_mv'

* decisions: cmp_clk rising to out crossing VDDIO/2 in the intended cycle,
* and out's level 2 ns before that cycle's source edge
.meas tran tr10 trig v(cmp_clk) val={vddio/2} rise=1 td=1.545u targ v(out) val={vddio/2} rise=1 td=1.545u
.meas tran or10 find v(out) at=1.548u
.meas tran tf10 trig v(cmp_clk) val={vddio/2} rise=1 td=1.595u targ v(out) val={vddio/2} fall=1 td=1.595u
.meas tran of10 find v(out) at=1.598u
.meas tran tr1 trig v(cmp_clk) val={vddio/2} rise=1 td=1.695u targ v(out) val={vddio/2} rise=1 td=1.695u
.meas tran or1 find v(out) at=1.698u
.meas tran tf1 trig v(cmp_clk) val={vddio/2} rise=1 td=1.745u targ v(out) val={vddio/2} fall=1 td=1.745u
.meas tran of1 find v(out) at=1.748u
.meas tran dr10 param='or10 < vddio/2 ? tr10*1e9 : 999'
.meas tran df10 param='of10 > vddio/2 ? tf10*1e9 : 999'
.meas tran dr1 param='or1 < vddio/2 ? tr1*1e9 : 999'
.meas tran df1 param='of1 > vddio/2 ? tf1*1e9 : 999'
.meas tran delay_ns param='max(dr10, df10)'
.meas tran delay_1mv_ns param='max(dr1, df1)'
* the evaluation window nol_gen gives (cmp_clk high, at 1.70 us)
.meas tran twin trig v(cmp_clk) val={vddio/2} rise=1 td=1.695u targ v(cmp_clk) val={vddio/2} fall=1 td=1.695u
.meas tran window_ns param='twin*1e9'
.meas tran decide_pct param='100*delay_1mv_ns/window_ns'

* kickback on the 1 pF reference input: the peak during the 10 mV rising
* decision's evaluation, and the value at each of the four decisions
.meas tran innmax max v(inn) from=1.55u to=1.575u
.meas tran innmin min v(inn) from=1.55u to=1.575u
.meas tran kick_mv param='1000*max(innmax-vcm, vcm-innmin)'
.meas tran kr10 find v(inn) when v(out)={vddio/2} rise=1 td=1.545u
.meas tran kf10 find v(inn) when v(out)={vddio/2} fall=1 td=1.595u
.meas tran kr1 find v(inn) when v(out)={vddio/2} rise=1 td=1.695u
.meas tran kf1 find v(inn) when v(out)={vddio/2} fall=1 td=1.745u
.meas tran kick_dec_mv param='1000*max(max(abs(kr10-vcm), abs(kf10-vcm)), max(abs(kr1-vcm), abs(kf1-vcm)))'

* power over 8 cycles of the up ramp; idle current stopped high and low
.meas tran iavg avg i(Vvddio) from=0.45u to=0.85u
.meas tran power_uw param='-1e6*iavg*vddio'
.meas tran idec avg i(Vvddio) from=2.01u to=2.11u
.meas tran ipre avg i(Vvddio) from=2.32u to=2.42u
.meas tran iq_dec_na param='-1e9*idec'
.meas tran iq_pre_na param='-1e9*ipre'
.end
