* vio_div: capacitive divider of VDDIO for the VDDIO comparison (the design
* review, E1: one clocked comparison of VDDIO that adds one code step to both
* trim codes when VDDIO is under 3.25 V). All VDDIO domain, sg13_hv devices.
*
* While rst is high (the monitor's VDDIO-domain reset rst_d: reset and idle)
* the top plate of C1 (node top) sits at vss and the middle node vdiv is held
* at vss by XSW. When rst falls, XSW opens at once (its gate is rst itself)
* and top rises to VDDIO only after an inverter chain's delay, so the switch
* is off before the step arrives; vdiv then floats at
*   vdiv = VDDIO x C1 / (C1 + C2 + Cpar)
* (charge conservation; Cpar: the comparator's input, XSW's junction, wire)
* and follows VDDIO while rst stays low. When rst rises, XSW closes first and
* top falls after the chain's delay through XN3, with XSW carrying the top
* plate's coupled current (vdiv a little under vss meanwhile); both are
* back at vss well within a 100 ns reset, so that the next release reads the
* same ratio (row vio_rearm). No static current in either state: every node
* is a CMOS level or a floating plate.
*
* Ratio: C1 8 units, C2 15 units (cmim 10.5u x 10.5u, about 165 fF each at
* typical, as in det_n and det_p): 8/23 = 0.348 without Cpar, 0.3363 at tt
* with the comparator's input (bench viocmp: Cpar about 0.13 pF), so vdiv is near 1.1 V at VDDIO 3.25 V, in the
* comparator's known-good input range (0.9 to 1.4 V; the note "cmp: top of the
* input common-mode range"). 23 units, about 3.8 pF: the comparator's input
* (about 0.1 pF, most of Cpar) is a few percent of the total, so the MIM
* corner (+-10%) and the input's own spread move the ratio by a few tenths of
* a percent (trip 3.240 to 3.269 V over the corners with XSW and XN3 as now,
* 3.236 to 3.263 V before; bench viocmp); its kick at the decision (about 2 fC) moves vdiv by about
* 0.5 mV.
* Plates: vdiv is on both capacitors' top plates (TopMetal1, PLUS), which
* see little substrate; C1's bottom plate (Metal5, MINUS, with the larger
* substrate parasitic) is the driven node top, where a parasitic costs only
* drive.
*
* Ports: vddio vss rst vdiv
.subckt vio_div vddio vss rst vdiv
* ---- release switch ----
* XSW: 2u/0.45u hv NMOS, gate on rst. About 1 kohm on: it holds vdiv within
* about 0.15 V of vss against XN3's discharge of C1 (est. 150 uA) and brings
* it back in a few ns (3.8 pF); its channel charge (about 6 fC, half of it
* onto vdiv as it opens) moves vdiv by under 1 mV, a constant that vio_beta
* includes. Off at vdiv about 1.1 V its leakage (drain junction and
* subthreshold) and the comparator's clocking drift vdiv by under 0.1 mV over
* 2 us at every corner, -40 and 125 C (bench viocmp). It was 0.5u/0.45u, a
* few kohm, beside an XN3 of 0.3u/1u: see XN3.
XSW vdiv rst vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
*
* ---- top-plate driver: top = NOT rst, delayed ----
* XP1/XN1: a small inverter, rst's only other load beside XSW
XP1 a rst vddio vddio sg13_hv_pmos w=0.6u l=0.4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XN1 a rst vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* XP2/XN2: the delay: a long NMOS (0.3u/2u) pulls b down slowly after rst
* falls, so top starts to rise about 1 ns or more after rst (fast corner
* shortest) while XSW is off within about 0.1 ns of rst's fall
XP2 b a vddio vddio sg13_hv_pmos w=0.6u l=0.4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XN2 b a vss vss sg13_hv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* XP3: drives C1 (about 1.3 pF) to VDDIO in a few ns (the count starts
* about 100 ns after the release), then holds it there with no current.
* XN3: 0.6u/0.45u: top falls from VDDIO within a 100 ns reset at every
* corner and temperature end, with XSW (already on) holding vdiv near vss
* against C1's coupled current. It was 0.3u/1u, slow on purpose so that
* XSW's few kohm held vdiv within mV; top then took over 130 ns to fall, and
* after a 100 ns reset (the monitor bench's reset mid-count) the divider
* read 43 mV (tt, 125 C) to 76 mV (slow, 125 C) low at 3.3 V: the whole
* circuit took the VDDIO step there (the design review, E6)
XP3 top b vddio vddio sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XN3 top b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
*
* ---- C1: 8 units, top plate to vdiv, bottom plate on the driven node top ----
XC1A vdiv top cap_cmim w=10.5u l=10.5u
XC1B vdiv top cap_cmim w=10.5u l=10.5u
XC1C vdiv top cap_cmim w=10.5u l=10.5u
XC1D vdiv top cap_cmim w=10.5u l=10.5u
XC1E vdiv top cap_cmim w=10.5u l=10.5u
XC1F vdiv top cap_cmim w=10.5u l=10.5u
XC1G vdiv top cap_cmim w=10.5u l=10.5u
XC1H vdiv top cap_cmim w=10.5u l=10.5u
* ---- C2: 15 units, top plate to vdiv, bottom plate on vss ----
XC2A vdiv vss cap_cmim w=10.5u l=10.5u
XC2B vdiv vss cap_cmim w=10.5u l=10.5u
XC2C vdiv vss cap_cmim w=10.5u l=10.5u
XC2D vdiv vss cap_cmim w=10.5u l=10.5u
XC2E vdiv vss cap_cmim w=10.5u l=10.5u
XC2F vdiv vss cap_cmim w=10.5u l=10.5u
XC2G vdiv vss cap_cmim w=10.5u l=10.5u
XC2H vdiv vss cap_cmim w=10.5u l=10.5u
XC2I vdiv vss cap_cmim w=10.5u l=10.5u
XC2J vdiv vss cap_cmim w=10.5u l=10.5u
XC2K vdiv vss cap_cmim w=10.5u l=10.5u
XC2L vdiv vss cap_cmim w=10.5u l=10.5u
XC2M vdiv vss cap_cmim w=10.5u l=10.5u
XC2N vdiv vss cap_cmim w=10.5u l=10.5u
XC2O vdiv vss cap_cmim w=10.5u l=10.5u
.ends vio_div
