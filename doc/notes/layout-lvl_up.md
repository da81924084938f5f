# lvl_up layout: the latch's nodes coupled to each other

The level shifter drawn by layout/lvl_up.py (the architecture plan, Layout),
checked with signoff's DRC (the kit's KLayout decks), LVS (Magic and netgen)
and extraction (signoff/lvl_up.toml), and simulated alone with
benches/lvl_up_alone.sp (in from an ideal core-level step, out into one
pre-driver's NAND2 input and 5 fF; delay from in at VDD/2 to out at VDDIO/2,
the larger of rise and fall) at 1.08 V core and 3.6 V VDDIO, the five
corners.

DRC and LVS passed at the first run: 18 devices on each side, the four
dummies (gate, source and drain on vss or vddio) dropped as shorted, so the
schematic carries none. The estimated wire loads (XCW1 to XCW4) left
cells/lvl_up.spice with the drawing.

Schematic (no wire loads): 0.412 ns (fast) to 0.767 ns (slow), tt 0.547 ns;
the falling edge is the slower one at every corner (nb raised by the 0.4u
PMOS).

## The first cut: 10.5% slower than the schematic at the slow corner

Failure: the first cut, extracted, took 0.848 ns at the slow corner against
the schematic's 0.767 ns, past the 10% that the row allows (tt 0.596 ns).

Cause: na and nb coupled to each other by 1.33 fF, and the two nodes move in
opposite directions at every edge, so the coupling counts about twice on
the node that the weak PMOS raises. Both output buffers stood right of the
pair, so nb and na ran side by side on Metal2 tracks 0.9 um apart over 6 um
and the buffers' gate lines ran side by side across the channel. In a copy
of the slow-corner netlist the coupling alone, set to zero, gave 0.761 ns;
every wiring capacitor set to zero gave 0.601 ns (the extracted devices
carry no pre-layout estimates, so they are faster than the schematic's).

A vddio shield track between nb and na halved the coupling (0.64 fF) but
added 1.3 fF to vddio on each node: 0.856 ns, worse.

Fix: the out buffer left of the pair, by nb's side, and the outb buffer
right of it, by na's, mirror images about the pair's axis, so that nb and na
run out to opposite sides and lie side by side only over the pair. Extracted
now: na to nb 0.54 fF; na 3.3 fF and nb 3.5 fF in all.

## Extracted block (signoff run signoff/lvl_up.toml: SIGNOFF PASS)

| corner | schematic, ns | extracted, ns | over |
|---|---|---|---|
| tt | 0.547 | 0.576 | 5.2% |
| slow | 0.767 | 0.815 | 6.2% |
| fast | 0.412 | 0.431 | 4.5% |
| sf | 0.553 | 0.581 | 5.0% |
| fs | 0.554 | 0.582 | 5.2% |

Area (lvl_up.area_um2) 370.1 um2; extracted wiring (lvl_up.wiring_fF)
16.9 fF.

## In the whole circuit's benches (signoff/ustslew.toml, signoff sim)

- Bench lvl (row lvl_up_delay's point: slow, -40 C, 1.08 V core, 3.6 V
  VDDIO), the extracted block against the schematic with its estimated wire
  loads: up_delay_ns 0.728 against 0.729 ns, up_duty_err_ns 0.0093 against
  0.0097 ns, upb_delay_ns 0.961 against 0.963 ns.
- Bench drv (tt, -40 and 125 C) does not instantiate lvl_up (it drives the
  pre-drivers from VDDIO-level sources): slews 1.6212 / 1.6327 V/ns (-40 C)
  and 1.2036 / 1.2552 V/ns (125 C), crowbar 0.826 and 0.836 pC, swing 100%,
  the same to the last digit before and after.

## The bench's input edge

The first bench stepped in from an ideal source in 20 ps. It now feeds in
through 1 kohm (about leg_gate's output stage) from a source with 0.1 ns
edges, and takes the delay from that source's VDD/2. `signoff sim` of bench
lvl_up_alone at the five corners at 1.08 V core and 3.6 V VDDIO (ns, fast /
tt / slow / sf / fs): schematic 0.441 / 0.577 / 0.795 / 0.582 / 0.583,
drawn 0.458 / 0.603 / 0.842 / 0.608 / 0.612 (+3.9 to +5.9%). The row's
bounds, the schematic's ends widened by 10% as before, moved with the
figure from 0.37 to 0.84 ns to 0.39 to 0.88 ns; the drawn block is 4.3%
inside the upper one.
