# leg_gate: pull-down side later than estimated

Seen: the first estimate put the pull-down outputs one inverter, about 15 ps,
behind the pull-up outputs. On the driver bench (dout behind 200 ohm with a
0.2 ns edge, 5 fF loads) dout to pu_main measured 106 ps and dout to pd_main
164 ps at tt (150 and 236 ps at the slow corner): 58 to 86 ps apart.

Cause: the shared inverter that makes !dout drives four NAND2 inputs plus its
wire from a slow input edge, so its delay is several times a loaded inverter's
from a sharp edge. The two sides' parity differs (pu follows dout, pd its
complement), so they cannot have the same gate depth from one input.

Effect and status: on a rising pad edge the NMOS legs are told to turn off
about 60 ps after the PMOS legs are told to turn on. The pre-drivers' skew
(turn-off fast, turn-on slow through rsil) absorbs it: the driver bench's
crowbar charge stays under 1.3 pC against a 3.0 to 3.6 pC limit, but that
bench feeds the pre-drivers from matched stand-ins, so the top bench must
confirm it with the real level shifters. Open: a matched complementary stage
(inverter beside a transmission gate) would remove the skew.
