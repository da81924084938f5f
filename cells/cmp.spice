* cmp: clocked StrongARM comparator on VDDIO with an SR latch that holds the
* decision while the StrongARM precharges (the architecture plan, Blocks and
* ports). clk high = evaluate, low = precharge. out = 1 when inp > inn at the
* evaluation. rst (high) clears the latch: out = 0.
*
* Input pair: sg13_hv_pmos. The inputs (a detector output against its
* reference) sit between about 0.6 V and A = VDDIO - 2 Vth, so VDDIO - Vcm is
* never less than 2 Vth: a PMOS pair still has about one Vth of overdrive at
* the top, where an NMOS pair would be off at 0.6 V (hv Vthn 0.55 to 0.69 V,
* ff to ss at -40 C, 100 nA/um). The pair's n-well sits on its common source,
* so the top of the range carries no body effect. Measured range: 0.6 V to
* about VDDIO - 0.9 V (ss, -40 C, VDDIO 3.0 V: 2.1 V decides in 8.6 ns).
* Precharge pulls every internal node to vss; in evaluation the outputs rise
* from vss and the cross-coupled pair regenerates. Neither state leaves a
* DC path: precharge has the tail off, and after the decision the low side's
* NMOS holds its node at vss while the high side's NMOS is off.
*
* Ports: vddio vss clk rst inp inn out
.subckt cmp vddio vss clk rst inp inn out
* clock and reset inverters: clkb drives the tail, the four precharge switches
* and the two compensation copies (about 50 fF), rstb the latch
XMPCK clkb clk vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNCK clkb clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPRS rstb rst vddio vddio sg13_hv_pmos w=0.6u l=0.4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNRS rstb rst vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* tail switch: on in evaluation; 4u/0.4u gives some hundreds of uA peak, so
* the decision comes in about a ns even at ss cold
XMT tail clkb vddio vddio sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* input pair: 4u x 0.75u = 3 um2 each (offset budget, the architecture plan,
* Technique and budgets); L above minimum for matching; body on the source
XM1 x1 inp tail tail sg13_hv_pmos w=4u l=0.75u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2 x2 inn tail tail sg13_hv_pmos w=4u l=0.75u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* charge compensation: a copy of each input device, its source and drain on
* clkb. It is inverted in precharge, when the pair is off, and off in
* evaluation, when the pair is on, so each input's gate charge stays nearly
* constant and the common-mode kick on the detector's capacitor cancels
XMD1 clkb inp clkb vddio sg13_hv_pmos w=4u l=0.75u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMD2 clkb inn clkb vddio sg13_hv_pmos w=4u l=0.75u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* cross-coupled PMOS: half the pair's width; L at twice minimum (1.6 um2),
* for matching
XM3 o1 o2 x1 vddio sg13_hv_pmos w=2u l=0.8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM4 o2 o1 x2 vddio sg13_hv_pmos w=2u l=0.8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* cross-coupled NMOS: regenerate once the outputs pass Vthn; 1.5u/0.9u
* (1.35 um2) for matching, 25 ns of evaluation leaves room for the speed
XM5 o1 o2 vss vss sg13_hv_nmos w=1.5u l=0.9u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM6 o2 o1 vss vss sg13_hv_nmos w=1.5u l=0.9u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* precharge switches to vss: near-minimum, 25 ns of precharge is long
XMR1 x1 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR2 x2 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR3 o1 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR4 o2 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output inverters: equal loads on o1 and o2, and active-low set and reset.
* Strong PMOS puts the threshold near VDDIO/2, well above the common-mode
* level (about Vthn) that o1 and o2 reach together before they split
XMPI1 rb o1 vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI1 rb o1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPI2 sb o2 vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI2 sb o2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* SR latch of two hv NANDs: out = NAND(sb, outb); outb = NAND(rb, out, rstb)
XMPA1 out sb vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPA2 out outb vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNA1 out sb na vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNA2 na outb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPB1 outb rb vddio vddio sg13_hv_pmos w=0.6u l=0.4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPB2 outb out vddio vddio sg13_hv_pmos w=0.6u l=0.4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPB3 outb rstb vddio vddio sg13_hv_pmos w=0.6u l=0.4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNB1 outb rb nb1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNB2 nb1 out nb2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNB3 nb2 rstb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* estimated wire loads (compact cell, about 10 to 20 um runs)
XCW1 o1 vss cparasitic c=1f
XCW2 o2 vss cparasitic c=1f
XCW3 clkb vss cparasitic c=2f
XCW4 tail vss cparasitic c=1f
XCW5 out vss cparasitic c=2f
.ends cmp
