* det_n: NMOS threshold detector (the architecture plan, Blocks and ports).
* Two diode-connected sg13_hv_nmos from vddio (bodies at vss, so the upper one
* carries the larger body effect) charge Cp toward A = VDDIO - 2Vthn on phi1;
* phi2 shares Cp onto Co, so each share moves vn by a = Cp/(Cp+Co) of (A - vn).
* rst (VDDIO level, high = reset) holds Cp and Co at vss; nol_gen holds both
* phases off meanwhile, so reset draws no DC current.
* Capacitors are 10.5u x 10.5u cmim units (about 165 fF each at typical) so that
* Cp and Co can be drawn as one common-centroid array: Cp 2 units, Co 9 units.
.subckt det_n vddio vss phi1 phi1b phi2 phi2b rst vn
* diode pair: 4u x 1u each: area 4 um2 for Vth matching, L = 1u for little DIBL;
* W/L = 4 charges Cp close to its end level in one phi1 (2u x 2u left a share
* fraction of 0.14 where 0.18 was drawn)
XD1 dm vddio vddio vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XD2 dt dm dm vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* phi1 gate, diodes to Cp: 1u hv pair, about 3 kohm at Cp's level, small charge injection
XS1N dt phi1 cp vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1P dt phi1b cp vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* phi2 gate, Cp onto Co: same size; Cp and Co in series settle in about 1 ns of a 22 ns phase
XS2N cp phi2 vn vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2P cp phi2b vn vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* reset switches: narrow and at minimum length; off-leakage at 125 C moves vn
* by well under 1 mV in a count
XR1 cp rst vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XR2 vn rst vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* Cp: 2 units, 330 fF; a = 2/11 = 0.18 with Co, 0.17 after parasitics and the
* diodes' finite charge (the count table's choice)
XCP1 cp vss cap_cmim w=10.5u l=10.5u
XCP2 cp vss cap_cmim w=10.5u l=10.5u
* Co: 9 units, 1.49 pF; comparator kickback (a few fC) moves vn by a few mV,
* under a tenth of the last step
XCO1 vn vss cap_cmim w=10.5u l=10.5u
XCO2 vn vss cap_cmim w=10.5u l=10.5u
XCO3 vn vss cap_cmim w=10.5u l=10.5u
XCO4 vn vss cap_cmim w=10.5u l=10.5u
XCO5 vn vss cap_cmim w=10.5u l=10.5u
XCO6 vn vss cap_cmim w=10.5u l=10.5u
XCO7 vn vss cap_cmim w=10.5u l=10.5u
XCO8 vn vss cap_cmim w=10.5u l=10.5u
XCO9 vn vss cap_cmim w=10.5u l=10.5u
* wire loads (est.): diode-to-switch 10 um, Cp array routing 30 um, Co array
* and the run to the comparator 80 um, at about 0.1 fF/um
XCW1 dt vss cparasitic c=1f
XCW2 cp vss cparasitic c=3f
XCW3 vn vss cparasitic c=8f
.ends det_n
