lvl bench: lvl_up and lvl_down delay and duty error at 150 Mb/s
* lvl_up: a core-level 150 Mb/s pattern (6.667 ns bits, 0.1 ns edges, behind
* 200 ohm) on in; out drives a pre-driver input (an hv inverter 4u/2u and
* 10 fF of wire, about 25 fF), outb 20 fF. lvl_down: the same pattern at VDDIO
* level; its output drives 5 fF (a d_cosim input bridge and wire).
* Supplies ramp in 1 us; the pattern runs from 1.5 us:
* 0 1 0 1 1 1 0 0 0 1 1 0 (isolated ones and zeros, runs of three).
* up_delay_ns is the worst of rise and fall (in at VDD/2 to out at VDDIO/2)
* over the pattern's edges 2 and 3; up_duty_err_ns the worst |rise - fall|.
.include ../cells/lvl_up.spice
.include ../cells/lvl_down.spice
.param tb=6.667n
.param tp=1.5u
Vvddio vddio 0 pwl(0 0 1u {vddio})
Vvdd vdd 0 pwl(0 0 1u {vdd})
* core-level pattern
Vinu ins 0 pwl(0 0 {tp+1*tb} 0 {tp+1*tb+0.1n} {vdd} {tp+2*tb} {vdd} {tp+2*tb+0.1n} 0
+ {tp+3*tb} 0 {tp+3*tb+0.1n} {vdd} {tp+6*tb} {vdd} {tp+6*tb+0.1n} 0
+ {tp+9*tb} 0 {tp+9*tb+0.1n} {vdd} {tp+11*tb} {vdd} {tp+11*tb+0.1n} 0)
Rinu ins inu 200
XUP vdd vddio 0 inu out outb lvl_up
* next stage of out: a pre-driver input
XLP pd out vddio vddio sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLN pd out 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
CLW out 0 10f
CLB outb 0 20f
CLP pd 0 20f
* VDDIO-level pattern for lvl_down
Vind dss 0 pwl(0 0 {tp+1*tb} 0 {tp+1*tb+0.3n} {vddio} {tp+2*tb} {vddio} {tp+2*tb+0.3n} 0
+ {tp+3*tb} 0 {tp+3*tb+0.3n} {vddio} {tp+6*tb} {vddio} {tp+6*tb+0.3n} 0
+ {tp+9*tb} 0 {tp+9*tb+0.3n} {vddio} {tp+11*tb} {vddio} {tp+11*tb+0.3n} 0)
Rind dss ind 200
XDN vdd 0 ind dout lvl_down
CDL dout 0 5f
.options method=gear reltol=1e-4
.tran 0.01n {tp+12*tb}
.save v(inu) v(out) v(outb) v(ind) v(dout)
.meas tran ur1 trig v(inu) val={vdd/2} rise=1 td={tp} targ v(out) val={vddio/2} rise=1 td={tp}
.meas tran ur2 trig v(inu) val={vdd/2} rise=2 td={tp} targ v(out) val={vddio/2} rise=2 td={tp}
.meas tran uf1 trig v(inu) val={vdd/2} fall=1 td={tp} targ v(out) val={vddio/2} fall=1 td={tp}
.meas tran uf2 trig v(inu) val={vdd/2} fall=2 td={tp} targ v(out) val={vddio/2} fall=2 td={tp}
.meas tran ubr trig v(inu) val={vdd/2} rise=2 td={tp} targ v(outb) val={vddio/2} fall=2 td={tp}
.meas tran ubf trig v(inu) val={vdd/2} fall=2 td={tp} targ v(outb) val={vddio/2} rise=2 td={tp}
.meas tran up_rise_ns param='1e9*max(ur1,ur2)'
.meas tran up_fall_ns param='1e9*max(uf1,uf2)'
.meas tran up_delay_ns param='1e9*max(max(ur1,ur2),max(uf1,uf2))'
.meas tran up_duty_err_ns param='1e9*max(abs(ur1-uf1),abs(ur2-uf2))'
.meas tran upb_delay_ns param='1e9*max(ubr,ubf)'
.meas tran dr trig v(ind) val={vddio/2} rise=2 targ v(dout) val={vdd/2} rise=2
.meas tran df trig v(ind) val={vddio/2} fall=2 targ v(dout) val={vdd/2} fall=2
.meas tran down_delay_ns param='1e9*max(dr,df)'
.meas tran down_duty_err_ns param='1e9*abs(dr-df)'
.end
