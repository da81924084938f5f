driver bench: eight pre-drivers and out_stage, PAD into 10 pF, 100 Mb/s pattern
* The eight level shifters are stood in for by VDDIO-level sources behind
* 200 ohm with 0.2 ns edges (the level shifter's output swing, edge and
* impedance); leg_gate is stood in for by tying each trim leg's source to the
* data or to its off level, from the deck parameter code (pcode = ncode = code).
* Run one code a run: signoff sim CONFIG drv --corner C --at code=N; the bit
* time tb (10 ns) may be moved the same way (--at tb=6.667n for 150 Mb/s).
* Pattern, 12 bits at 100 Mb/s: 0 1 1 1 0 1 0 0 0 1 0 1 (an isolated zero
* after a run of three ones, an isolated one after a run of three zeros).
* Figures: slew_rise_vns (bit 9, after 000), slew_fall_vns (bit 4, after 111),
* 20-80 % of VDDIO; crowbar_pc, the worse of the two edges, the charge from
* vddio into out_stage that does not go into the pad; swing_pct, the worst bit
* of bits 1 to 11 as % of VDDIO reached toward its rail.
* leg_gate runs beside them on the core supply, on the same data and code,
* each output loaded by 5 fF (a level shifter's input); it prints
* leg_gate_tpd_ps, the slower of its main-leg delays (dout to pu_main rise at
* bit 9, dout to pd_main rise at bit 4).
.include ../cells/predrv_pm.spice
.include ../cells/predrv_p4.spice
.include ../cells/predrv_p2.spice
.include ../cells/predrv_p1.spice
.include ../cells/predrv_nm.spice
.include ../cells/predrv_n4.spice
.include ../cells/predrv_n2.spice
.include ../cells/predrv_n1.spice
.include ../cells/out_stage.spice
.include ../cells/leg_gate.spice

.param code=3
.param b2={floor(code/4)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param tb=10n t0=15n tr=0.2n

* VDDIO: ramps from 0 in 5 ns through a package estimate (bond wire and pin,
* 1 nH and 1 ohm) onto an on-chip decoupling estimate of 200 pF. Two 0 V
* sources split the current into out_stage from that of the pre-drivers.
Vio vio_src 0 pwl(0 0 5n {vddio})
Rpk vio_src vio_l 1
Lpk vio_l vio_pad 1n
Cdec vio_pad 0 200p
Vmo vio_pad vddio_o 0
Vmd vio_pad vddio_d 0

* en: tied to vddio through 10 kohm once the supply is up (vdd_ok stand-in)
Ven en_src 0 pwl(0 0 8n 0 8.2n {vddio})
Ren en_src en 10k

* data, 0/1 unit patterns: dp = DOUT (pull-up legs), dn = !DOUT (pull-down legs,
* held off until 12 ns so that no input leads the supply ramp)
Vdp dp 0 pwl(0 0 {t0+tb} 0 {t0+tb+tr} 1 {t0+4*tb} 1 {t0+4*tb+tr} 0 {t0+5*tb} 0 {t0+5*tb+tr} 1
+ {t0+6*tb} 1 {t0+6*tb+tr} 0 {t0+9*tb} 0 {t0+9*tb+tr} 1 {t0+10*tb} 1 {t0+10*tb+tr} 0
+ {t0+11*tb} 0 {t0+11*tb+tr} 1)
Vdn dn 0 pwl(0 0 12n 0 {12n+tr} 1 {t0+tb} 1 {t0+tb+tr} 0 {t0+4*tb} 0 {t0+4*tb+tr} 1 {t0+5*tb} 1 {t0+5*tb+tr} 0
+ {t0+6*tb} 0 {t0+6*tb+tr} 1 {t0+9*tb} 1 {t0+9*tb+tr} 0 {t0+10*tb} 0 {t0+10*tb+tr} 1
+ {t0+11*tb} 1 {t0+11*tb+tr} 0)

* level-shifter stand-ins: VDDIO-level copies of the data, or the off level (0)
* for a trim leg whose code bit is 0, each behind 200 ohm
Espm spm 0 dp 0 {vddio}
Esp2 sp2 0 dp 0 {vddio*b2}
Esp1 sp1 0 dp 0 {vddio*b1}
Esp0 sp0 0 dp 0 {vddio*b0}
Esnm snm 0 dn 0 {vddio}
Esn2 sn2 0 dn 0 {vddio*b2}
Esn1 sn1 0 dn 0 {vddio*b1}
Esn0 sn0 0 dn 0 {vddio*b0}
Rpm spm ipm 200
Rp2 sp2 ip2 200
Rp1 sp1 ip1 200
Rp0 sp0 ip0 200
Rnm snm inm 200
Rn2 sn2 in2 200
Rn1 sn1 in1 200
Rn0 sn0 in0 200

XPM vddio_d 0 ipm en gp_main predrv_pm
XP2 vddio_d 0 ip2 en gp2 predrv_p4
XP1 vddio_d 0 ip1 en gp1 predrv_p2
XP0 vddio_d 0 ip0 en gp0 predrv_p1
XNM vddio_d 0 inm en gn_main predrv_nm
XN2 vddio_d 0 in2 en gn2 predrv_n4
XN1 vddio_d 0 in1 en gn1 predrv_n2
XN0 vddio_d 0 in0 en gn0 predrv_n1
XOUT vddio_o 0 gp_main gp2 gp1 gp0 gn_main gn2 gn1 gn0 pad out_stage

* core side: vdd ramps from 0 in 5 ns; DOUT at core level behind 200 ohm with
* 0.2 ns edges; each code pin tied to vdd or vss behind 200 ohm by its bit
Vdd vdd 0 pwl(0 0 5n {vdd})
Edc dcs 0 dp 0 {vdd}
Rdc dcs dcore 200
Ec2 c2s 0 vdd 0 {b2}
Ec1 c1s 0 vdd 0 {b1}
Ec0 c0s 0 vdd 0 {b0}
Rc2 c2s c2 200
Rc1 c1s c1 200
Rc0 c0s c0 200
XLG vdd 0 dcore c2 c1 c0 c2 c1 c0 lpu_m lpd_m lpu2 lpu1 lpu0 lpd2 lpd1 lpd0 leg_gate
Clpum lpu_m 0 5f
Clpdm lpd_m 0 5f
Clpu2 lpu2 0 5f
Clpu1 lpu1 0 5f
Clpu0 lpu0 0 5f
Clpd2 lpd2 0 5f
Clpd1 lpd1 0 5f
Clpd0 lpd0 0 5f

* load: 10 pF at PAD, through a 0 V source that measures its charging current
Vml pad padc 0
Cl padc 0 10p

.save v(pad) i(vmo) i(vml) v(dcore) v(lpu_m) v(lpd_m)
.options method=gear reltol=1e-4
.tran 10p {t0+12*tb+3n}

* slew, 20-80 % of VDDIO
.meas tran tf80 when v(pad)={0.8*vddio} fall=1 td={t0+4*tb}
.meas tran tf20 when v(pad)={0.2*vddio} fall=1 td={t0+4*tb}
.meas tran tr20 when v(pad)={0.2*vddio} rise=1 td={t0+9*tb}
.meas tran tr80 when v(pad)={0.8*vddio} rise=1 td={t0+9*tb}
.meas tran slew_fall_vns param='0.6*vddio/(tf20-tf80)*1e-9'
.meas tran slew_rise_vns param='0.6*vddio/(tr80-tr20)*1e-9'
* crowbar: on the fall, all charge from vddio into out_stage; on the rise, what
* vddio delivers beyond the pad's charge. Windows of 0.8 bit from the input edge.
.meas tran qf_io integ i(vmo) from={t0+4*tb} to={t0+4.8*tb}
.meas tran qr_io integ i(vmo) from={t0+9*tb} to={t0+9.8*tb}
.meas tran qr_pad integ i(vml) from={t0+9*tb} to={t0+9.8*tb}
.meas tran crowbar_pc param='max(qf_io, qr_io-qr_pad)*1e12'
* swing: each bit's level reached toward its rail, in a window shifted by 2 ns
.meas tran v1 max v(pad) from={t0+1*tb+2n} to={t0+2*tb+2n}
.meas tran v2 max v(pad) from={t0+2*tb+2n} to={t0+3*tb+2n}
.meas tran v3 max v(pad) from={t0+3*tb+2n} to={t0+4*tb+2n}
.meas tran v4 min v(pad) from={t0+4*tb+2n} to={t0+5*tb+2n}
.meas tran v5 max v(pad) from={t0+5*tb+2n} to={t0+6*tb+2n}
.meas tran v6 min v(pad) from={t0+6*tb+2n} to={t0+7*tb+2n}
.meas tran v7 min v(pad) from={t0+7*tb+2n} to={t0+8*tb+2n}
.meas tran v8 min v(pad) from={t0+8*tb+2n} to={t0+9*tb+2n}
.meas tran v9 max v(pad) from={t0+9*tb+2n} to={t0+10*tb+2n}
.meas tran v10 min v(pad) from={t0+10*tb+2n} to={t0+11*tb+2n}
.meas tran v11 max v(pad) from={t0+11*tb+2n} to={t0+12*tb+2n}
.meas tran vone param='min(min(min(v1,v2),min(v3,v5)),min(v9,v11))'
.meas tran vzero param='max(max(v4,v6),max(max(v7,v8),v10))'
* leg_gate main-leg delays, 50 % to 50 % of vdd
.meas tran tgu trig v(dcore) val={vdd/2} rise=1 td={t0+9*tb-1n} targ v(lpu_m) val={vdd/2} rise=1 td={t0+9*tb-1n}
.meas tran tgd trig v(dcore) val={vdd/2} fall=1 td={t0+4*tb-1n} targ v(lpd_m) val={vdd/2} rise=1 td={t0+4*tb-1n}
.meas tran leg_gate_tpd_ps param='max(tgu, tgd)*1e12'
.meas tran swing_pct param='100*min(vone, vddio-vzero)/vddio'
.end
