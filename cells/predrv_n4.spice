* predrv_n4: pre-driver of the NMOS trim leg 2 (4L) of out_stage (weight 4 x 3.4 um).
* in (VDDIO level, from the leg's level shifter) high and en high = leg on =
* out (gn) high. en low forces out low (leg off) whatever in holds.
* Four stages, NAND2 -> inverter -> inverter -> output stage (the PMOS side has
* three; the output polarities differ). Every stage is skewed so that turn-off
* is fast and turn-on slow (break-before-make at VDDIO). Stages 2 to 4 scale
* with the leg's weight, so all NMOS legs switch together. Turn-on pulls out
* high through rsil (about 450 ohm, near a quarter of the gate's RC: the
* detectors do not see rsil); turn-off pulls out to vss with no resistor.
* Gate load: about 6.7 fF a unit of 3.4 um, 27 fF here, plus wire.
* Fingers (ng) and junction areas (ad, as, pd, ps) are those drawn by
* layout/predrv.py: fingers of at most 2 um with the sources on the outer
* stripes; stage 1's devices share their inner stripes (a, s1x).
.subckt predrv_n4 vddio vss in en out
* stage 1: NAND2(in, en), identical in all eight pre-drivers so that every
* level shifter sees the same load (about 7 fF, and 5.6 fF of drawn wire on in:
* the in and en tracks are equally long in all eight). Its rise (parallel PMOS) is
* the turn-off path and is the strong one; its fall (series NMOS) is turn-on.
* in sits next to the output, en (static) next to vss.
XS1P1 a in vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u
XS1P2 a en vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u
XS1N1 a in s1x vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.38p pd=4.68u ps=2.38u
XS1N2 s1x en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u
* stage 2: inverter; its fall (NMOS 2.4 um) drives turn-off, its rise
* (PMOS 2.4 um, about 2.5x weaker) drives turn-on.
XS2P b a vddio vddio sg13_hv_pmos w=2.4u l=0.4u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u
XS2N b a vss vss sg13_hv_nmos w=2.4u l=0.45u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u
* stage 3: inverter; its rise (PMOS 4 um) drives turn-off, its fall
* (NMOS 2 um) drives turn-on.
XS3P c b vddio vddio sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XS3N c b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* stage 4, output: NMOS 4 um pulls gn to vss with no resistor (turn-off,
* estimated tau near 25 ps); PMOS 6 um in series with rsil pulls gn high (turn-on,
* estimated tau near 60 ps, rsil about a quarter of it).
XS4N out c vss vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XS4P d c vddio vddio sg13_hv_pmos w=6u l=0.4u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
* rsil 2 um x 130 um: 7 ohm/sq x 255 sq = about 450 ohm; width scales with the
* leg so the current density is the same in every leg; drawn folded once,
* two segments of 65 um in series (the fold's contact pair adds about 1%)
XR1 d out vss rsil w=2u l=130u b=0
.ends predrv_n4
