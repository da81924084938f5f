supok bench: supply_ok trip levels, quiescent current, lvl_up follow level, rst_hold
* VDDIO ramps to {vddio} in 1 us and stays; VDD stays at 0 until 2 us, ramps
* to {vdd} over 20 us, stays 4 us, and ramps back to 0 over 20 us.
* supply_ok has its own VDDIO source, so iq_ua is its current alone (averaged
* over 1 us with both supplies up). vdd_ok drives rst_hold and 60 fF (eight
* pre-driver enables and wire); rst_hold's rstb_in comes from a lvl_up whose
* input (det_rst) is low, its rst_out drives 50 fF; its vio_ok input (from
* vddio_ok, which has its own bench, viook) is tied to VDDIO, so rst_out
* shows the VDD condition alone.
* lvl_follow_v: two lvl_up on a VDDIO held at {vddio} from the start, one with
* its input tied to vdd and started (.ic) with out low, one with its input at
* vss and started with out high. The VDD at which the later of the two
* flips is the level above which every lvl_up follows its input.
.include ../cells/supply_ok.spice
.include ../cells/rst_hold.spice
.include ../cells/lvl_up.spice
Vvddio vddio 0 pwl(0 0 1u {vddio})
Vvios vios 0 pwl(0 0 1u {vddio})
Vvio2 vio2 0 {vddio}
Vvdd vdd 0 pwl(0 0 2u 0 22u {vdd} 26u {vdd} 46u 0)
XSOK vdd vios 0 vdd_ok supply_ok
CSOK vdd_ok 0 60f
* reset path: det_rst low through its lvl_up, then rst_hold
XDR vdd vddio 0 0 dr_out rstb lvl_up
CDR dr_out 0 20f
XRH vddio 0 rstb vdd_ok vddio rst_out rst_hold
CRH rst_out 0 50f
* follow test: A has its input high (tied to vdd) and starts with out low;
* B has its input low and starts with out high
XA vdd vio2 0 vdd outa outba lvl_up
XB vdd vio2 0 0 outb2 outbb lvl_up
CA outa 0 20f
CB outb2 0 20f
.ic v(xa.na)=0 v(xa.nb)={vddio} v(outa)=0 v(outba)={vddio}
.ic v(xb.na)={vddio} v(xb.nb)=0 v(outb2)={vddio} v(outbb)=0
.options method=gear reltol=1e-4
.tran 10n 48u
.save v(vdd) v(vdd_ok) v(rst_out) v(outa) v(outb2) i(Vvios)
.meas tran trip_up_v find v(vdd) when v(vdd_ok)={vddio/2} rise=1 td=2u
.meas tran trip_down_v find v(vdd) when v(vdd_ok)={vddio/2} fall=1 td=2u
.meas tran iqs avg i(Vvios) from=25u to=26u
.meas tran iq_ua param='-1e6*iqs'
.meas tran fa find v(vdd) when v(outa)={vddio/2} rise=1
.meas tran fb find v(vdd) when v(outb2)={vddio/2} fall=1
.meas tran lvl_follow_v param='max(fa,fb)'
.meas tran trip_margin_v param='trip_up_v-max(fa,fb)'
* with VDD absent: vdd_ok low (its peak over the VDDIO ramp) and rst_out high
* (from VDDIO = 1.6 V on); with both up: rst_out low
.meas tran ok_novdd_v max v(vdd_ok) from=0 to=2u
.meas tran rst_novdd_v find v(rst_out) at=1.9u
.meas tran rst_novdd_min_v min v(rst_out) from=0.5u to=2u
.meas tran rst_up_v find v(rst_out) at=25u
.end
