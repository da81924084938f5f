* nol_gen: non-overlapping phase generator for the detectors and comparators
* (the architecture plan, Blocks and ports). All VDDIO level, sg13_hv only.
* phi1 follows in high, phi2 follows in low; each phase may rise only after the
* other has fallen and passed a short delay chain (a gap of about 2 ns).
* cmp_clk is a separately buffered copy of phi1's set signal: high (comparator
* evaluates) only in phi1, rising at phi1's start. rst (high) is a third input of
* both set NORs, so it forces phi1 = phi2 = 0, phi1b = phi2b = 1 and cmp_clk = 0
* whatever in holds: every node is then a static CMOS level, no DC path (the
* design review, F5).
.subckt nol_gen vddio vss in rst phi1 phi1b phi2 phi2b cmp_clk
* input inverter: small, the level shifter's load stays a few fF
XI0P inb in vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XI0N inb in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* set NOR for phi1: x1 = !(inb | rst | d2); three series PMOS at 3x width
XA1P a1 inb vddio vddio sg13_hv_pmos w=1.5u l=0.4u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XA2P a2 rst a1 vddio sg13_hv_pmos w=1.5u l=0.4u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XA3P x1 d2 a2 vddio sg13_hv_pmos w=1.5u l=0.4u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XA1N x1 inb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XA2N x1 rst vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XA3N x1 d2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* set NOR for phi2: x2 = !(in | rst | d1)
XB1P b1 in vddio vddio sg13_hv_pmos w=1.5u l=0.4u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XB2P b2 rst b1 vddio sg13_hv_pmos w=1.5u l=0.4u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XB3P x2 d1 b2 vddio sg13_hv_pmos w=1.5u l=0.4u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XB1N x2 in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XB2N x2 rst vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XB3N x2 d1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* phase drivers: phi1b = !x1, phi1 = !phi1b. Load per line: two detectors' switch
* gates (2 x 1u x 0.45u hv) and about 100 um of wire, some 20 fF: 1u/2u is ample
XC1P phi1b x1 vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XC1N phi1b x1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XC2P phi1 phi1b vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XC2N phi1 phi1b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XE1P phi2b x2 vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XE1N phi2b x2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XE2P phi2 phi2b vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XE2N phi2 phi2b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* comparator clock: own two-stage buffer from x1, so its 40 to 50 fF (two
* StrongARM clock gates of 4u x 0.45u and wire) does not slow phi1
XK1P kb x1 vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XK1N kb x1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK2P cmp_clk kb vddio vddio sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XK2N cmp_clk kb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* delay lines, phi1 -> d1 and phi2 -> d2: two inverters each (0.6u/0.3u at
* l = 2.2u) set the non-overlap gap, taken from the driven phase so that the
* gap covers the drivers' own delay. With the set NOR and the phase drivers the
* gap is 1.3 ns at the fast corner (-40 C) and 3.0 ns at the slow corner
* (125 C) on benches/nol.sp (the architecture plan, Phases: about 2 ns at every
* corner), so phi1, the comparator's evaluation window, stays 22.2 to 23.8 ns
* of the 25 ns half period
XL11P l11 phi1 vddio vddio sg13_hv_pmos w=0.6u l=2.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL11N l11 phi1 vss vss sg13_hv_nmos w=0.3u l=2.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL12P d1 l11 vddio vddio sg13_hv_pmos w=0.6u l=2.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL12N d1 l11 vss vss sg13_hv_nmos w=0.3u l=2.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL21P l21 phi2 vddio vddio sg13_hv_pmos w=0.6u l=2.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL21N l21 phi2 vss vss sg13_hv_nmos w=0.3u l=2.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL22P d2 l21 vddio vddio sg13_hv_pmos w=0.6u l=2.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL22N d2 l21 vss vss sg13_hv_nmos w=0.3u l=2.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends nol_gen
