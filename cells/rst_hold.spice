* rst_hold: detector and comparator reset, forced while VDD is absent or
* VDDIO not yet seen good (the architecture plan, Blocks and ports; the design
* review of the built circuit, B5): an sg13_hv NAND3 on VDDIO,
* rst_out = !(rstb_in & vdd_ok & vio_ok). rstb_in is lvl_up's outb of the
* logic's det_rst; vdd_ok comes from supply_ok, vio_ok from vddio_ok.
* Load: the gates of two detectors' reset switches, two comparators' reset
* inverters and the phase generator, about 50 fF; 2u PMOS each give about
* 0.3 ns edges into it at slow.
*
* Ports: vddio vss rstb_in vdd_ok vio_ok rst_out
.subckt rst_hold vddio vss rstb_in vdd_ok vio_ok rst_out
XMP1 rst_out rstb_in vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP2 rst_out vdd_ok vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP3 rst_out vio_ok vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* three series NMOS at three times the single-device width (the NAND2 had
* two at twice): the falling edge, the release, follows the last input by
* about 0.17 ns at tt with the 50 fF (bench viook), as the NAND2's did
XMN1 rst_out rstb_in nm1 vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMN2 nm1 vdd_ok nm2 vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMN3 nm2 vio_ok vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
.ends rst_hold
