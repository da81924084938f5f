* lvl_up: core-level logic (0 to VDD) to VDDIO (the architecture plan, Blocks
* and ports). An lv inverter on vdd makes the complement; the two drive
* sg13_hv NMOS pull-downs against a cross-coupled sg13_hv PMOS pair on vddio.
* Each side is buffered by an hv inverter: out = in at VDDIO level, outb its
* complement.
* Worst case: ss, -40 C, VDD 1.08 V, VDDIO 3.6 V (hv Vthn about 0.69 V, so the
* pull-downs have under 0.4 V of overdrive while the PMOS have 3.6 V). The
* pull-downs are therefore wide and the cross-coupled PMOS narrow, so that
* they lose the fight at that corner. The same ratio sets the VDD at which the
* shifter starts to follow its input, which the supply detector's trip must
* exceed.
* Duty: a falling input has to pull its node down and then wait for the weak
* PMOS to raise the other one; a rising input only pulls down. The true side
* is therefore driven through two lv inverters and the complement side through
* one, which moves the rising edge later by one inverter delay.
*
* Ports: vdd vddio vss in out outb
.subckt lvl_up vdd vddio vss in out outb
* complement on the core supply: drives one 12u x 0.45u hv gate (about 25 fF)
* and the second inverter
XMPI inb in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNI inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* true side, one inverter later: drives the other 12u x 0.45u hv gate
XMPT int inb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNT int inb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* pull-downs: 12u/0.45u in two fingers (shared drain halves its junction),
* about 27x the PMOS in W/L, for 0.4 V of overdrive at ss cold
XMN1 nb int vss vss sg13_hv_nmos w=12u l=0.45u ng=2 ad=2.28p as=4.08p pd=13.52u ps=25.36u
XMN2 na inb vss vss sg13_hv_nmos w=12u l=0.45u ng=2 ad=2.28p as=4.08p pd=13.52u ps=25.36u
* cross-coupled pull-ups: minimum size (a small load on na and nb too)
XMP1 nb na vddio vddio sg13_hv_pmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMP2 na nb vddio vddio sg13_hv_pmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
* output buffers: out = !nb, outb = !na. Small, to keep na and nb light (about
* 4 fF of gate each); they drive 10 to 30 fF (a pre-driver input) in about
* 0.15 ns (PMOS 1.5x the NMOS, for hv PMOS about half as strong a um)
XMPO out nb vddio vddio sg13_hv_pmos w=1.2u l=0.4u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMNO out nb vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMPOB outb na vddio vddio sg13_hv_pmos w=1.2u l=0.4u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMNOB outb na vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
.ends lvl_up
