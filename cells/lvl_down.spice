* lvl_down: VDDIO-level logic (0 to VDDIO) to the core supply (the
* architecture plan, Blocks and ports). An sg13_hv inverter on vdd takes the
* 3.3 V input on its thick gates; an lv inverter restores the polarity and
* gives a core-level edge. out = in.
* With in high the hv PMOS sees Vgs = VDD - VDDIO > 0 and is off hard; with in
* low it has only VDD of gate drive (1.08 V at slow against |Vthp| up to
* 0.72 V at ss cold), so it is the wide device of the pair.
*
* Ports: vdd vss in out
.subckt lvl_down vdd vss in out
* hv input inverter on vdd: PMOS 4x the NMOS, which has 3.3 V of drive
XMP1 mid in vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN1 mid in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* lv inverter: drives a d_cosim input bridge and a short wire (a few fF)
XMP2 out mid vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XMN2 out mid vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
* estimated wire load between the stages (a few um)
XCW1 mid vss cparasitic c=0.5f
.ends lvl_down
