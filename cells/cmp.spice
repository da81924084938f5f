* cmp: clocked comparator on VDDIO with an SR latch that holds the decision
* while the comparator precharges (the architecture plan, Blocks and ports).
* clk high = evaluate, low = precharge. out = 1 when inp > inn at the
* evaluation. rst (high) clears the latch: out = 0.
*
* Two stages (a double-tail comparator), both clocked, neither with a static
* bias:
* - Stage 1 integrates: a current-limited PMOS tail (XMT) feeds the input
*   pair, and each side's current charges its node d1, d2 (reset to vss)
*   through a PMOS cascode whose gate is on vss. The pair runs near threshold
*   with its drains held by the cascodes, so the gain to d1 - d2 is about 20
*   (10 mV on a stage-2 input device moved the input offset by 0.37 to
*   0.56 mV at tt, slow and fast) and the input devices' gate charge moves
*   little (kickback).
* - Stage 2 is an NMOS latch whose input devices (XMI) take d1, d2: it starts
*   when d1, d2 pass Vthn and regenerates p, q (precharged high); one of them
*   falls.
* - As soon as p or q falls past its buffer's threshold, the tail switch
*   turns off and d1, d2 are reset (tg high): stage 1 draws no more charge
*   from VDDIO and its gates go back toward their precharge state.
* Offset (benches/cmp.sp on the extracted block, 20 mismatch samples at tt
* and at the slow corner, both ends of the input range): sigma 0.96 to
* 1.07 mV with the pair of 10u units, against 1.33 to 1.47 mV with 5u units;
* over 40 samples at tt, Vcm 0.6 V, doubling the pair's width took sigma from
* 1.34 to 0.97 mV, so the pair is about 1.3 mV of the 5u block's sigma and
* everything else about 0.3 mV (the note "cmp layout", offset attempts).
* Kickback: without compensation the pair's channel, overlaps and tail swing
* move a 1 pF input behind 10 kohm by 5.0 mV at the decision (slow corner, top
* of the range) to 16.8 mV (fast corner, Vcm 0.6 V), nearly all of it in the
* first 2 ns of evaluation. Two elements on each input give that charge back
* as clk rises: a PMOS copy (XMD) that is inverted in precharge and empties as
* clk rises, whose charge grows with VDDIO - Vcm as the pair's kick does, and
* a PMOS capacitor (XVC) on clkb whose charge does not depend on Vcm. Sizes
* from a least-worst fit over the five corners, both temperature ends and
* both ends of the input range, made on the extracted block (its wiring
* couples clkb and ctail to the inputs as well; the note "cmp: kickback at
* the decision"): with the pair of 10u units, XMD 2.2u and XVC 0.5u leave
* 2.11 mV at most in the fit (linear in the two widths) and 2.24 mV in the
* runs of the drawn sizes (fs, 125 C, Vcm 0.6 V); with 5u units the fit gave
* 2.03 mV (XMD 1.3u, XVC 1.1u). The rising and the falling decisions at one
* point differ by up to 3.4 mV, so no pair of sizes brings every decision
* under 1.7 mV.
* Input range: 0.6 V to VDDIO - 0.9 V (at the slow corner a 1 mV decision at
* Vcm = VDDIO - 0.9 V takes 43% of the evaluation window, at VDDIO - 0.8 V
* 49% hot and 67% cold). The pair's n-well is on vddio, so the tail's swing
* does not reach the gates through the depletion capacitance.
* Input capacitance (tt, clk held low), measured with the pair of 5u units:
* 62 fF at Vcm 0.6 V, 70 fF at 2.1 V; with the pair on it reached about 0.2
* to 0.25 pF. The 10u units double the pair's part (not measured again).
* No DC path in either clock state or after a decision: in precharge the tail
* switch is off and every node is a CMOS level; after a decision the tail is
* off, d1, d2 are held at vss and the side of p, q that fell rests at vss.
*
* Drawn by layout/draw.py (the architecture plan, Layout); its wiring comes
* from extraction, so the schematic carries no estimated wire loads.
* Ports: vddio vss clk rst inp inn out
.subckt cmp vddio vss clk rst inp inn out
* clock inverter: clkb drives the two compensation copies' drains and the two
* PMOS capacitors (about 20 fF with wire)
XMPCK clkb clk vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNCK clkb clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
*
* ---- stage 1 ----
* tail switch: 0.6u/1.5u, about 30 to 100 uA at its peak (slow to fast
* corner), so the pair runs near threshold (gain) and the decision at 1 mV
* still comes in 7.1 ns at the slow corner, Vcm 1.8 V (0.5u/2u took 9.4 ns
* there at 5 mV)
XMT tail tg vddio vddio sg13_hv_pmos w=0.6u l=1.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* input pair: 8 units of 10u x 1u a side, 80 um2 (hv PMOS Vth mismatch
* 4.5 mV um: 0.71 mV sigma for the pair by Vth alone; on the drawn block the
* 5u units of a first cut gave a 3-sigma offset of 4.5 to 4.7 mV, over the
* 4.2 mV row, and these 3.0 to 3.3 mV); separate units so that they can be
* drawn common-centroid with dummies, and so that each unit draws its own
* length mismatch (in the 5u cut, as one 40u device the whole side took one
* 3 nm length error: offset sigma 1.42 mV against 1.10 mV as units); L = 1u:
* at 40 um2 0.6u raised the overlap charge and 2u the channel charge (kick 14.9 and
* 15.4 mV against 13.3 mV, uncompensated, no cascode). n-well on vddio.
XM1A e1 inp tail vddio sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM1B e1 inp tail vddio sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM1C e1 inp tail vddio sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM1D e1 inp tail vddio sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM1E e1 inp tail vddio sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM1F e1 inp tail vddio sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM1G e1 inp tail vddio sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM1H e1 inp tail vddio sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM2A e2 inn tail vddio sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM2B e2 inn tail vddio sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM2C e2 inn tail vddio sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM2D e2 inn tail vddio sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM2E e2 inn tail vddio sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM2F e2 inn tail vddio sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM2G e2 inn tail vddio sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM2H e2 inn tail vddio sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* cascodes, gate on vss: hold e1, e2 near |Vthp| while d1, d2 rise by about
* 1 V, so the pair's drain overlap (7 fF a side) does not carry d's swing to
* the inputs (the kick fell from 13.3 to 6.9 mV at tt); 3u/0.5u keeps d's
* capacitance small (speed)
XK1 d1 vss e1 vddio sg13_hv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XK2 d2 vss e2 vddio sg13_hv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* d reset: on in precharge and again once stage 2 has decided (tg high)
XMR1 d1 tg vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR2 d2 tg vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
*
* ---- kickback compensation (the note "cmp: kickback at the decision") ----
* copies: 2.2u x 1u, source and n-well on ctail, drain on clkb. In precharge
* ctail and clkb are at VDDIO and the copy is inverted; as clk rises, clkb
* falls and ctail (released) drains through the copy to about Vcm + |Vth|, so
* the copy gives back Cox W L (VDDIO - Vcm - |Vth|), which follows the pair's
* kick over the input range
XMCT ctail clk vddio vddio sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD1 clkb inp ctail ctail sg13_hv_pmos w=2.2u l=1u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u
XMD2 clkb inn ctail ctail sg13_hv_pmos w=2.2u l=1u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u
* PMOS capacitors, gate on clkb, source, drain and n-well on the input (a well
* of its own): accumulated in precharge, inverted in evaluation, so the charge
* they give back as clkb falls, Cox W L (VDDIO - |Vth| - Vfb), does not depend
* on Vcm
XVC1 inp clkb inp inp sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XVC2 inn clkb inn inn sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
*
* ---- stage 2: NMOS latch on d1, d2 ----
* inputs 2u x 1u: their 7 mV Vth sigma is divided by stage 1's gain (about
* 20): 0.4 mV at the input
XMI1 m1 d1 vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMI2 m2 d2 vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* cross-coupled NMOS and PMOS: small, their offset is divided by both stages
XMN1 p q m1 vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN2 q p m2 vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP1 p q vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP2 q p vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* precharge of p, q to VDDIO. m1, m2 need no switch of their own: with p, q
* high in precharge, XMN1, XMN2 charge them to about VDDIO - Vthn (without
* switches the hysteresis, on a ramp of 0.5 mV a cycle, was 0.95 mV with the
* quantisation); switches of their own (0.5u PMOS) pushed these small nodes
* 0.4 V above VDDIO as clk rose
XRP1 p clk vddio vddio sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRP2 q clk vddio vddio sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* buffers: p and q each see one equal inverter and nothing else, whose input
* is in the same state at every evaluation (a latch input there held the last
* decision and gave 3 mV of hysteresis)
XIP1 pb p vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIN1 pb p vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIP2 qb q vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIN2 qb q vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* tail control: y = NOR(pb, qb) (high until a side has decided),
* tg = NAND(clk, y) (low only while evaluating and undecided)
XYP1 y1 pb vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XYP2 y qb y1 vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XYN1 y pb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XYN2 y qb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XGP1 tg clk vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XGP2 tg y vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XGN1 tg clk g2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XGN2 g2 y vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
*
* ---- SR latch of hv NORs: out = NOR(pb, rs, outb), outb = NOR(qb, out) ----
* q falling (inp > inn) sets out, p falling or rst clears it. rst is buffered
* by two small inverters (rs = rst), so the reset line sees one small gate
* whose drain does not move with out
XRSP1 rsb rst vddio vddio sg13_hv_pmos w=0.6u l=0.4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRSN1 rsb rst vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRSP2 rs rsb vddio vddio sg13_hv_pmos w=0.6u l=0.4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRSN2 rs rsb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XLP1 l1 pb vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLP2 l2 rs l1 vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLP3 out outb l2 vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLN1 out pb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XLN2 out rs vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XLN3 out outb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XKP1 k1 qb vddio vddio sg13_hv_pmos w=1.5u l=0.4u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XKP2 outb out k1 vddio sg13_hv_pmos w=1.5u l=0.4u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XKN1 outb qb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XKN2 outb out vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends cmp
