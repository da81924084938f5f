# cmp: kickback of the PMOS StrongARM

Failure: the first cut of `cmp` (PMOS pair 4u x 0.75u, no compensation) moved
a 1 pF input behind 10 kohm by 22 mV at tt (benches/cmp.sp, `kick_mv`), and
by 21 mV at the instant of the decision. That is above 10% of a 100 to 200 mV
detector step (the architecture plan, Technique and budgets), and a common-mode
kick turns into a differential error wherever the two inputs have unequal
source impedances (detector capacitor against reference).

Cause: at the start of evaluation the tail rises from about Vcm + |Vth| to
VDDIO and the pair inverts: its channel charge, Cox W L (VDDIO - Vcm - Vth),
about 15 to 20 fC, is drawn through the gates. Drain overlap adds a few fC as
the x nodes rise from vss.

Fix: a copy of each input device with source and drain on clkb (XMD1, XMD2).
It is inverted in precharge, when the pair is off, and off in evaluation, when
the pair is on, so each input's gate charge stays nearly constant. Measured
(benches/cmp.sp, schematic, Vcm 1.2 V): at tt the kick at the decision fell
from 21 to 5.2 mV and the peak from 22 to 14.4 mV; the peak is now a short
negative dip (about 0.15 ns) where the copies turn off just before the tail
rises. Offset and delay barely moved (delay 0.77 to 0.86 ns at tt).

Left open: the peak is 18 to 22 mV at the fast corner with Vcm 0.6 V (largest
overdrive). Timing the copies' turn-off to the tail's rise (a separate,
slower driver) would lower it; not tried.


Later, with the cross-coupled devices lengthened (see cmp-offset): kick at the
decision 4.3 mV, peak 14.4 mV, at tt.
