nol_gen bench: phases at 20 MHz, then the clock stopped high and stopped low under rst
* The architecture plan, Blocks and ports (nol_gen) and the design review, F5.
* VDDIO ramps in through a package estimate; in is a 20 MHz VDDIO-level clock
* behind 200 ohm with 0.3 ns edges, stopped high from 330 ns and low from 630 ns
* (it falls at 630 ns); rst is high during power-up, low from 102 to 400 ns, and
* high again from 400 ns on. The phases drive two detectors' switch gates and
* cmp_clk two comparator clock gates (hv devices of the same sizes).
.include ../cells/nol_gen.spice

Vio vio0 0 PWL(0 0 50n {vddio})
Rpk vio0 vddio 0.5
Vss vss 0 0
* clock: runs to 330 ns (high from 305 ns), held high to 630 ns, then held low
Vck ck0 vss PWL(0 0 5n 0 5.3n {vddio} 30n {vddio} 30.3n 0 55n 0 55.3n {vddio} 80n {vddio} 80.3n 0
+ 105n 0 105.3n {vddio} 130n {vddio} 130.3n 0 155n 0 155.3n {vddio} 180n {vddio} 180.3n 0
+ 205n 0 205.3n {vddio} 230n {vddio} 230.3n 0 255n 0 255.3n {vddio} 280n {vddio} 280.3n 0
+ 305n 0 305.3n {vddio} 630n {vddio} 630.3n 0)
Rck ck0 in 200
Vrst rst0 vss PWL(0 0 50n {vddio} 102n {vddio} 102.3n 0 400n 0 400.3n {vddio})
Rrst rst0 rst 200

XNOL vddio vss in rst phi1 phi1b phi2 phi2b cmp_clk nol_gen
* next stages: per phase line two switch gates (hv 1u, one each detector), on
* cmp_clk two StrongARM clock gates (4u x 0.45u) and two 2u precharge PMOS
XL1A vss phi1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL1B vss phi1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL2A vss phi2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL2B vss phi2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL3A vddio phi1b vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL3B vddio phi1b vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL4A vddio phi2b vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL4B vddio phi2b vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLK1 vss cmp_clk vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLK2 vss cmp_clk vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLK3 vddio cmp_clk vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLK4 vddio cmp_clk vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.save v(phi1) v(phi2) v(phi1b) v(phi2b) v(cmp_clk) i(vio)
.tran 0.05n 900n

* non-overlap while running, around the clock's rise at 205 ns (phi2 is high
* at 200 ns): phi2 falls to phi1 rises (gap21), phi1 falls to phi2 rises
* (gap12); phi1's and cmp_clk's high times are the comparator's evaluation
* window
.meas tran t1r when v(phi1)={vddio/2} rise=1 td=200n
.meas tran t1f when v(phi1)={vddio/2} fall=1 td=200n
.meas tran t2r when v(phi2)={vddio/2} rise=1 td=200n
.meas tran t2f when v(phi2)={vddio/2} fall=1 td=200n
.meas tran tkr when v(cmp_clk)={vddio/2} rise=1 td=200n
.meas tran tkf when v(cmp_clk)={vddio/2} fall=1 td=200n
.meas tran gap12_ns param='(t2r-t1f)*1e9'
.meas tran gap21_ns param='(t1r-t2f)*1e9'
.meas tran gap_min_ns param='min(gap12_ns, gap21_ns)'
.meas tran gap_max_ns param='max(gap12_ns, gap21_ns)'
.meas tran phi1_ns param='(t1f-t1r)*1e9'
.meas tran window_ns param='(tkf-tkr)*1e9'
* cmp_clk rises with phi1 (delay from phi1's rise, ns)
.meas tran cmp_clk_lead_ns param='(t1r-tkr)*1e9'
* running supply current (average over cycles 2 to 5, uA)
.meas tran i_run avg i(vio) from=55n to=255n
.meas tran run_current_ua param='-1e6*i_run'
* rst high, in stopped high: levels and supply current
.meas tran i_hi avg i(vio) from=550n to=620n
.meas tran stop_high_current_ua param='-1e6*i_hi'
.meas tran phi1_hi find v(phi1) at=600n
.meas tran phi2_hi find v(phi2) at=600n
.meas tran phi1b_hi find v(phi1b) at=600n
.meas tran phi2b_hi find v(phi2b) at=600n
.meas tran cmp_clk_hi find v(cmp_clk) at=600n
* rst high, in stopped low
.meas tran i_lo avg i(vio) from=800n to=890n
.meas tran stop_low_current_ua param='-1e6*i_lo'
.meas tran phi1_lo find v(phi1) at=880n
.meas tran phi2_lo find v(phi2) at=880n
.meas tran phi1b_lo find v(phi1b) at=880n
.meas tran phi2b_lo find v(phi2b) at=880n
.meas tran cmp_clk_lo find v(cmp_clk) at=880n
.end
