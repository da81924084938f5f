* det_p: PMOS threshold detector (the architecture plan, Blocks and ports).
* Two diode-connected sg13_hv_pmos from vddio, both n-wells at vddio so the
* lower one carries body effect as det_n's upper one does (the design review,
* F2), charge Cp up toward A = VDDIO - 2|Vthp| on phi1; phi2 shares Cp onto Co,
* so vp rises by a = Cp/(Cp+Co) of (A - vp) each share. rst (VDDIO level, high =
* reset) holds Cp and Co at vss; nol_gen holds both phases off meanwhile.
* Capacitors are 10.5u x 10.5u cmim units (about 165 fF each at typical):
* Cp 1 unit, Co 7 units, one common-centroid array.
.subckt det_p vddio vss phi1 phi1b phi2 phi2b rst vp
* diode pair: 10u x 1u each: the hv PMOS needs W/L = 10 to charge Cp close to
* its end level in one phi1 (2u x 2u left a share fraction of 0.05 where 0.10
* was drawn); area 10 um2 for Vth matching, L = 1u for little DIBL
XD1 dm dm vddio vddio sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XD2 dt dt dm vddio sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* phi1 gate, diodes to Cp: 1u hv pair, small charge injection
XS1N dt phi1 cp vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1P dt phi1b cp vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* phi2 gate, Cp onto Co
XS2N cp phi2 vp vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2P cp phi2b vp vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* reset switches: narrow, minimum length
XR1 cp rst vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XR2 vp rst vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* Cp: 1 unit, 165 fF; a = 1/8 with Co, 0.12 after parasitics and the diodes'
* finite charge (the count table's choice for det_p)
XCP1 cp vss cap_cmim w=10.5u l=10.5u
* Co: 7 units, 1.16 pF; kickback of a few fC moves vp by a few mV
XCO1 vp vss cap_cmim w=10.5u l=10.5u
XCO2 vp vss cap_cmim w=10.5u l=10.5u
XCO3 vp vss cap_cmim w=10.5u l=10.5u
XCO4 vp vss cap_cmim w=10.5u l=10.5u
XCO5 vp vss cap_cmim w=10.5u l=10.5u
XCO6 vp vss cap_cmim w=10.5u l=10.5u
XCO7 vp vss cap_cmim w=10.5u l=10.5u
* wire loads (est.): diode-to-switch 10 um, Cp routing 20 um, Co array and the
* run to the comparator 80 um, at about 0.1 fF/um
XCW1 dt vss cparasitic c=1f
XCW2 cp vss cparasitic c=2f
XCW3 vp vss cparasitic c=8f
.ends det_p
