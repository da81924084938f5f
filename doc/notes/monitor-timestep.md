# Monitor bench: "timestep too small" at tt, -40 C

Failure: with the detectors of attempt 2 (doc/notes/r1-sf-fs.md) the monitor
bench at tt, -40 C stopped at 935 ns (in the second detection) with
"Timestep too small ... trouble with node lvddio", the package inductor's node
on the VDDIO supply. The same deck at tt 27 C, 125 C and at the slow corner
ran through.

Cause: trapezoidal integration ringing on the supply's package inductor
against the on-die decoupling while the detectors' larger capacitors (Cp of
495 and 660 fF) switch; KLU alone did not stop it, nor did reltol 1e-4.

Fix: `method=gear` beside `klu` and reltol 1e-3 in the top, monitor and
powerup decks. Run on a copy of the failing deck: gear with KLU ran through
in 140 s; trap without KLU also ran through but took 160 s on the same loaded
machine, so gear with KLU stays.

Later: gear is not a cure for every deck. The powerup bench's power-down
order (DOUT toggling at 5 MHz) stopped with "timestep too small" under gear at
all five corners, on the driver's edges (fast at 0.59 us, fs at 0.34 us, before
VDD falls), and reltol 1e-4 with gear stopped too; trap with KLU ran it
through (198 s at the fast corner). So the monitor deck, which has no driver,
keeps gear, and the top and powerup decks, which drive the pad, keep trap.

Later still: every deck that counts (top, monitor, det and the model's decks)
now solves with one setting, trapezoidal with chgtol 1e-16, reltol 1e-3, KLU,
1 Tohm shunts and at most 1 ns a step (the note "Solver setting"); the
monitor deck has no pins' 1 nH, and all 21 top runs and 39 monitor runs of the
signoff run finished on it. The powerup deck, which counts only to see a miss,
keeps gear with at most 1 ns a step (the note on bench run times).
