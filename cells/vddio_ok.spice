* vddio_ok: VDDIO-good condition on the monitor's reset (the design review
* of the built circuit, B5; the architecture plan, Blocks and ports). vio_ok
* (VDDIO level) is low until VDDIO has been seen above its trip, 1.55 to
* 2.49 V over every corner at -40 and 125 C (bench viook), since det_rst was
* last released; rst_hold keeps the detectors, comparators and phases in
* reset while it is low. The comparators' SR latches power up in either
* state and no reset clears them below about 0.5 to 1 V of VDDIO; with
* det_rst released there (rst_n at VDDIO 0.44 V) the level-downs passed that
* state on at 0.62 to 0.92 V and the logic latched codes that measure
* nothing, with miss low (the note "vddio_ok: the early-reset miss").
*
* A sample, not a monitor: the sensor runs from det_rst's release until it
* has seen VDDIO good (vio_ok 0.9 to 2.5 ns after rstb_in at 3.0 to 3.6 V),
* then vio_ok latches high and the sensor stops; det_rst high clears the
* latch. Only leakage flows while det_rst is high (reset, idle after done)
* and once vio_ok is latched (a clock stopped mid-count): at most 0.64 and
* 1.04 nA (fast, 125 C). The sensor draws current on its own only while
* VDDIO stays below the trip with det_rst low, which the datasheet forbids.
*
* Sensor: a ratio fight between an hv PMOS (XMPS, gate y) and an hv NMOS
* (XMNL) that mirrors the current of an NMOS diode (XMND) fed from VDDIO by a
* long PMOS (XMPR). y clamps at the diode's Vgs once VDDIO passes Vthn; XMPS
* wins, and z rises, once VDDIO - y exceeds the PMOS's Vsg at the mirrored
* current, so the trip is about Vgs(n) + Vsg(p). At the trip XMPS runs near
* the kit's zero-temperature-coefficient density (about 5 uA a square against
* 6) and the diode below it (about 2 against 4), so the trip falls by about
* 3 mV/K (2.28 V at -40 C, 1.79 V at 125 C, tt).
*
* Ports: vddio vss rstb_in vio_ok. rstb_in is lvl_up's outb of det_rst (high
* while det_rst is low).
.subckt vddio_ok vddio vss rstb_in vio_ok
* ---- sensor: runs while rstb_in is high and vio_ok not latched (qb high) ----
* feed: 0.3u/4u, gate on vss: about 2 uA at the trip (27 C) and 5 to 8 uA
* at 3.0 V. No switch of its own: the bottom switches stop the current, and
* a switch gated by vio_ok (first cut) fed y less as vio_ok rose, a feedback
* toward good
XMPR y vss vddio vddio sg13_hv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* diode: 0.5u/0.5u, short so that y falls from VDDIO to 1.2 V in 0.3 ns
* at the start of a sample (tt, 3.3 V); long devices at lower current (0.3u
* x 12u, about 1 uA) took about 100 ns to settle
XMND y y s1 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* bottom switches: rstb_in high and qb high (not latched); 1u, so that their
* drop (a few mV) stays small beside the diode's Vgs
XMNS1 s1 rstb_in s2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNS2 s2 qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* y back at VDDIO while the sensor is stopped (XMPS off, no current): 1.4 ns
* after vio_ok rises (tt); XMPR alone would take tens of ns
XMPY1 y rstb_in vddio vddio sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPY2 y qb vddio vddio sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* sense PMOS: its length sets the trip (1.1u and 1.25u gave trips 0.10 to
* 0.14 V apart at every corner, first cut's block sweeps); 0.5u/1.2u puts the slow
* corner's -40 C trip 0.2 V under 2.7 V and the fast corner's 125 C trip
* 0.6 V above the comparators' 0.92 V
XMPS z y vddio vddio sg13_hv_pmos w=0.5u l=1.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* mirror load: the diode's size, gate on y: it sinks the diode's current
* while the sensor runs and holds z at vss while y sits at VDDIO. A load
* with its gate on VDDIO (first cut) tripped at 0.82 V at tt, 125 C, and at
* 0 V at ff, 125 C: its current falls with temperature while the sense
* PMOS's subthreshold current rises
XMNL z y vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
*
* ---- latch: vio_ok = NAND(qb, zb), qb = NAND(rstb_in, vio_ok) ----
* Lopsided on purpose: the devices that hold vio_ok high (XMPO1) and pull qb
* low (XMNQ2) are long and weak, those that hold vio_ok low and qb high strong.
* Under about 0.8 V of VDDIO hv gates have little gain and the hv PMOS are
* weaker than the NMOS; with equal sizes the latch sat near mid-rail there
* (vio_ok 0.35 V at 0.82 V of VDDIO, tt) and rst_hold's output with it, and
* the comparators fired. Setting needs only XMPO2 (strong), so the release
* is not slowed.
* zb = !z; small, z's load stays about 2 fF
XMPZ zb z vddio vddio sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNZ zb z vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* qb: high while det_rst is high or vio_ok low; XMPQ2 1u/0.4u against a
* 0.3u/3u pull-down, about 25 times its W/L
XMPQ1 qb rstb_in vddio vddio sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPQ2 qb vio_ok vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNQ1 qb rstb_in nq vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNQ2 nq vio_ok vss vss sg13_hv_nmos w=0.3u l=3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* vio_ok: drives one input of rst_hold's NAND3 (2u and 3u gates) and qb's
* gates, about 10 fF with wire. XMPO1, the hold, 0.3u/3u: it only has to beat
* leakage once the sensor has stopped
XMPO1 vio_ok qb vddio vddio sg13_hv_pmos w=0.3u l=3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPO2 vio_ok zb vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO1 vio_ok qb no vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO2 no zb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* estimated wire loads: a cell about 15 um x 10 um, each inner node a few um
XCW1 y vss cparasitic c=1f
XCW2 z vss cparasitic c=1f
XCW3 qb vss cparasitic c=1f
XCW4 zb vss cparasitic c=0.5f
.ends vddio_ok
