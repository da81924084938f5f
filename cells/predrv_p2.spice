* predrv_p2: pre-driver of the PMOS trim leg 1 (2L) of out_stage (weight 2 x 11 um).
* in (VDDIO level, from the leg's level shifter) high and en high = leg on =
* out (gp) low. en low forces out high (leg off) whatever in holds.
* Three stages, NAND2 -> inverter -> output stage; every stage is skewed so that
* turn-off is fast and turn-on slow (break-before-make at VDDIO). Stages 2 and 3
* scale with the leg's weight, so all PMOS legs switch together. Turn-on pulls
* out low through rsil (about 600 ohm, near a quarter of the gate's RC: the
* detectors do not see rsil); turn-off pulls out to vddio with no resistor.
* Gate load: about 16 fF a unit, 32 fF here, plus wire.
* Fingers (ng) and junction areas (ad, as, pd, ps) are those drawn by
* layout/predrv.py: fingers of at most 2 um with the sources on the outer
* stripes; stage 1's devices share their inner stripes (a, s1x).
.subckt predrv_p2 vddio vss in en out
* stage 1: NAND2(in, en), identical in all eight pre-drivers so that every
* level shifter sees the same load (about 7 fF, and 5.6 fF of drawn wire on in:
* the in and en tracks are equally long in all eight). Its rise (parallel PMOS) is
* the turn-off path and is the strong one; its fall (series NMOS) is turn-on.
* in sits next to the output, en (static) next to vss.
XS1P1 a in vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u
XS1P2 a en vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u
XS1N1 a in s1x vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.38p pd=4.68u ps=2.38u
XS1N2 s1x en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u
* stage 2: inverter; its fall (NMOS 4 um) drives turn-off, its rise
* (PMOS 3 um, about 3x weaker) drives turn-on.
XS2P b a vddio vddio sg13_hv_pmos w=3u l=0.4u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XS2N b a vss vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* stage 3, output: PMOS 10 um pulls gp to vddio with no resistor (turn-off,
* estimated tau near 30 ps); NMOS 2 um in series with rsil pulls gp low (turn-on,
* estimated tau near 90 ps, rsil about a quarter of it).
XS3P out b vddio vddio sg13_hv_pmos w=10u l=0.4u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
XS3N c b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* rsil 1 um x 86 um: 7 ohm/sq x 169 sq = about 600 ohm; width scales with the
* leg so the current density is the same in every leg; drawn folded once,
* two segments of 43 um in series (the fold's contact pair adds about 1.5%)
XR1 out c vss rsil w=1u l=86u b=0
.ends predrv_p2
