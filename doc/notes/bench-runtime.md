# Monitor bench: 300 ns took 112 s

Failure: the first monitor run at tt was stopped after 8 minutes; 300 ns of it,
run alone, took 112 s, against a budget of 1.5 minutes for the whole bench.

Causes, found one at a time on the same 300 ns:
- `.tran 20p T` lets ngspice step at most 20 ps everywhere (its default maximum
  step is the print step when that is smaller than T/50): 112 s.
- The package inductors (1 nH) rang against the little on-chip capacitance:
  about 800 time points around each clock edge.
- gear integration with reltol 1e-4 took about twice the points of trap with
  the default reltol 1e-3.

Fix: `.tran 20p T 0 1n` (1 ns maximum step), 200 pF of on-die decoupling with
1 ohm in series in each bench's package estimate, and `.option reltol=1e-3`
with trap integration in the top, monitor and powerup decks. The whole monitor
bench then took 90 s at tt and the top bench 176 s, with the same counts.
A run that lets 1 ns pass between points was tried with tstep = 1 ns too: it
stopped at 10 ps with "timestep too small" at the reference's B-source, so the
print step stays at 20 ps.
