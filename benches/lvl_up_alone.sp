lvl_up alone: delay of the level shifter, in from a core-level step, out into one pre-driver input
* The architecture plan, Benches and figures (block benches). Supplies ramp
* from {vdd} and {vddio} in 0.2 us; in is fed from a core-level source (0 to
* {vdd}, 0.1 ns edges, about a core gate's) through 1 kohm (about leg_gate's
* output stage), rising at 0.5 us and falling at 1.0 us. out drives one
* pre-driver's stage 1 (the NAND2 of cells/predrv_*.spice: in on a 2u/0.4u
* PMOS and a 2u/0.45u NMOS over a second NMOS whose gate en is high) and 5 fF
* of wire, about 15 fF in all; outb is open, as in the driver.
* delay_ns: the larger of the rising and the falling delay, the source node
* src at VDD/2 to out at VDDIO/2.
.include ../cells/lvl_up.spice

Vvddio vddio 0 pwl(0 0 0.2u {vddio})
Vvdd vdd 0 pwl(0 0 0.2u {vdd})
Vin src 0 pwl(0 0 0.5u 0 0.5001u {vdd} 1.0u {vdd} 1.0001u 0)
Rin src in 1k

XDUT vdd vddio 0 in out outb lvl_up
* the next stage: a pre-driver's NAND2 input, en at VDDIO
XLP1 a out vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLP2 a vddio vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLN1 a out s1x 0 sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLN2 s1x vddio 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
CLW out 0 5f
CLA a 0 2f

.options method=gear reltol=1e-4
.tran 1p 1.5u 0 0.1n
.save v(src) v(out)
.meas tran tr trig v(src) val={vdd/2} rise=1 td=0.4u targ v(out) val={vddio/2} rise=1 td=0.4u
.meas tran tf trig v(src) val={vdd/2} fall=1 td=0.4u targ v(out) val={vddio/2} fall=1 td=0.4u
.meas tran rise_ns param='1e9*tr'
.meas tran fall_ns param='1e9*tf'
.meas tran delay_ns param='1e9*max(tr, tf)'
.end
