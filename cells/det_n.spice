* det_n: NMOS threshold detector (the architecture plan, Blocks and ports).
* Two diode-connected sg13_hv_nmos from vddio (bodies at vss, so the upper one
* carries the larger body effect) charge Cp toward A = VDDIO - 2Vthn on phi1;
* phi2 shares Cp onto Co, so each share moves vn by a = Cp/(Cp+Co) of (A - vn).
* rst (VDDIO level, high = reset) holds Cp and Co at vss; nol_gen holds both
* phases off meanwhile, so reset draws no DC current.
* Sizes are attempt 2 of the count table (doc/notes/r1-sf-fs.md): a share
* fraction near 0.28 with the reference law VREFN = 1.094 V + 0.62 (VDDIO - 3.3 V)
* + 0.8 mV/K (T - 27 C) puts tt near 7.3 counts, where the process moves the
* count most per volt of A while the slow corner still counts 11 at most.
* Capacitors are 10.5u x 10.5u cmim units (about 165 fF each at typical), so
* Cp and Co are drawn as one common-centroid array: Cp 4 units, Co 10 units.
* Drawn by layout/draw.py (the architecture plan, Layout); its wiring comes
* from extraction, so the schematic carries no estimated wire loads.
.subckt det_n vddio vss phi1 phi1b phi2 phi2b rst vn
* diode pair: 8u x 1u each, two fingers of 4u: W/L = 8 charges Cp (660 fF) to
* within subthreshold of its end level in one 22 ns phi1, so A follows Vth more
* than the MIM corner; 8 um2 each for Vth matching; L = 1u for little DIBL
XD1 dm vddio vddio vss sg13_hv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XD2 dt dm dm vss sg13_hv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
* phi1 gate, diodes to Cp: 1u hv pair, a few kohm, small charge injection
XS1N dt phi1 cp vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1P dt phi1b cp vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* phi2 gate, Cp onto Co: same size; Cp and Co in series settle in about 1.5 ns
* of a 22 ns phase
XS2N cp phi2 vn vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2P cp phi2b vn vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* reset switches: narrow and at minimum length; off-leakage at 125 C moves the
* output by well under 1 mV in a count
XR1 cp rst vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XR2 vn rst vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* Cp: 4 units, 660 fF; a = 4/14 = 0.29 with Co, lower once
* the comparator's input and the wiring load the output
XCP1 cp vss cap_cmim w=10.5u l=10.5u
XCP2 cp vss cap_cmim w=10.5u l=10.5u
XCP3 cp vss cap_cmim w=10.5u l=10.5u
XCP4 cp vss cap_cmim w=10.5u l=10.5u
* Co: 10 units, 1.65 pF; the comparator's kick at its decision (about
* a fC) moves the output by under a mV
XCO1 vn vss cap_cmim w=10.5u l=10.5u
XCO2 vn vss cap_cmim w=10.5u l=10.5u
XCO3 vn vss cap_cmim w=10.5u l=10.5u
XCO4 vn vss cap_cmim w=10.5u l=10.5u
XCO5 vn vss cap_cmim w=10.5u l=10.5u
XCO6 vn vss cap_cmim w=10.5u l=10.5u
XCO7 vn vss cap_cmim w=10.5u l=10.5u
XCO8 vn vss cap_cmim w=10.5u l=10.5u
XCO9 vn vss cap_cmim w=10.5u l=10.5u
XCO10 vn vss cap_cmim w=10.5u l=10.5u
.ends det_n
