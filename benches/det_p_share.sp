det_p share bench: the share fraction a and the level A of det_p alone
* The architecture plan, Benches and figures (block benches). det_p runs from
* {vddio}; the block has no core-supply pin, so {vdd} is not used. Its phases
* and reset come from VDDIO-level sources behind 200 ohm with 0.3 ns edges:
* phi1 and phi2 at 20 MHz, each 22.5 ns wide, non-overlapping with gaps of
* 2.0 ns (phi1 falling to phi2 rising) and 2.4 ns (phi2 to the next phi1), phi1b
* and phi2b their complements. The output carries the comparator's input,
* about 100 fF (its hv NMOS input gate, 4u x 0.45u, with its wiring).
* VDDIO ramps in 10 ns through 0.5 ohm; rst is released at 40 ns, the first
* phi1 starts at 45 ns. Share k happens in the phi2 that starts at
* 69.8 + 50(k-1) ns; vp is sampled 10 ns into the following phi1 (v1..v5).
.include ../cells/det_p.spice

Vio vio0 0 PWL(0 0 10n {vddio})
Rpk vio0 vddio 0.5
Vss vss 0 0

Vrst rst0 vss PWL(0 0 10n {vddio} 40n {vddio} 40.3n 0)
Rrst rst0 rst 200
Vp1 p10 vss PULSE(0 {vddio} 45n 0.3n 0.3n 22.2n 50n)
Rp1 p10 phi1 200
Vp1b p1b0 vss PULSE({vddio} 0 45n 0.3n 0.3n 22.2n 50n)
Rp1b p1b0 phi1b 200
Vp2 p20 vss PULSE(0 {vddio} 69.8n 0.3n 0.3n 22.2n 50n)
Rp2 p20 phi2 200
Vp2b p2b0 vss PULSE({vddio} 0 69.8n 0.3n 0.3n 22.2n 50n)
Rp2b p2b0 phi2b 200

XDUT vddio vss phi1 phi1b phi2 phi2b rst vp det_p
* the comparator's input, taken as 100 fF
Cin vp vss 100f

.save v(vp)
.tran 0.1n 310n

.meas tran v1 find v(vp) at=105n
.meas tran v2 find v(vp) at=155n
.meas tran v3 find v(vp) at=205n
.meas tran v4 find v(vp) at=255n
.meas tran v5 find v(vp) at=305n
* share fraction from the ratio of successive steps (shares 4 and 5 over 3 and 4)
.meas tran a param='1 - (v5-v4)/(v4-v3)'
* the level the output heads for (A; measure names ignore case, so amp)
.meas tran amp param='v4 + (v5-v4)/a'
.meas tran v1_mv param='1000*v1'

.end
