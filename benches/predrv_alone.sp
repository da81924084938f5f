predrv alone: turn-on delay of the eight pre-drivers, each into its leg's gates
* The architecture plan, Benches and figures (block benches). The pre-drivers
* run from {vddio}; they have no core-supply pin, so {vdd} is not used.
* VDDIO ramps in 10 ns; en is tied to vddio (en high: vdd_ok up); in rises
* from 0 to VDDIO in 0.15 ns at 30 ns (a VDDIO-level edge as fast as lvl_up's
* output buffer gives into a pre-driver's input; the edge that turns every leg
* on: in high and en high = leg on, gp falls, gn rises). Each pre-driver's in
* is fed from the shared source node src through 1 kohm of its own (about
* lvl_up's output buffer's on-resistance), so no input loads another; the
* supply has no series resistance, so no pre-driver's current reaches
* another's.
* Gate load: each out drives its own leg's hv devices from out_stage, the same
* number of units of the same size (cells/out_stage.spice): gp_main 4 PMOS
* units of 12.1 um, gp2 4, gp1 2 and gp0 1 of 11 um; gn_main 6 NMOS units of
* 3.4 um, gn2 4, gn1 2, gn0 1. Source and bulk on their own rail, drain on the
* other rail: the pad's level as its leg turns on (a pull-up turns on with the
* pad low, a pull-down with the pad high), so the gate sees Cgd as it does at
* the edge's start. out_stage's gate wiring is not part of this load.
* Figures: ton_X_ps, the source node src at 50% of VDDIO (rising) to out at 50% of VDDIO
* (falling for the PMOS legs, rising for the NMOS legs).
.include ../cells/predrv_pm.spice
.include ../cells/predrv_p4.spice
.include ../cells/predrv_p2.spice
.include ../cells/predrv_p1.spice
.include ../cells/predrv_nm.spice
.include ../cells/predrv_n4.spice
.include ../cells/predrv_n2.spice
.include ../cells/predrv_n1.spice

Vio vddio 0 pwl(0 0 10n {vddio})
Vin src 0 pwl(0 0 30n 0 30.15n {vddio})

RPM src inpm 1k
XPM vddio 0 inpm vddio gpm predrv_pm
RP4 src inp4 1k
XP4 vddio 0 inp4 vddio gp4 predrv_p4
RP2 src inp2 1k
XP2 vddio 0 inp2 vddio gp2 predrv_p2
RP1 src inp1 1k
XP1 vddio 0 inp1 vddio gp1 predrv_p1
RNM src innm 1k
XNM vddio 0 innm vddio gnm predrv_nm
RN4 src inn4 1k
XN4 vddio 0 inn4 vddio gn4 predrv_n4
RN2 src inn2 1k
XN2 vddio 0 inn2 vddio gn2 predrv_n2
RN1 src inn1 1k
XN1 vddio 0 inn1 vddio gn1 predrv_n1

* PMOS legs' gates: drain at vss, source and n-well at vddio
XLPM0 0 gpm vddio vddio sg13_hv_pmos w=12.1u l=0.4u ng=2 ad=2.057p as=4.114p pd=12.78u ps=25.56u
XLPM1 0 gpm vddio vddio sg13_hv_pmos w=12.1u l=0.4u ng=2 ad=2.057p as=4.114p pd=12.78u ps=25.56u
XLPM2 0 gpm vddio vddio sg13_hv_pmos w=12.1u l=0.4u ng=2 ad=2.057p as=4.114p pd=12.78u ps=25.56u
XLPM3 0 gpm vddio vddio sg13_hv_pmos w=12.1u l=0.4u ng=2 ad=2.057p as=4.114p pd=12.78u ps=25.56u
XLP40 0 gp4 vddio vddio sg13_hv_pmos w=11u l=0.4u ng=2 ad=1.87p as=3.74p pd=11.7u ps=23.4u
XLP41 0 gp4 vddio vddio sg13_hv_pmos w=11u l=0.4u ng=2 ad=1.87p as=3.74p pd=11.7u ps=23.4u
XLP42 0 gp4 vddio vddio sg13_hv_pmos w=11u l=0.4u ng=2 ad=1.87p as=3.74p pd=11.7u ps=23.4u
XLP43 0 gp4 vddio vddio sg13_hv_pmos w=11u l=0.4u ng=2 ad=1.87p as=3.74p pd=11.7u ps=23.4u
XLP20 0 gp2 vddio vddio sg13_hv_pmos w=11u l=0.4u ng=2 ad=1.87p as=3.74p pd=11.7u ps=23.4u
XLP21 0 gp2 vddio vddio sg13_hv_pmos w=11u l=0.4u ng=2 ad=1.87p as=3.74p pd=11.7u ps=23.4u
XLP10 0 gp1 vddio vddio sg13_hv_pmos w=11u l=0.4u ng=2 ad=1.87p as=3.74p pd=11.7u ps=23.4u
* NMOS legs' gates: drain at vddio, source and bulk at vss
XLNM0 vddio gnm 0 0 sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XLNM1 vddio gnm 0 0 sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XLNM2 vddio gnm 0 0 sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XLNM3 vddio gnm 0 0 sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XLNM4 vddio gnm 0 0 sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XLNM5 vddio gnm 0 0 sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XLN40 vddio gn4 0 0 sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XLN41 vddio gn4 0 0 sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XLN42 vddio gn4 0 0 sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XLN43 vddio gn4 0 0 sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XLN20 vddio gn2 0 0 sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XLN21 vddio gn2 0 0 sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XLN10 vddio gn1 0 0 sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u

.options method=gear reltol=1e-4
.tran 2p 33n 0 10p
.save v(src) v(gpm) v(gp4) v(gp2) v(gp1) v(gnm) v(gn4) v(gn2) v(gn1)

.meas tran tin when v(src)={vddio/2} rise=1
.meas tran tpm when v(gpm)={vddio/2} fall=1 td=30n
.meas tran tp4 when v(gp4)={vddio/2} fall=1 td=30n
.meas tran tp2 when v(gp2)={vddio/2} fall=1 td=30n
.meas tran tp1 when v(gp1)={vddio/2} fall=1 td=30n
.meas tran tnm when v(gnm)={vddio/2} rise=1 td=30n
.meas tran tn4 when v(gn4)={vddio/2} rise=1 td=30n
.meas tran tn2 when v(gn2)={vddio/2} rise=1 td=30n
.meas tran tn1 when v(gn1)={vddio/2} rise=1 td=30n
.meas tran ton_pm_ps param='1e12*(tpm - tin)'
.meas tran ton_p4_ps param='1e12*(tp4 - tin)'
.meas tran ton_p2_ps param='1e12*(tp2 - tin)'
.meas tran ton_p1_ps param='1e12*(tp1 - tin)'
.meas tran ton_nm_ps param='1e12*(tnm - tin)'
.meas tran ton_n4_ps param='1e12*(tn4 - tin)'
.meas tran ton_n2_ps param='1e12*(tn2 - tin)'
.meas tran ton_n1_ps param='1e12*(tn1 - tin)'
.end
