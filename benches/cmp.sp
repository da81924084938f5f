cmp bench: StrongARM comparator offset, delay at 10 mV overdrive and kickback
* The comparator runs from {vddio}, clocked at 20 MHz (evaluate while clk is
* high) through 200 ohm with 0.3 ns edges. inn is the reference, held at vcm
* by a source behind 10 kohm with 1 pF (a detector's output impedance); inp
* comes the same way. Its output drives a lvl_down on {vdd} and 5 fF (a
* d_cosim input bridge and wire).
* Sequence: supplies ramp in 1 us; rst high until 2 us; inp = vcm + 10 mV, so
* the first evaluation after reset (clk edge at 2.05 us) sets out: delay_ns
* and kick_mv come from it. At 2.2 us inp steps to vcm - 36 mV, then ramps to
* vcm + 36 mV over tr and back over tr (1 mV a clock cycle): out rises and
* falls where inp - inn crosses the offset. offset_mv is the mean of the two
* trip points (the ramp's quantisation and the RC lag cancel), hyst_mv their
* difference; both read the sources ahead of the 10 kohm, so the transient
* kick on the 1 pF nodes does not enter them.
.include ../cells/cmp.spice
.include ../cells/lvl_down.spice
.param vcm=1.2
.param tr=3.6u
.param t0=2.2u
Vvddio vddio 0 pwl(0 0 1u {vddio})
Vvdd vdd 0 pwl(0 0 1u {vdd})
* reset, VDDIO level, released at 2 us
Vrst rsts 0 pwl(0 0 1u {vddio} 2u {vddio} 2.0003u 0)
Rrst rsts rst 200
* clock: first rising edge at 2.05 us
Vclk clks 0 pulse(0 {vddio} 2.05u 0.3n 0.3n 24.7n 50n)
Rclk clks clk 200
* reference: vcm behind 10 kohm, 1 pF
Vinn inns 0 pwl(0 0 1u {vcm})
Rinn inns inn 10k
Cinn inn 0 1p
* signal: vcm + 10 mV, then the slow ramp up and down
Vinp inps 0 pwl(0 0 1u {vcm+0.01} {t0} {vcm+0.01} {t0+1n} {vcm-0.036}
+ {t0+tr} {vcm+0.036} {t0+2*tr} {vcm-0.036})
Rinp inps inp 10k
Cinp inp 0 1p
XDUT vddio 0 clk rst inp inn out cmp
* next stage: lvl_down to the core and a d_cosim input bridge
XLD vdd 0 out outc lvl_down
CLD outc 0 5f
.options method=gear reltol=1e-4
.tran 0.1n {t0+2*tr+0.1u}
.save v(clk) v(out) v(inn) v(inps) v(inns) i(Vvddio)
* delay: clk rising at the pin to out rising, first evaluation after reset
.meas tran tdel trig v(clk) val={vddio/2} rise=1 td=2.01u targ v(out) val={vddio/2} rise=1 td=2.01u
.meas tran delay_ns param='tdel*1e9'
* kickback on the 1 pF reference input during that evaluation
.meas tran innmax max v(inn) from=2.049u to=2.075u
.meas tran innmin min v(inn) from=2.049u to=2.075u
.meas tran kick_mv param='1000*max(innmax-vcm, vcm-innmin)'
* and at the instant of the decision (what the comparison itself sees)
.meas tran inndec find v(inn) when v(out)={vddio/2} rise=1 td=2.01u
.meas tran kick_dec_mv param='1000*abs(inndec-vcm)'
* offset from the ramp up and the ramp down
.meas tran vpup find v(inps) when v(out)={vddio/2} rise=1 td={t0+50n}
.meas tran vnup find v(inns) when v(out)={vddio/2} rise=1 td={t0+50n}
.meas tran vpdn find v(inps) when v(out)={vddio/2} fall=1 td={t0+tr}
.meas tran vndn find v(inns) when v(out)={vddio/2} fall=1 td={t0+tr}
.meas tran offset_mv param='500*(vpup-vnup+vpdn-vndn)'
.meas tran hyst_mv param='1000*(vpup-vnup-vpdn+vndn)'
* VDDIO current: late in a precharge, and after a decision (out high)
.meas tran ipre avg i(Vvddio) from=2.095u to=2.099u
.meas tran idec avg i(Vvddio) from=2.065u to=2.074u
.meas tran iq_pre_na param='-1e9*ipre'
.meas tran iq_dec_na param='-1e9*idec'
.end
