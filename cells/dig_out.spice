* dig_out: two lv inverters after each d_cosim output bridge, so that every
* logic output reaching the analog blocks has a real CMOS edge and drive.
.subckt dig_out vdd vss in out
* first stage: near-minimum, a small load on the bridge's output
XMP1 mid in vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XMN1 mid in vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
* second stage: 2x, drives a few fF of gate and wire (about the kit's _2 cells)
XMP2 out mid vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.571p as=0.571p pd=4.04u ps=4.04u
XMN2 out mid vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
.ends dig_out
