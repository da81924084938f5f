* monitor: the process monitor's analog part (the architecture plan, Block
* diagram). A parent: it only wires leaves. Core side: the gated monitor clock
* and the logic's det_rst come in; the comparators' decisions go out through
* level-downs. VDDIO side: supply_ok, the shifters of clock and reset,
* vddio_ok (VDDIO seen good since det_rst's release), the reset hold (det_rst,
* VDD absent or VDDIO not seen good), the phase generator, both detectors and
* both comparators; the VDDIO comparison (vio_div, a third comparator against
* VREFV and its level-down: vlo high when VDDIO is under its trip, 3.25 V).
.subckt monitor vdd vddio vss gclk_m det_rst vrefn vrefp vrefv cmp_n cmp_p vlo vdd_ok vn vp
Xsok vdd vddio vss vdd_ok supply_ok
Xlck vdd vddio vss gclk_m gclk_io gclk_iob lvl_up
Xlrs vdd vddio vss det_rst rst_io rst_iob lvl_up
Xvok vddio vss rst_iob vio_ok vddio_ok
Xrh vddio vss rst_iob vdd_ok vio_ok rst_d rst_hold
Xnol vddio vss gclk_io rst_d phi1 phi1b phi2 phi2b cmp_clk nol_gen
Xdn vddio vss phi1 phi1b phi2 phi2b rst_d vn det_n
Xdp vddio vss phi1 phi1b phi2 phi2b rst_d vp det_p
Xcn vddio vss cmp_clk rst_d vn vrefn cn_io cmp
Xcp vddio vss cmp_clk rst_d vp vrefp cp_io cmp
Xdwn vdd vss cn_io cmp_n lvl_down
Xdwp vdd vss cp_io cmp_p lvl_down
* VDDIO comparison: the divider samples VDDIO as rst_d falls; the comparator
* (inp = vrefv, inn = vdiv) decides on every cmp_clk, high when VDDIO is low
Xvd vddio vss rst_d vdiv vio_div
Xcv vddio vss cmp_clk rst_d vrefv vdiv cv_io cmp
Xdwv vdd vss cv_io vlo lvl_down
* Wire loads, estimated for a monitor about 60 um x 40 um: phase and reset
* lines run to both detectors and comparators (~60 um of Metal2 at ~0.1 fF/um).
XCW1 phi1 vss cparasitic c=6f
XCW2 phi1b vss cparasitic c=6f
XCW3 phi2 vss cparasitic c=6f
XCW4 phi2b vss cparasitic c=6f
XCW5 cmp_clk vss cparasitic c=5f
XCW6 rst_d vss cparasitic c=6f
* detector outputs to the comparators (~20 um each)
XCW7 vn vss cparasitic c=2f
XCW8 vp vss cparasitic c=2f
* vio_ok, from vddio_ok to the reset hold beside it (~20 um)
XCW9 vio_ok vss cparasitic c=2f
* vdiv from the divider to its comparator beside it (~20 um); cmp_clk and
* rst_d reach a third comparator and the divider (~30 um more each)
XCW10 vdiv vss cparasitic c=2f
XCW11 cmp_clk vss cparasitic c=3f
XCW12 rst_d vss cparasitic c=3f
.ends monitor
