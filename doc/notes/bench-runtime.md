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

# The package inductance: two thirds of the monitor and powerup runs

Failure: with det_n, det_p and cmp extracted, one monitor run at tt took
211 s and one powerup run 175 s, run alone; the 38 monitor runs and 16
powerup runs that the rows ask for would not fit the CI's 30 minutes with
the rest.

Cause: 1 nH in each supply pin rang against the chip's small capacitance on
every clock edge: 390 time points a 50 ns cycle with nothing else switching
(19063 points in the 1.75 us monitor run). A maximum step of 2 ns instead of
1 ns (18840 points) and a 0.1 ohm instead of 1 ohm decoupling resistor
(25780 points) did not help.

Fix: the monitor and powerup benches keep the pin's 0.2 ohm and the 200 pF
of decoupling and drop the 1 nH; the top bench, where the driver's 10 mA
edges at 100 and 150 Mb/s pass through it, keeps it. At tt the monitor then
took 7031 points and 68 s; its analog counts moved by 0.006 (7.409 to
7.403, 7.430 to 7.423) and the margins at the firing share by 0.3 mV. The
powerup run took 82 s (order 1) and 77 s (order 4); charge into VDDIO
85.50 against 85.51 pC, pad peak 4.2 against 5.4 mV, both legs on together
0.041 ns a period in power-down, codes unchanged. trap integration took the
monitor run to 51 s but stopped it at tt, -40 C before, so the monitor keeps
gear.
