* out_stage: the driver's sg13_hv output devices, a main leg plus three
* binary-weighted trim legs on each side (the architecture plan, Blocks and ports).
* Each weight is built from repeated unit devices, one instance a unit.
*
* Sizes come from the driver bench's uncompensated slew (benches/drv.sp, 10 pF,
* 20-80 %): a unit alone gives, per um, about 0.049 V/ns (NMOS) and 0.018 V/ns
* (PMOS) at tt; the slow corner (ss, 3.0 V, 125 C) / fast corner (ff, 3.6 V,
* -40 C) spread of the bare devices is about 2.2 (NMOS) and 2.7 (PMOS).
* The main leg M and the trim unit L are set so that code 7 at the slow corner
* and code 0 at the fast corner both land near 1.3 V/ns:
*   PMOS: unit 11 um, L = 1 unit; M = 4 units of 12.1 um = 4.4 L, so the largest
*   code step (0 to 1) is 1/4.4 = 22.7% of drive, 10% inside the 25% of the
*   specification; (M+7L)/M = 2.59
*   NMOS: unit 3.4 um, M = 6 units, L = 1 unit, (M+7L)/M = 2.17 (M = 6L); the
*   unit went from 3.2 to 3.4 um so that the slowest compensated edge (a hot
*   fall) sits over 10% above R5's 1.0 V/ns: fs, 125 C, code 2 fell at 1.06
*   V/ns with 3.2 um and at 1.13 V/ns with 3.4 um (driver bench)
* so one code step moves drive by at most 1/4.4 (PMOS) and 1/6 (NMOS).
* Measured on the driver bench with the pre-drivers (benches/drv.sp): the
* slow corner (125 C) at code 7 and the fast corner (-40 C) at code 0, the two
* ends that the codes must bring together, give 1.31 and 1.41 V/ns (rise) and
* 1.32 and 1.37 V/ns (fall).
* gp_* low = PMOS leg on; gn_* high = NMOS leg on. Bulks: PMOS n-well at vddio,
* NMOS at vss.
.subckt out_stage vddio vss gp_main gp2 gp1 gp0 gn_main gn2 gn1 gn0 pad

* PMOS M: 4 unit(s) of 12.1 um (2 fingers of 6.05 um, l = 0.4 um, the hv PMOS minimum). M = 4.4L: the code step 0 to 1 is 22.7% of drive.
XPM_0 pad gp_main vddio vddio sg13_hv_pmos w=12.1u l=0.4u ng=2 ad=2.057p as=4.114p pd=12.78u ps=25.56u
XPM_1 pad gp_main vddio vddio sg13_hv_pmos w=12.1u l=0.4u ng=2 ad=2.057p as=4.114p pd=12.78u ps=25.56u
XPM_2 pad gp_main vddio vddio sg13_hv_pmos w=12.1u l=0.4u ng=2 ad=2.057p as=4.114p pd=12.78u ps=25.56u
XPM_3 pad gp_main vddio vddio sg13_hv_pmos w=12.1u l=0.4u ng=2 ad=2.057p as=4.114p pd=12.78u ps=25.56u
* PMOS T2: 4 unit(s) of 11 um (2 fingers of 5.5 um, l = 0.4 um, the hv PMOS minimum). trim bit 2, 4L
XPT2_0 pad gp2 vddio vddio sg13_hv_pmos w=11u l=0.4u ng=2 ad=1.87p as=3.74p pd=11.7u ps=23.4u
XPT2_1 pad gp2 vddio vddio sg13_hv_pmos w=11u l=0.4u ng=2 ad=1.87p as=3.74p pd=11.7u ps=23.4u
XPT2_2 pad gp2 vddio vddio sg13_hv_pmos w=11u l=0.4u ng=2 ad=1.87p as=3.74p pd=11.7u ps=23.4u
XPT2_3 pad gp2 vddio vddio sg13_hv_pmos w=11u l=0.4u ng=2 ad=1.87p as=3.74p pd=11.7u ps=23.4u
* PMOS T1: 2 unit(s) of 11 um (2 fingers of 5.5 um, l = 0.4 um, the hv PMOS minimum). trim bit 1, 2L
XPT1_0 pad gp1 vddio vddio sg13_hv_pmos w=11u l=0.4u ng=2 ad=1.87p as=3.74p pd=11.7u ps=23.4u
XPT1_1 pad gp1 vddio vddio sg13_hv_pmos w=11u l=0.4u ng=2 ad=1.87p as=3.74p pd=11.7u ps=23.4u
* PMOS T0: 1 unit(s) of 11 um (2 fingers of 5.5 um, l = 0.4 um, the hv PMOS minimum). trim bit 0, 1L
XPT0_0 pad gp0 vddio vddio sg13_hv_pmos w=11u l=0.4u ng=2 ad=1.87p as=3.74p pd=11.7u ps=23.4u
* NMOS M: 6 unit(s) of 3.4 um (l = 0.45 um, the hv NMOS minimum). M = 6L: fast corner at code 0 near 1.3 V/ns.
XNM_0 pad gn_main vss vss sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XNM_1 pad gn_main vss vss sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XNM_2 pad gn_main vss vss sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XNM_3 pad gn_main vss vss sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XNM_4 pad gn_main vss vss sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XNM_5 pad gn_main vss vss sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
* NMOS T2: 4 unit(s) of 3.4 um (l = 0.45 um, the hv NMOS minimum). trim bit 2, 4L
XNT2_0 pad gn2 vss vss sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XNT2_1 pad gn2 vss vss sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XNT2_2 pad gn2 vss vss sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XNT2_3 pad gn2 vss vss sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
* NMOS T1: 2 unit(s) of 3.4 um (l = 0.45 um, the hv NMOS minimum). trim bit 1, 2L
XNT1_0 pad gn1 vss vss sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XNT1_1 pad gn1 vss vss sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
* NMOS T0: 1 unit(s) of 3.4 um (l = 0.45 um, the hv NMOS minimum). trim bit 0, 1L
XNT0_0 pad gn0 vss vss sg13_hv_nmos w=3.4u l=0.45u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
.ends out_stage
