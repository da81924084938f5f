out_stage alone: the fall at code 0 and at code 7 from ideal gate steps into 10 pF
* The architecture plan, Benches and figures (block benches). out_stage runs
* from {vddio}; it has no core-supply pin, so {vdd} is not used. Its eight
* gates come from ideal VDDIO-level sources with 0.1 ns edges (no pre-driver),
* so that the edges measure the output devices and their wiring alone; pad
* carries 10 pF (the specification's load).
* VDDIO ramps in 5 ns with every gate off (gp_* at VDDIO, gn_* at 0). Then,
* 15 ns a phase, each pull-down switched on 0.5 ns after the pull-up's gates
* go off (break before make, as the pre-drivers do):
*   10 ns: gp_main low, a rise at code 0 (main PMOS leg alone)
*   25.5 ns: gn_main high, a fall at code 0 (main NMOS leg alone)
*   40.5 ns: every gp_* low, a rise at code 7 (main plus three trim legs)
*   55.5 ns: every gn_* high, a fall at code 7
* Figures, 20-80 % of VDDIO: fall0_vns, fall7_vns, rise0_vns, rise7_vns;
* trim_range, the code-7 fall rate over the code-0 one (the drive range that
* the compensation spends), and rise_range the same for the rise.
.include ../cells/out_stage.spice
.param te=0.1n

Vio vddio 0 pwl(0 0 5n {vddio})
* pull-up gates: off (VDDIO) but for their on windows
Vgpm gp_main 0 pwl(0 0 5n {vddio} 10n {vddio} {10n+te} 0 25n 0 {25n+te} {vddio}
+ 40.5n {vddio} {40.5n+te} 0 55n 0 {55n+te} {vddio})
Vgp2 gp2 0 pwl(0 0 5n {vddio} 40.5n {vddio} {40.5n+te} 0 55n 0 {55n+te} {vddio})
Vgp1 gp1 0 pwl(0 0 5n {vddio} 40.5n {vddio} {40.5n+te} 0 55n 0 {55n+te} {vddio})
Vgp0 gp0 0 pwl(0 0 5n {vddio} 40.5n {vddio} {40.5n+te} 0 55n 0 {55n+te} {vddio})
* pull-down gates: off (0) but for their on windows
Vgnm gn_main 0 pwl(0 0 25.5n 0 {25.5n+te} {vddio} 40n {vddio} {40n+te} 0
+ 55.5n 0 {55.5n+te} {vddio})
Vgn2 gn2 0 pwl(0 0 55.5n 0 {55.5n+te} {vddio})
Vgn1 gn1 0 pwl(0 0 55.5n 0 {55.5n+te} {vddio})
Vgn0 gn0 0 pwl(0 0 55.5n 0 {55.5n+te} {vddio})

XDUT vddio 0 gp_main gp2 gp1 gp0 gn_main gn2 gn1 gn0 pad out_stage
Cl pad 0 10p

.options method=gear reltol=1e-4
.tran 10p 70n
.save v(pad)

.meas tran r80_0 when v(pad)={0.8*vddio} rise=1 td=10n
.meas tran r20_0 when v(pad)={0.2*vddio} rise=1 td=10n
.meas tran f80_0 when v(pad)={0.8*vddio} fall=1 td=25.5n
.meas tran f20_0 when v(pad)={0.2*vddio} fall=1 td=25.5n
.meas tran r80_7 when v(pad)={0.8*vddio} rise=1 td=40.5n
.meas tran r20_7 when v(pad)={0.2*vddio} rise=1 td=40.5n
.meas tran f80_7 when v(pad)={0.8*vddio} fall=1 td=55.5n
.meas tran f20_7 when v(pad)={0.2*vddio} fall=1 td=55.5n
.meas tran rise0_vns param='0.6*vddio/(r80_0-r20_0)*1e-9'
.meas tran fall0_vns param='0.6*vddio/(f20_0-f80_0)*1e-9'
.meas tran rise7_vns param='0.6*vddio/(r80_7-r20_7)*1e-9'
.meas tran fall7_vns param='0.6*vddio/(f20_7-f80_7)*1e-9'
.meas tran trim_range param='fall7_vns/fall0_vns'
.meas tran rise_range param='rise7_vns/rise0_vns'
.end
