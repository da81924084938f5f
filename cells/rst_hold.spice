* rst_hold: detector and comparator reset, forced while VDD is absent (the
* architecture plan, Blocks and ports): an sg13_hv NAND2 on VDDIO,
* rst_out = !(rstb_in & vdd_ok). rstb_in is lvl_up's outb of the logic's
* det_rst; vdd_ok comes from supply_ok.
* Load: the gates of two detectors' reset switches, two comparators' reset
* inverters and the phase generator, about 50 fF; 2u PMOS each give about
* 0.3 ns edges into it at slow.
*
* Ports: vddio vss rstb_in vdd_ok rst_out
.subckt rst_hold vddio vss rstb_in vdd_ok rst_out
XMP1 rst_out rstb_in vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP2 rst_out vdd_ok vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* series NMOS at twice the single-device width
XMN1 rst_out rstb_in nm vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2 nm vdd_ok vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends rst_hold
