ustslew: cases of the plan's second review
==========================================

Cases found by reading the plan and the specification in a second review of
the plan. Each entry says what the case is, in this project's words, what the
design now does about it, and which run shows it.

1. Reset released before VDDIO is up
------------------------------------

With VDD up and VDDIO still at 0 V, a core power-on reset that releases
``rst_n`` lets the counter run to 15 with neither comparator able to fire:
``done`` rises, both codes stay 7 and both clocks stop, so the pad later drives
with every leg until the next reset. Fast silicon then has up to 2.75 times its
intended drive. The same happens with late references.

What the design does: the top ports and the datasheet state that ``rst_n``
must stay low until VDD, VDDIO, VREFN and VREFP are in range, and the logic has
a ``miss`` output, high once ``done`` is high without a valid report from both
comparators (never, or before count 2), so the system sees that the codes are
no measurement. Shown by: the ``powerup`` bench, order 3 (VDD up, ``rst_n``
released while VDDIO is at about 0.4 V and still ramping), at tt on the
schematic: ``done`` 1, both codes 7, ``miss`` 1, kept as the project's row
``powerup_early_reset``. The case held for the plan; a detection run without
VDDIO still ends with all legs on, but no longer silently.

2. vdd_ok may enable the pre-drivers before the level shifters work
------------------------------------------------------------------

With VDDIO up and VDD ramping slowly, each cross-coupled shifter's state is
arbitrary at low VDD. If ``vdd_ok`` rises at about one hv threshold while a
shifter still needs more VDD to overpower its PMOS, pre-drivers are enabled
with ``pu_main`` and ``pd_main`` possibly both on, and the output stage shorts
VDDIO for the rest of the ramp.

What the design does: ``supply_ok`` trips only above the VDD at which every
``lvl_up`` follows its input, and below 1.08 V, at every corner: its bench
gave trips of 0.80 to 0.98 V at the five corners and both temperature ends,
at least 0.14 V above the level where a shifter follows (rows
``supply_ok_trip`` and ``supply_ok_margin``). The ``powerup`` bench, order 1,
holds VDDIO up, starts the driver's main pull-up and pull-down shifters in
opposed states and ramps VDD over 4 us (a 1 ms ramp was not run): the pad
stays under 7 mV and the VDDIO pin takes at most 128 pC over the ramp at the
five corners (rows ``powerup_pad`` and ``powerup_charge``, limit 300 pC). The
case held for the plan, which gave supply_ok no trip level; the built design
does not show it.
