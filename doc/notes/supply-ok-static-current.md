# supply_ok: static current and trip level

Failure 1: the first cut (sense NMOS 0.5u/2u, a strong 0.3u/1u PMOS pull-up
switched off by vdd_ok, and four 0.3u/10u PMOS in series as the always-on
pull-up) never tripped at tt: VDD = 1.2 V could not pull the node down, the
strong pull-up stayed on and VDDIO drew 5.6 uA (benches/supok.sp).
Cause: a 1.2 V gate cannot beat a 3.3 V PMOS of similar W/L. Fix: sense NMOS
1u/2u against a strong pull-up of 0.3u/13u, sized from DC sweeps so that the
NMOS sinks its current (about 2 uA at tt) near VDD = 0.9 V.

Failure 2: the always-on stack of four gave 0.25 uA at tt; eight gave 0.13 uA
at tt but 0.23 to 0.27 uA at 3.6 V VDDIO and -40 C (budget 0.2 uA).
Cause: the stack sees VDDIO - VDD on its gates, up to 2.5 V. Fix: sixteen
0.3u/10u in series. Measured iq_ua: 0.063 at tt, 0.133 at sf, -40 C, 3.6 V.

Trip against lvl_up's follow level (same bench, schematic, VDD at the corner's
value except where noted): trip_up_v lies 0.13 to 0.24 V above lvl_follow_v
at every point run, and at most 1.02 V (ss, -40 C, 3.6 V VDDIO). The falling
trip is 0.25 to 0.33 V lower (the strong pull-up is off by then), below
lvl_follow_v: as VDD falls, the shifters stop following before vdd_ok drops
and hold their last state.
