# Pre-driver layouts: the kit's rules, the schematic's junctions, the input wire

The eight pre-drivers drawn by layout/predrv.py (the architecture plan,
Layout), one drawing function sized from a table that must match
cells/predrv_*.spice (tests/test_predrv_table.py reads both), checked with
signoff/predrv.toml: the kit's DRC deck, LVS (Magic and netgen), extraction,
and bench predrv_alone (all eight at once, in from an ideal VDDIO-level step,
en high, each out into its own leg's hv devices from out_stage) at the five
operating corners.

Floorplan, bottom to top: the rsil, folded once; the ptap strip (vss); the
NMOS row; a channel of Metal2 tracks; the PMOS row in its n-well; the ntap
strip (vddio). Columns left to right: NAND2, the inverters, the output stage,
two Metal3 risers down to the rsil's terminals. in and en enter at the left
edge, out leaves at the right edge. Devices wider than 2 um are drawn as equal
fingers of at most 2 um, sources on the outer stripes.

## DRC

- M2.d (Metal2 area at least 0.144 um2), 2 to 6 a block: a drain strap on a
  single finger was the 0.3 x 0.3 um box under its via (0.09 um2). Fix: every
  strap runs 0.25 um past its outer vias (0.15 um2 on one finger).
- Pin.f_M2 (1 a block, second cut): en's pin stayed on the track that en had
  left when it was rerouted (below). Fix: the pin on en's new track.

## LVS

Matched at the first run on all eight, with the schematics' single-finger
devices against the drawn fingers (netgen adds parallel widths). The second
cut's misplaced en pin (above) left the port en open in all eight; fixed with
the pin. The rsil bodies are not compared (below).

## The extracted blocks were up to 12% faster than the schematics

Failure: on the first cut, extracted, every pre-driver but predrv_n1 turned on
faster than its schematic (with its wire-load estimates removed): predrv_pm
238 against 271 ps at the fast corner, 12% faster, under the bound 10%
below the schematic's range; predrv_p4, predrv_p2, predrv_nm and predrv_n4
also lay under theirs at the fast corner.

Cause, two parts:
- the schematics' junction areas were those of separate single-finger devices
  (w x 0.34 um on each side), while the layout draws fingers of at most 2 um
  that share inner stripes, and the NAND's devices share their inner stripes
  (a and s1x): predrv_pm's stage 2 NMOS (8 um), for one, had a drain area of
  2.72 um2 against 1.52 um2 drawn (four fingers, two inner drain stripes).
- the kit's MOS models add an overlap and fringe estimate when pre_layout = 1
  (lov 10 nm longer, cfrw 1.2e-16/ng), as a schematic has it; signoff gives
  the extracted devices pre_layout = 0 and the extraction's own wiring.
  With pre_layout = 1 put back into the extracted netlist (scratch copy, fast
  corner) predrv_pm took 294 ps, 8% more than its schematic: the kit's
  estimate is larger than the drawn wiring here.

Fix: the schematics' ng, ad, as, pd and ps as drawn (the kit's own formulas
for a device of ng fingers with z1 = 0.34 um outer and z2 = 0.38 um inner
stripes, which equal Magic's figures for the drawn fingers); widths and
lengths unchanged. The schematic then gives predrv_pm 258 ps at the fast
corner, the drawn block 238 ps (7.8% faster). The rows' bounds are set from
this schematic.

## in and en: 6.6 fF between two long tracks

Failure: in the first cut the in and en tracks ran side by side, 0.7 um
apart, from the left edge to the NAND (about 60 um in the NMOS legs, whose
130 um rsil sets the block's width, 40 um in the PMOS legs): en to in 6.6 fF
in the NMOS legs and 3.6 fF in the PMOS legs, so in (en is static) carried
about 10 fF of wire in the NMOS legs and 5.6 fF in the PMOS legs, as much as
the NAND's gates, and unequal between the legs.

Fix: en runs on the channel's lowest track as far as the rows and rises to
its own track there on Metal3, 2.1 um from in; all eight have the same reach
from the left edge to the NAND (the NMOS legs'). Extracted now, in every
block: in 3.57 fF to vss and 1.86 fF to en, en 3.54 to 3.61 fF to vss.

## The folded rsil against the schematic's

The kit's rsil PCell folds a resistor as segments, each with its own contact
heads, joined on Metal1 (NumberOfSegments, SegmentConnection = Serial); it
draws no bends, so b stays 0 in the schematics. Magic extracts each segment as
an rsil of its own length (two in series here), and the kit's model gives
each its contact resistance rz = 4.5 ohm um / w at both ends: one fold adds
one pair, 1.0% of R at 130 um and 1.5% at 86 um; a second fold would add
2.0% and 3.0%. So each rsil is folded once, two segments of 65 or 43 um.

Check, tt (res_typ), ngspice on the kit's rsil model, 1 mA through the
schematic's resistor and through the two extracted segments in series:

| block | schematic (ohm) | extracted (ohm) | difference |
|---|---|---|---|
| predrv_n1 | 1768.0 | 1786.0 | +1.02% |
| predrv_n2 | 901.2 | 910.2 | +1.00% |
| predrv_n4 | 455.0 | 459.5 | +0.99% |
| predrv_nm | 304.3 | 307.3 | +0.99% |
| predrv_p1 | 1175.7 | 1193.7 | +1.53% |
| predrv_p2 | 599.2 | 608.2 | +1.50% |
| predrv_p4 | 302.5 | 307.0 | +1.49% |
| predrv_pm | 302.5 | 307.0 | +1.49% |

## Turn-on delay alone (ps), schematic and drawn

Schematic (junctions as drawn, no wire loads) and extracted block, bench
predrv_alone; the rows' bounds are 10% beyond the schematic's range.

| block | schematic tt / slow / fast / sf / fs | drawn tt / slow / fast / sf / fs | bounds |
|---|---|---|---|
| predrv_pm | 340 / 496 / 258 / 345 / 337 | 314 / 458 / 238 / 319 / 310 | 232 to 546 |
| predrv_p4 | 335 / 489 / 254 / 340 / 332 | 309 / 452 / 234 / 314 / 306 | 228 to 538 |
| predrv_p2 | 287 / 423 / 216 / 290 / 286 | 265 / 391 / 199 / 269 / 264 | 194 to 465 |
| predrv_p1 | 276 / 410 / 205 / 278 / 277 | 265 / 395 / 197 / 268 / 265 | 184 to 451 |
| predrv_nm | 300 / 444 / 222 / 295 / 308 | 283 / 420 / 209 / 277 / 292 | 200 to 488 |
| predrv_n4 | 287 / 426 / 212 / 281 / 296 | 273 / 407 / 200 / 266 / 283 | 190 to 469 |
| predrv_n2 | 288 / 430 / 210 / 280 / 298 | 283 / 426 / 205 / 274 / 295 | 188 to 474 |
| predrv_n1 | 298 / 448 / 215 / 288 / 310 | 318 / 484 / 228 / 307 / 333 | 193 to 494 |

The narrowest margins: predrv_pm at the fast corner (238 ps, 2.6% above its
bound) and predrv_n1 at the slow corner (484 ps, 2.0% under its bound). n1 is
the only block slower than its schematic: its internal nodes carry 1.6 to
2.4 fF of wire each against gates of 0.5 to 1.5 um.

## Area and wiring

signoff run -j 2 signoff/predrv.toml (SIGNOFF PASS):

| block | area_um2 | wiring_fF |
|---|---|---|
| predrv_pm | 1464.5 | 48.9 |
| predrv_p4 | 1464.5 | 48.9 |
| predrv_p2 | 1215.8 | 35.3 |
| predrv_p1 | 1118.6 | 29.2 |
| predrv_nm | 1572.1 | 70.9 |
| predrv_n4 | 1377.9 | 55.9 |
| predrv_n2 | 1193.1 | 41.3 |
| predrv_n1 | 1111.2 | 34.1 |

The folded rsil sets each block's width (about 69 um); the devices take the
right 20 to 25 um. wiring_fF counts the rsil bodies, which Magic gives as two
nets of their own with 8.5 to 17 fF each to vss; those nets connect to nothing
in the netlist (the rsil model carries its body's capacitance itself), so the
simulated wiring is that much smaller.

## The driver bench at tt before and after

signoff sim signoff/ustslew.toml drv --corner tt --samples 0 (code 3), with the
schematics and estimated wire loads before, the extracted pre-drivers after:

| figure | -40 C before | -40 C after | 125 C before | 125 C after |
|---|---|---|---|---|
| slew_fall_vns | 1.6212 | 1.6215 | 1.2036 | 1.2039 |
| slew_rise_vns | 1.6327 | 1.6324 | 1.2552 | 1.2550 |
| crowbar_pc | 0.8256 | 0.8263 | 0.8361 | 0.8366 |
| swing_pct | 100 | 100 | 100 | 100 |

The pad's edges come about 5 ps earlier (tf80 55.859 to 55.812 ns at -40 C).

## The bench's input edge

The first bench stepped every input from an ideal source in 10 ps. It now
drives each pre-driver's input through 1 kohm of its own from a source with
a 0.15 ns edge (about what lvl_up's output buffer gives), and the delay is
taken from that source's 50% point. `signoff sim` of bench predrv_alone at
the five corners, the schematic (the configuration with `layout = ""`) and
the drawn blocks (ps, fast / tt / slow / sf / fs):

| block | schematic | drawn | drawn / schematic at slow |
|---|---|---|---|
| predrv_pm | 281 / 365 / 522 / 370 / 361 | 265 / 343 / 490 / 349 / 340 | -6.2% |
| predrv_p4 | 277 / 360 / 515 / 365 / 357 | 262 / 338 / 483 / 344 / 335 | -6.2% |
| predrv_p2 | 239 / 312 / 448 / 315 / 310 | 226 / 295 / 422 / 299 / 293 | -5.8% |
| predrv_p1 | 226 / 299 / 434 / 302 / 299 | 221 / 293 / 425 / 296 / 292 | -2.2% |
| predrv_nm | 245 / 325 / 469 / 320 / 332 | 236 / 313 / 452 / 307 / 321 | -3.8% |
| predrv_n4 | 234 / 311 / 452 / 306 / 319 | 226 / 302 / 438 / 296 / 311 | -3.0% |
| predrv_n2 | 228 / 309 / 455 / 303 / 319 | 228 / 310 / 456 / 302 / 320 | +0.3% |
| predrv_n1 | 230 / 317 / 471 / 308 / 328 | 248 / 342 / 512 / 332 / 356 | +8.6% |

The rows' bounds are the schematic's ends widened by 10%. predrv_n1, the
smallest NMOS leg (0.5 um rsil, 1 um output devices), is the one drawn block
slower than its schematic: 512 ps at slow against a bound of 519 ps (1.4%
inside). Cause: its drawn internal nodes carry 0.8 to 1.1 fF each (a 0.92,
c 0.79, out 1.08 fF to vss in the extraction) where its schematic, its wire
estimates gone with the drawing, carries none; its stage gates are 0.5 to
1.5 um, a few fF, so the wiring is a large share. The schematic with those
three loads added (a scratch copy, bench predrv_alone at slow) gives 501 ps,
most of the 41 ps; the folded rsil's second contact pair adds about 1%. It
stands in the design review's table as a move of more than 5%.
