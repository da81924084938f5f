cmp alone: decision delay at 10 mV overdrive, the comparator alone
* The architecture plan, Benches and figures (block benches). cmp runs from
* {vddio}; it has no core-supply pin, so {vdd} is not used. clk comes from a
* VDDIO-level source behind 200 ohm with 0.3 ns edges at 20 MHz (24.7 ns high,
* about the evaluation window that nol_gen gives); rst from a VDDIO-level
* source behind 200 ohm. inn is the reference, vcm = 0.6 V behind 10 kohm with
* 1 pF (a detector's output impedance); inp comes the same way. out carries
* 5 fF (the next stage's input and its wire).
* VDDIO ramps in 0.2 us; rst is released at 0.3 us; clk's source rises
* through VDDIO/2 at 0.35015 us + k 50 ns. inp starts 10 mV under inn and
* steps 12 ns after a clock edge, once that cycle's decision is made, so the
* 1 pF nodes (10 ns) settle for about 40 ns before the next evaluation; each
* level is held for two evaluations:
*   0.35 to 0.47 us: -10 mV, out stays low (three evaluations)
*   0.462 us: +10 mV, out rises in the evaluation from 0.50 us, stays high in
*     the one from 0.55 us
*   0.562 us: -10 mV, out falls in the evaluation from 0.60 us, stays low in
*     the one from 0.65 us
* A delay is the time out stays at its old level in the 20 ns after the clock
* source's edge (an integral of a smooth flag on out at VDDIO/2, so that it
* has a value whatever out does): 20 if out does not move, 0 if it had moved
* before. delay_ns is the larger of the two; 999 if either is under 0.1 ns or
* out leaves its level for more than 0.1 ns in an evaluation where it must
* stay (a comparator that remembers its last decision flips there).
.include ../cells/cmp.spice
.param vcm=0.6

Vio vio0 0 pwl(0 0 0.2u {vddio})
Rpk vio0 vddio 0.5
Vrst rsts 0 pwl(0 0 0.2u {vddio} 0.3u {vddio} 0.3003u 0)
Rrst rsts rst 200
Vck cks 0 pulse(0 {vddio} 0.35u 0.3n 0.3n 24.7n 50n)
Rck cks clk 200

Vinn inns 0 pwl(0 0 0.2u {vcm})
Rinn inns inn 10k
Cinn inn 0 1p
Vinp inps 0 pwl(0 0 0.2u {vcm-0.01} 0.462u {vcm-0.01} 0.4623u {vcm+0.01}
+ 0.562u {vcm+0.01} 0.5623u {vcm-0.01})
Rinp inps inp 10k
Cinp inp 0 1p

XDUT vddio 0 clk rst inp inn out cmp
Cout out 0 5f
* flags of the bench (not part of the block): lo near 1 while out is low
Blo lo 0 V=0.5*(1 - tanh(40*(v(out) - vddio/2)))
Bhi hi 0 V=1 - v(lo)

* gear, reltol 1e-4, abstol 1e-11, a 1 Tohm shunt on every node and KLU, as
* in the comparator bench (the note "cmp: the comparator bench under mismatch,
* its run time and its idle figures": with the default solver a diverged
* Newton iteration at an output flip stopped about one run in a hundred)
.options method=gear reltol=1e-4 abstol=1e-11 rshunt=1e12 klu
.tran 0.1n 0.7u 0 1n
.save v(clk) v(out) v(lo) v(hi)

.meas tran dr10 integ v(lo) from=0.50015u to=0.52015u
.meas tran df10 integ v(hi) from=0.60015u to=0.62015u
* time out spent away from the level it must hold
.meas tran stay0 integ v(hi) from=0.31u to=0.49u
.meas tran stay1 integ v(lo) from=0.55015u to=0.59u
.meas tran stay2 integ v(hi) from=0.65015u to=0.69u
.meas tran stay_ns param='1e9*max(stay0, max(stay1, stay2))'
.meas tran delay_ns param='(min(dr10, df10) < 1e-10) || (stay_ns > 0.1) ? 999 : 1e9*max(dr10, df10)'
.end
