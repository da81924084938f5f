# Driver bench refused at more than one corner: no core supply

Seen: `signoff sim` ran the first driver bench at tt alone, but refused it
over tt, slow and fast with "the deck of bench drv never uses {vdd}". The deck
held only VDDIO circuits (pre-drivers and out_stage, with sources standing in
for the level shifters), so the corners' core supply reached nothing.

Cause: the bench did not exercise the core side of the driver at all; the
house rule is that a bench takes the core supply from {vdd}.

Fix: leg_gate now runs in the bench on a core supply ramped from {vdd}, on the
same data and code, each output loaded by 5 fF (a level shifter's input), and
the bench prints `leg_gate_tpd_ps`. The pre-drivers' inputs still come from
the VDDIO stand-ins, so the driver figures are those of the pre-drivers and
out_stage alone.
