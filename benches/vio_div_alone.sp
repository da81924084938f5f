vio_div alone: the divider's ratio after the release, vdiv into the comparator's input
* The architecture plan, Benches and figures (block benches). vio_div runs
* from {vddio}; it has no core-supply pin, so {vdd} is not used. VDDIO ramps
* in 0.2 us and is then held; rst (a VDDIO-level source behind 200 ohm, as
* the monitor's rst_d from its buffer) is high until 0.3 us and falls in
* 0.3 ns. vdiv carries 100 fF to
* vss, the comparator's input (bench viocmp: the divider's parasitic there,
* about 0.13 pF, is mostly that input).
* ratio: vdiv / VDDIO at 0.39 us, 90 ns after the release (where bench
* viocmp reads vio_beta, before the comparator's first decision).
.include ../cells/vio_div.spice

Vvddio vddio 0 pwl(0 0 0.2u {vddio})
Vrst rst0 0 pwl(0 0 0.2u {vddio} 0.3u {vddio} 0.3003u 0)
Rrst rst0 rst 200

XDUT vddio 0 rst vdiv vio_div
Cin vdiv 0 100f

.options method=gear reltol=1e-4
.tran 0.1n 0.4u 0 1n
.save v(vdiv) v(rst)
.meas tran vd find v(vdiv) at=0.39u
.meas tran ratio param='vd/vddio'
.end
