* supply_ok: VDDIO-side detector of the core supply (the architecture plan,
* Blocks and ports; the design review, F6). vdd_ok (VDDIO level) is low while
* VDD is absent or low, so every pre-driver stays off and the detectors stay
* in reset; it does not depend on what the level shifters hold.
* An hv NMOS with its gate on vdd pulls the sense node down against two PMOS
* pull-ups: a strong one, on only while vdd_ok is low (it sets the rising
* trip), and a weak always-on one (it sets the falling trip and restores the
* node when VDD goes). With both supplies up only the weak one conducts; it is
* a stack of long, narrow hv PMOS with the gate on vdd, so it carries tens of
* nA. The rising trip is a ratio fight like the one inside lvl_up, between an
* hv NMOS with VDD on its gate and an hv PMOS with VDDIO on its gate, made far
* less favourable to the NMOS, so it tracks the VDD at which lvl_up starts to
* follow and stays above it.
*
* Ports: vdd vddio vss vdd_ok
.subckt supply_ok vdd vddio vss vdd_ok
* sense NMOS: 1u/2u, long, so that it needs VDD well above Vth to win
XMN1 sn vdd vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* strong pull-up, on while vdd_ok is low (n1 low): 0.3u/13u carries about
* 2 uA at tt, which the 1u/2u NMOS sinks at VDD near 0.9 V
XMPS sn n1 vddio vddio sg13_hv_pmos w=0.3u l=13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* weak pull-up: sixteen 0.3u x 10u hv PMOS in series (0.3u/160u), gate on
* vdd: 0.06 to 0.15 uA with both supplies up (the whole static current)
XMPW1 sn vdd w1 vddio sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPW2 w1 vdd w2 vddio sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPW3 w2 vdd w3 vddio sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPW4 w3 vdd w4 vddio sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPW5 w4 vdd w5 vddio sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPW6 w5 vdd w6 vddio sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPW7 w6 vdd w7 vddio sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPW8 w7 vdd w8 vddio sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPW9 w8 vdd w9 vddio sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPW10 w9 vdd w10 vddio sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPW11 w10 vdd w11 vddio sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPW12 w11 vdd w12 vddio sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPW13 w12 vdd w13 vddio sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPW14 w13 vdd w14 vddio sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPW15 w14 vdd w15 vddio sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPW16 w15 vdd vddio vddio sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* power-up: a fast VDDIO ramp must not find sn low and n1 high (a vdd_ok
* glitch with VDD absent), and the weak pull-up alone is too slow to follow
* it. An hv PMOS gate capacitor (4u x 4u, about 80 fF, four times what sn
* has to vss) ties sn to vddio and an hv NMOS one (2u x 2u, about 20 fF) ties
* n1 to vss, so the ramp carries sn up and holds n1 down until the strong
* pull-up takes over
XCP1 vddio sn vddio vddio sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCN1 vss n1 vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* first inverter: long devices, since sn moves as slowly as VDD does
XMP1 n1 sn vddio vddio sg13_hv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN2 n1 sn vss vss sg13_hv_nmos w=0.6u l=2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* two more inverters square the edge and drive every pre-driver's enable
* and rst_hold (about 100 fF of gate and wire)
XMP2 n2 n1 vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN3 n2 n1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP3 vdd_ok n2 vddio vddio sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN4 vdd_ok n2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* estimated wire loads: the sense node runs along the 160 um stack (about
* 5 fF); n1 and n2 are short (1 fF)
XCW1 sn vss cparasitic c=5f
XCW2 n1 vss cparasitic c=1f
XCW3 n2 vss cparasitic c=1f
.ends supply_ok
