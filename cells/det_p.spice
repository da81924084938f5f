* det_p: PMOS threshold detector (the architecture plan, Blocks and ports).
* Two diode-connected sg13_hv_pmos from vddio, both n-wells at vddio so the
* lower one carries body effect as det_n's upper one does (the design review,
* F2), charge Cp up toward A = VDDIO - 2|Vthp| on phi1; phi2 shares Cp onto Co,
* so vp rises by a = Cp/(Cp+Co) of (A - vp) each share. rst (VDDIO level, high =
* reset) holds Cp and Co at vss; nol_gen holds both phases off meanwhile.
* Sizes are attempt 2 of the count table (doc/notes/r1-sf-fs.md): a share
* fraction near 0.25 with the reference law VREFP = 1.3825 V + 0.77 (VDDIO - 3.3 V)
* + 2.2 mV/K (T - 27 C) puts tt near 7.5 counts, where the process moves the
* count most per volt of A while the slow corner still counts 12 at most.
* Capacitors are 10.5u x 10.5u cmim units (about 165 fF each at typical):
* Cp 3 units, Co 9 units, one common-centroid array.
* Drawn by layout/draw.py (the architecture plan, Layout); its wiring comes
* from extraction, so the schematic carries no estimated wire loads.
.subckt det_p vddio vss phi1 phi1b phi2 phi2b rst vp
* diode pair: 30u x 1u each, six fingers of 5u: the hv PMOS carries about a
* third of the NMOS current per um, so W/L = 30 charges Cp (495 fF) as far in
* one phi1 as det_n's pair does; 30 um2 each for Vth matching; L = 1u
XD1 dm dm vddio vddio sg13_hv_pmos w=30u l=1u ng=6 ad=5.1p as=6.8p pd=32.04u ps=42.72u
XD2 dt dt dm vddio sg13_hv_pmos w=30u l=1u ng=6 ad=5.1p as=6.8p pd=32.04u ps=42.72u
* phi1 gate, diodes to Cp: 1u hv pair, a few kohm, small charge injection
XS1N dt phi1 cp vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1P dt phi1b cp vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* phi2 gate, Cp onto Co: same size; Cp and Co in series settle in about 1.5 ns
* of a 22 ns phase
XS2N cp phi2 vp vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2P cp phi2b vp vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* reset switches: narrow and at minimum length; off-leakage at 125 C moves the
* output by well under 1 mV in a count
XR1 cp rst vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XR2 vp rst vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* Cp: 3 units, 495 fF; a = 3/12 = 0.25 with Co, lower once
* the comparator's input and the wiring load the output
XCP1 cp vss cap_cmim w=10.5u l=10.5u
XCP2 cp vss cap_cmim w=10.5u l=10.5u
XCP3 cp vss cap_cmim w=10.5u l=10.5u
* Co: 9 units, 1.49 pF; the comparator's kick at its decision (about
* a fC) moves the output by under a mV
XCO1 vp vss cap_cmim w=10.5u l=10.5u
XCO2 vp vss cap_cmim w=10.5u l=10.5u
XCO3 vp vss cap_cmim w=10.5u l=10.5u
XCO4 vp vss cap_cmim w=10.5u l=10.5u
XCO5 vp vss cap_cmim w=10.5u l=10.5u
XCO6 vp vss cap_cmim w=10.5u l=10.5u
XCO7 vp vss cap_cmim w=10.5u l=10.5u
XCO8 vp vss cap_cmim w=10.5u l=10.5u
XCO9 vp vss cap_cmim w=10.5u l=10.5u
.ends det_p
