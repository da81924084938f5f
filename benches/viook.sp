viook bench: vddio_ok trip levels, sample delay, static current, with rst_hold
* vddio_ok samples VDDIO after each release of det_rst and latches; here its
* rstb_in is a train of 50 ns samples every 100 ns (high at VDDIO level), so
* each sample reports VDDIO afresh while VDDIO ramps 0 to {vddio} over 20 us,
* stays 4 us and ramps back to 0 over 20 us (about 16 mV between samples at
* 3.3 V). trip_up_v: VDDIO at the first sample that reads good on the way
* up; trip_down_v: VDDIO at the last one on the way down. ok_low_v: the
* highest vio_ok while VDDIO is under 1.0 V, where the comparators, released
* on a VDDIO ramp, showed their power-up state (0.62 to 0.92 V).
* A second instance on its own VDDIO source, held at {vddio}: rstb_in rises at
* 1 us (a release of det_rst) and falls at 3 us. sample_delay_ns: rstb_in to
* vio_ok; rst_delay_ns: rstb_in to rst_hold's output falling (vdd_ok high,
* 50 fF of reset lines); q_sample_fc: the charge one sample draws from VDDIO;
* iq_held_ua: the current while latched with rstb_in high (a clock stopped
* mid-count); iq_idle_ua: with rstb_in low (reset, idle after done).
.include ../cells/vddio_ok.spice
.include ../cells/rst_hold.spice
.param tramp=20u
Vvioa vioa 0 pwl(0 0 {tramp} {vddio} {tramp+4u} {vddio} {2*tramp+4u} 0)
Vwin win 0 pulse(0 1 100n 0.3n 0.3n 49.7n 100n)
Brsa rsa 0 V = v(vioa)*v(win)
XA vioa 0 rsa voka vddio_ok
CA voka 0 10f
Bhalf halfa 0 V = 0.5*v(vioa)
* held at {vddio}; rst_hold on its own source, so that iq is vddio_ok's alone
Vviob viob 0 {vddio}
Vvioc vioc 0 {vddio}
Vrsb rsb 0 pwl(0 0 1u 0 1.0003u {vddio} 3u {vddio} 3.0003u 0)
XB viob 0 rsb vokb vddio_ok
XRH vioc 0 rsb vioc vokb rstd rst_hold
CRH rstd 0 50f
.options method=gear reltol=1e-4
.tran 1n {2*tramp+4u}
.save v(vioa) v(voka) v(halfa) v(rsa) v(rsb) v(vokb) v(rstd) i(Vviob)
.meas tran trip_up_v find v(vioa) when v(voka)=v(halfa) rise=1 td={tramp*0.5/vddio}
.meas tran trip_down_v find v(vioa) when v(voka)=v(halfa) rise=last
.meas tran ok_low_v max v(voka) from=0 to={tramp*1.0/vddio}
.meas tran tsd trig v(rsb) val={vddio/2} rise=1 targ v(vokb) val={vddio/2} rise=1
.meas tran trd trig v(rsb) val={vddio/2} rise=1 targ v(rstd) val={vddio/2} fall=1
.meas tran sample_delay_ns param='tsd*1e9'
.meas tran rst_delay_ns param='trd*1e9'
.meas tran qs integ i(Vviob) from=0.9u to=1.9u
.meas tran ih avg i(Vviob) from=2u to=3u
.meas tran ii avg i(Vviob) from=4u to=5u
.meas tran q_sample_fc param='-1e15*qs'
.meas tran iq_held_ua param='-1e6*ih'
.meas tran iq_idle_ua param='-1e6*ii'
.end
