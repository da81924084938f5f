# cmp: input offset under mismatch

## First cut: 8.5 mV sigma (superseded)

Failure: the first cut (one-stage PMOS StrongARM, pair 4u x 0.75u) had an
offset sigma of 8.5 mV over 20 fixed-seed samples at tt (benches/cmp.sp),
3 sigma about 25 mV, against a budget of a third of the smallest firing step:
about 8 mV at the slow corner (the design review, D2).

Cause: the pair's source is pulled to VDDIO as evaluation starts, so the pair
runs at 1 to 2 V of overdrive and its integration gain (gm/I times the
threshold that ends each phase) is about 1. The cross-coupled devices' Vth
mismatch then reaches the input almost undivided: a 10 mV shift on the NMOS
latch moved the trip point by 6.4 mV and one on the PMOS latch by 5.3 mV at
Vcm 1.2 V (tt), by more than 12 mV at Vcm 0.6 V. Making them large enough
(est. 60 um2 and 30 um2 each) would load the outputs several times over.

Fix: a double-tail comparator (cells/cmp.spice). Stage 1, a current-limited
PMOS tail, the pair and cascodes, integrates onto two small nodes with the pair
near threshold (gain about 20); stage 2, an NMOS latch, starts from those
nodes. A 10 mV shift on a stage-2 input device now moves the trip point by
0.37 to 0.56 mV, on a stage-2 cross-coupled device by about 0.2 mV.

## One instance a side carries one length error

Failure: with the pair as one 40u x 1u instance a side (ng = 8), 20 samples at
tt gave 1.42 mV sigma, against about 1.1 mV summed from the parts.

Cause: the kit's mismatch model draws the Vth error from the device's area but
the length error (3 nm) once an instance, whatever its width: one 40u
instance carries a 0.3% current error, about 0.5 mV at the input.

Fix: eight separate 5u x 1u units a side, as they will be drawn (common
centroid with dummies): 1.10 mV over the same 20 seeds.

## Hysteresis from the latch's memory

Failure: with p and q (stage 2's outputs) driving the SR latch's NAND inputs
directly, the trip point moved by 3.5 mV between the up and the down ramp; it
did not move with the input source impedance (1 ohm gave the same).

Cause: the latch's internal nodes hold the last decision through the
precharge, so the gate capacitance that p and q see, and with it stage 2's
balance, depended on the last decision.

Fix: p and q each drive one equal inverter and nothing else; the latch, the
tail control and the reset take the inverters' outputs. Hysteresis fell to
the ramp's quantisation (0.9 mV with 0.4 mV a cycle).

## Result

benches/cmp.sp, 20 fixed-seed samples (`signoff sim signoff/ustslew.toml cmp
--corner tt,slow --samples 20`), Vcm 0.6 V and VDDIO - 1.2 V: sigma 1.05 to
1.11 mV; mean 0.34 to 0.45 mV (these seeds; nominal -0.1 mV); mean plus
3 sigma at most 3.77 mV (tt, Vcm 0.6 V). With the 1.1 mV kick left at the
decision that is about 4.9 mV, under a third of a 20 to 25 mV firing step
(7 mV). The same seeds at -40 C and 125 C, and at the fast corner, gave
sigma 1.04 to 1.20 mV with the cell before its last two changes (m1, m2
switches removed, rst buffered).
