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
no measurement. Shown by: the logic's miss rule in rtl/ustslew_logic.sv; the
``powerup`` bench (VDD first) reads ``miss`` after the first detection.

2. vdd_ok may enable the pre-drivers before the level shifters work
------------------------------------------------------------------

With VDDIO up and VDD ramping slowly, each cross-coupled shifter's state is
arbitrary at low VDD. If ``vdd_ok`` rises at about one hv threshold while a
shifter still needs more VDD to overpower its PMOS, pre-drivers are enabled
with ``pu_main`` and ``pd_main`` possibly both on, and the output stage shorts
VDDIO for the rest of the ramp.

What the design does: ``supply_ok`` trips only above the VDD at which every
``lvl_up`` follows its input, and below 1.08 V, at every corner (its bench
prints both levels); the ``powerup`` bench ramps VDD slowly with the shifters
started in opposed states and prints the crowbar charge against a limit.
