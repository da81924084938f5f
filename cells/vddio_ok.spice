* vddio_ok: VDDIO-good condition on the monitor's reset (the design review
* of the built circuit, B5; the architecture plan, Blocks and ports: the
* detectors and comparators are reset while det_rst is high or VDD absent).
* vio_ok (VDDIO level) is low until VDDIO has been seen above about 1.5 to
* 2.5 V (every corner, -40 to 125 C) since the last det_rst; rst_hold keeps
* the detectors, comparators and phases in reset while it is low. Below about
* 0.9 V of VDDIO no reset clears the comparators' SR latches and they show the
* state they powered up in (the note "VDDIO-good condition on the monitor's
* reset"); with det_rst released there the logic then latched codes that
* measure nothing, with miss low.
*
* A sample, not a monitor: the sensor runs from det_rst's release until it
* has seen VDDIO good (about 1 to 2.5 ns at 3.0 to 3.6 V), then vio_ok latches
* high and the sensor stops; det_rst high clears the latch. Nothing draws
* current while det_rst is high (reset, idle after done), nor once vio_ok is
* latched (a clock stopped mid-count), only while VDDIO stays below the trip
* with det_rst low, which the datasheet forbids.
* The not-good state needs no working circuit: with the sensor stopped or
* VDDIO under a threshold voltage, y sits at VDDIO, the sense PMOS is off and
* z is low, so vio_ok cannot rise on its own while VDDIO is too low to
* reset anything.
*
* Sensor: a ratio fight between an hv PMOS (XMPS, gate y) and an hv NMOS
* (XMNL) that mirrors the current of an NMOS diode (XMND) fed from VDDIO by a
* long PMOS (XMPR). y stays near VDDIO until VDDIO passes Vthn, then clamps at
* the diode's Vgs; XMPS wins, z rises, once VDDIO - y exceeds the PMOS's Vsg
* at the mirrored current, so the trip is about Vgs(n) + Vsg(p). Both run near
* the kit's zero-temperature-coefficient current densities there (about 4 and
* 6 uA a square at 27 C), which keeps the trip's temperature slope near
* 3 mV/K.
*
* Ports: vddio vss rstb_in vio_ok. rstb_in is lvl_up's outb of det_rst (high
* while det_rst is low).
.subckt vddio_ok vddio vss rstb_in vio_ok
* ---- sensor: runs while rstb_in is high and vio_ok not latched (qb high) ----
* feed: 0.3u/4u, gate on vss, always on: the bottom switches alone stop
* the current, and a switch here (first cut: gated by vio_ok) fed y less as
* vio_ok rose, which favoured vio_ok rising (the note on vddio_ok); about 4 uA at the trip (VDDIO about 2 V at
* 27 C) and 16 uA at 3.6 V; shorter fed y faster but moved the trip's
* current density away from the zero-coefficient point
XMPR y vss vddio vddio sg13_hv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* diode: 0.5u/0.5u, about 8 uA a square at the trip; y falls from VDDIO to
* its clamp in under 1 ns at the start of a sample
XMND y y s1 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* bottom switches: rstb_in high and qb high (not latched); 1u, so that their
* drop (a few tens of mV) stays small beside the diode's Vgs
XMNS1 s1 rstb_in s2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNS2 s2 qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* y held at VDDIO while the sensor is stopped (XMPS off, no current); XMPR
* alone would take tens of ns
XMPY1 y rstb_in vddio vddio sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPY2 y qb vddio vddio sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* sense PMOS: 0.5u/1.2u sets the trip (1.1u: 0.12 V lower, 1.25u: 0.04 V
* higher at every corner)
XMPS z y vddio vddio sg13_hv_pmos w=0.5u l=1.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* mirror load: the diode's size, gate on y: it sinks the diode's current
* while the sensor runs and holds z at vss while y sits at VDDIO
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
* 0.3u/3u pull-down, about 30 times its W/L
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
