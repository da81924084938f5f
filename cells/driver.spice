* driver: the output driver (the architecture plan, Block diagram). A parent:
* it only wires leaves. leg_gate decodes DOUT and the codes in the core; one
* level shifter a leg takes each leg to VDDIO; one pre-driver a leg weight and
* side (en = vdd_ok holds every leg off while VDD is absent) drives the output
* stage. Pre-drivers and output stage sit on the I/O ground vssio.
.subckt driver vdd vddio vss vssio dout ncode2 ncode1 ncode0 pcode2 pcode1 pcode0 vdd_ok pad
Xlg vdd vss dout ncode2 ncode1 ncode0 pcode2 pcode1 pcode0 pu_main pd_main pu2 pu1 pu0 pd2 pd1 pd0 leg_gate
Xlpm vdd vddio vss pu_main upm upmb lvl_up
Xlp2 vdd vddio vss pu2 up2 up2b lvl_up
Xlp1 vdd vddio vss pu1 up1 up1b lvl_up
Xlp0 vdd vddio vss pu0 up0 up0b lvl_up
Xlnm vdd vddio vss pd_main dnm dnmb lvl_up
Xln2 vdd vddio vss pd2 dn2 dn2b lvl_up
Xln1 vdd vddio vss pd1 dn1 dn1b lvl_up
Xln0 vdd vddio vss pd0 dn0 dn0b lvl_up
Xppm vddio vssio upm vdd_ok gp_main predrv_pm
Xpp4 vddio vssio up2 vdd_ok gp2 predrv_p4
Xpp2 vddio vssio up1 vdd_ok gp1 predrv_p2
Xpp1 vddio vssio up0 vdd_ok gp0 predrv_p1
Xpnm vddio vssio dnm vdd_ok gn_main predrv_nm
Xpn4 vddio vssio dn2 vdd_ok gn2 predrv_n4
Xpn2 vddio vssio dn1 vdd_ok gn1 predrv_n2
Xpn1 vddio vssio dn0 vdd_ok gn0 predrv_n1
Xout vddio vssio gp_main gp2 gp1 gp0 gn_main gn2 gn1 gn0 pad out_stage
* Wire loads, estimated: shifter outputs to pre-drivers (~30 um each, ~3 fF).
* The pad net's wire load is out_stage's own.
XCW1 upm vss cparasitic c=3f
XCW2 up2 vss cparasitic c=3f
XCW3 up1 vss cparasitic c=3f
XCW4 up0 vss cparasitic c=3f
XCW5 dnm vss cparasitic c=3f
XCW6 dn2 vss cparasitic c=3f
XCW7 dn1 vss cparasitic c=3f
XCW8 dn0 vss cparasitic c=3f
* Gate routes, estimated: each pre-driver's out to its gate line's feed at
* out_stage's left edge. The eight pre-drivers (16 to 21 um tall, 144 um in
* all) stack beside out_stage (49 um tall), so a route is about 50 um of
* Metal2 (~0.1 fF/um): 5 fF each. The drawn blocks carry their own wiring;
* these routes between them are not drawn.
XCW9 gp_main vssio cparasitic c=5f
XCW10 gp2 vssio cparasitic c=5f
XCW11 gp1 vssio cparasitic c=5f
XCW12 gp0 vssio cparasitic c=5f
XCW13 gn_main vssio cparasitic c=5f
XCW14 gn2 vssio cparasitic c=5f
XCW15 gn1 vssio cparasitic c=5f
XCW16 gn0 vssio cparasitic c=5f
.ends driver
