* predrv_p1: pre-driver of the PMOS trim leg 0 (1L) of out_stage (weight 1 x 11 um).
* in (VDDIO level, from the leg's level shifter) high and en high = leg on =
* out (gp) low. en low forces out high (leg off) whatever in holds.
* Three stages, NAND2 -> inverter -> output stage; every stage is skewed so that
* turn-off is fast and turn-on slow (break-before-make at VDDIO). Stages 2 and 3
* scale with the leg's weight, so all PMOS legs switch together. Turn-on pulls
* out low through rsil (about 1200 ohm, near a quarter of the gate's RC: the
* detectors do not see rsil); turn-off pulls out to vddio with no resistor.
* Gate load: about 16 fF a unit, 16 fF here, plus wire.
* Fingers (ng) and junction areas (ad, as, pd, ps) are those drawn by
* layout/predrv.py: fingers of at most 2 um with the sources on the outer
* stripes; stage 1's devices share their inner stripes (a, s1x).
.subckt predrv_p1 vddio vss in en out
* stage 1: NAND2(in, en), identical in all eight pre-drivers so that every
* level shifter sees the same load (about 7 fF, and 5.6 fF of drawn wire on in:
* the in and en tracks are equally long in all eight). Its rise (parallel PMOS) is
* the turn-off path and is the strong one; its fall (series NMOS) is turn-on.
* in sits next to the output, en (static) next to vss.
XS1P1 a in vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u
XS1P2 a en vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u
XS1N1 a in s1x vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.38p pd=4.68u ps=2.38u
XS1N2 s1x en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u
* stage 2: inverter; its fall (NMOS 2 um) drives turn-off, its rise
* (PMOS 1.5 um, about 3x weaker) drives turn-on.
XS2P b a vddio vddio sg13_hv_pmos w=1.5u l=0.4u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XS2N b a vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* stage 3, output: PMOS 5 um pulls gp to vddio with no resistor (turn-off,
* estimated tau near 30 ps); NMOS 1 um in series with rsil pulls gp low (turn-on,
* estimated tau near 90 ps, rsil about a quarter of it).
XS3P out b vddio vddio sg13_hv_pmos w=5u l=0.4u ng=4 ad=0.95p as=1.325p pd=6.52u ps=9.62u
XS3N c b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rsil 0.5 um x 86 um: 7 ohm/sq x 169 sq = about 1200 ohm; width scales with the
* leg so the current density is the same in every leg; drawn folded once,
* two segments of 43 um in series (the fold's contact pair adds about 1.5%)
XR1 out c vss rsil w=0.5u l=86u b=0
.ends predrv_p1
