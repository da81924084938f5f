* leg_gate: core-side gating of the driver's legs (the architecture plan,
* Blocks and ports). pu_i = dout & pcode_i, pd_i = !dout & ncode_i,
* pu_main = dout, pd_main = !dout; all active high at core level, each driving
* one level shifter input (an lv inverter plus an hv NMOS gate, about 5 fF).
* Every output is a NAND2 (PMOS 1 um each, series NMOS 1 um each, about 1.5 fF
* an input) then an inverter (PMOS 1.5 um, NMOS 0.75 um) into the
* 5 fF shifter input and its wire. The main legs' NAND2 has its second
* input tied to vdd, so the main and trim legs of a side have the same gate
* depth and load, and the same delay. The pull-down side takes !dout from one
* shared inverter and so trails the pull-up side by that inverter. On the
* driver bench (dout from 200 ohm with a 0.2 ns edge) dout to pu_main is
* 106 ps and dout to pd_main 164 ps at tt (150 and 236 ps at the slow corner);
* break-before-make is made at VDDIO in the pre-drivers, not here.
* Codes are static while data moves (they latch once after reset).
.subckt leg_gate vdd vss dout ncode2 ncode1 ncode0 pcode2 pcode1 pcode0
+ pu_main pd_main pu2 pu1 pu0 pd2 pd1 pd0
* shared inverter doutb = !dout: drives four NAND2 inputs (about 6 fF), 2x the
* output inverter so that its extra delay stays small
XIP doutb dout vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XIN doutb dout vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* pu_main = dout (NAND2 with its second input tied to vdd)
XAumP1 n_um dout vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAumP2 n_um vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAumN1 n_um dout x_um vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAumN2 x_um vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBumP pu_main n_um vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XBumN pu_main n_um vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* pu2 = dout & pcode2
XAu2P1 n_u2 dout vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAu2P2 n_u2 pcode2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAu2N1 n_u2 dout x_u2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAu2N2 x_u2 pcode2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBu2P pu2 n_u2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XBu2N pu2 n_u2 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* pu1 = dout & pcode1
XAu1P1 n_u1 dout vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAu1P2 n_u1 pcode1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAu1N1 n_u1 dout x_u1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAu1N2 x_u1 pcode1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBu1P pu1 n_u1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XBu1N pu1 n_u1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* pu0 = dout & pcode0
XAu0P1 n_u0 dout vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAu0P2 n_u0 pcode0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAu0N1 n_u0 dout x_u0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAu0N2 x_u0 pcode0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBu0P pu0 n_u0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XBu0N pu0 n_u0 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* pd_main = !dout (NAND2 with its second input tied to vdd)
XAdmP1 n_dm doutb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAdmP2 n_dm vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAdmN1 n_dm doutb x_dm vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAdmN2 x_dm vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBdmP pd_main n_dm vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XBdmN pd_main n_dm vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* pd2 = !dout & ncode2
XAd2P1 n_d2 doutb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAd2P2 n_d2 ncode2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAd2N1 n_d2 doutb x_d2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAd2N2 x_d2 ncode2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBd2P pd2 n_d2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XBd2N pd2 n_d2 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* pd1 = !dout & ncode1
XAd1P1 n_d1 doutb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAd1P2 n_d1 ncode1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAd1N1 n_d1 doutb x_d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAd1N2 x_d1 ncode1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBd1P pd1 n_d1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XBd1N pd1 n_d1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* pd0 = !dout & ncode0
XAd0P1 n_d0 doutb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAd0P2 n_d0 ncode0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAd0N1 n_d0 doutb x_d0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XAd0N2 x_d0 ncode0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBd0P pd0 n_d0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XBd0N pd0 n_d0 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* estimated wire loads: doutb along four gates (about 20 um), and each output's
* route to its level shifter (about 30 um)
XCW0 doutb vss cparasitic c=2f
XCW1 pu_main vss cparasitic c=3f
XCW2 pd_main vss cparasitic c=3f
XCW3 pu2 vss cparasitic c=3f
XCW4 pu1 vss cparasitic c=3f
XCW5 pu0 vss cparasitic c=3f
XCW6 pd2 vss cparasitic c=3f
XCW7 pd1 vss cparasitic c=3f
XCW8 pd0 vss cparasitic c=3f
.ends leg_gate
