# vddio_ok: the early-reset miss

## Failure

Powerup bench, order 3, tt (VDD up, VDDIO ramping 0 to 3.3 V from 0.5 to
4.5 us, rst_n released at 1.035 us with VDDIO at 0.44 V, a use the datasheet
forbids): codes 1 and 1, miss 0, so the system could not see that the codes
measure nothing (row `powerup_early_reset`, at least 1).

    signoff sim signoff/ustslew.toml powerup --corner tt --samples 0 --at temp=27 --at order=3

## Cause

The comparators' output SR latches power up in either state. Below about
0.45 V of VDDIO the reset line reached 0.1 V only, so the reset before the
release did not clear them; after the release it is low (released), and the
phases had not started yet. At tt both latches had come up set; the
level-downs passed that on once VDDIO reached 0.78 V (1.44 us, both
comparators in the same step), and the logic took it as a first report at
a count of 2 or more: a valid-looking code.

The same deck, copied with the supplies, temperature and kit sections of each
point and cut at 2.5 us, was run at 11 points (tt at 27, -40 and 125 C; the
other corners at -40 and 125 C, sf and fs at 27 C too). The comparators
reported at VDDIO 0.62 V (fs, 125 C) to 0.92 V (sf, -40 C) with codes 0 to 5
and miss 0; at ff 125 C, sf 125 C and ss -40 C they reported nothing (miss 1).
With VDDIO held at 1.0, 1.4, 1.8 or 2.2 V from before the release (tt, same
deck), the comparators reported nothing and the count timed out (codes 7 and
7, miss 1): the monitor misbehaves where its latches were never cleared, not
above about 1 V.

## Fix

cells/vddio_ok.spice: a VDDIO-good condition, vio_ok, and rst_hold a NAND3,
rst_d = !(rstb & vdd_ok & vio_ok). vio_ok is low until VDDIO has been seen
above the trip since det_rst's release; the monitor stays in reset, the count
times out and the logic raises miss with codes 7 and 7, as the architecture
intends for this case. The sensor is a ratio fight between an hv PMOS and an
hv NMOS mirroring an NMOS diode's current (trip about Vgs(n) + Vsg(p)); it
runs from det_rst's release until it sees VDDIO good, then vio_ok latches and
the sensor stops. det_rst high clears the latch. Nothing but leakage flows
while det_rst is high or once vio_ok has latched.

## Figures

vddio_ok alone (bench viook: 50 ns samples every 100 ns on 20 us ramps; the
rows `vddio_ok_trip`, `vddio_ok_floor`, `vddio_ok_idle_current`,
`vddio_ok_held_current`, all met):

    signoff sim signoff/ustslew.toml viook --samples 0 -j 3

| Point | trip up / down (V) | vio_ok after rstb_in (ns) | rst_d falls after rstb_in (ns) | idle / held current (nA) | charge a sample (fC) |
|---|---|---|---|---|---|
| tt, -40 C | 2.284 / 2.291 | 1.25 | 1.39 | 0.020 / 0.029 | 199 |
| tt, 125 C | 1.787 / 1.776 | 1.75 | 1.97 | 0.165 / 0.264 | 211 |
| slow, -40 C | 2.494 / 2.503 | 2.05 | 2.23 | 0.020 / 0.030 | 177 |
| slow, 125 C | 2.001 / 2.005 | 2.49 | 2.78 | 0.071 / 0.107 | 178 |
| fast, -40 C | 2.074 / 2.086 | 0.91 | 1.03 | 0.022 / 0.031 | 233 |
| fast, 125 C | 1.554 / 1.541 | 1.34 | 1.52 | 0.635 / 1.045 | 255 |
| sf, -40 C | 2.347 / 2.358 | 1.29 | 1.45 | 0.020 / 0.029 | 203 |
| sf, 125 C | 1.854 / 1.860 | 1.80 | 2.03 | 0.200 / 0.329 | 214 |
| fs, -40 C | 2.230 / 2.224 | 1.22 | 1.35 | 0.019 / 0.028 | 196 |
| fs, 125 C | 1.705 / 1.691 | 1.71 | 1.92 | 0.199 / 0.313 | 207 |

tt, 27 C (`--corner tt --at temp=27`): trips 2.132 / 2.125 V, vio_ok 1.46 ns,
rst_d 1.63 ns, 0.025 / 0.037 nA. The rising trip lies 1.55 to 2.49 V, at
least 0.5 V under the lowest VDDIO (3.0 V) and 0.63 V above the highest VDDIO
at which a comparator reported on the ramp (0.92 V). vio_ok stays under
0.11 V while VDDIO is under 1.0 V (ok_low_v). The rising and falling trips
agree within a sample's 16 mV step. The NAND2 alone released rst_d 0.17 ns
after rstb at tt (a block run in scratch); the release now comes 1.0 to
2.8 ns after it.

Powerup bench, tt, 27 C, beside the same command on commit 9b99a6d (before
the fix):

    signoff sim signoff/ustslew.toml powerup --corner tt --samples 0 --at temp=27 --at order=1,2,3,4 -j 3

| Order | figure | before | now |
|---|---|---|---|
| 1 | q_io_pc / pad_max_v / codes, miss | 85.471 / 0.00548 / 2 2, 0 | 85.466 / 0.00548 / 2 2, 0 |
| 2 | q_io_pc / pad_max_v / codes, miss | 4.797 / 0.00383 / 2 2, 0 | 4.882 / 0.00383 / 2 2, 0 |
| 3 | codes, miss | 1 1, 0 | 7 7, 1 |
| 4 | both_on_ns / pd_extra_pc_per_edge / pd_pad_mid_pct | 0.04251 / 1.6737 / 0.2058 | 0.04250 / 1.6737 / 0.2058 |

(With `--at order=1,2,3,4` every row is printed at every order; only each
row's own orders count: `powerup_pad`, `powerup_charge`, `powerup_valid` at
orders 1 and 2, the power-down rows at order 4, `powerup_early_reset` at
order 3, all met.)

Order 3 at the slow and fast corners, each at its own temperature: codes 7
and 7, miss 1 at both (row `powerup_early_reset` met at both).

    signoff sim signoff/ustslew.toml powerup --corner slow,fast --samples 0 --at order=3 -j 2

The 11 points of the cause, run again with vddio_ok: codes 7 and 7, miss 1,
no comparator report at any of them. rst_d sits at VDDIO and vio_ok at 0 V
from VDDIO 0.50 V (fast, 125 C) to 0.97 V (slow, -40 C) on; done comes at
VDDIO 1.01 to 1.22 V, under every trip.

Monitor bench at tt, beside the same command on commit 9b99a6d:

    python3 benches/run_sim.py monitor tt

| figure | before | now |
|---|---|---|
| n_count (analog) | 8 (7.4031) | 8 (7.4163) |
| p_count (analog) | 8 (7.4233) | 8 (7.4382) |
| detect_power_mw (row 0.3) | 0.15335 | 0.15507 |
| idle_current_ua (row 1) | 0.52811 | 0.52818 |

The release comes 1.5 ns later, which shortens the first phi1 and raises the
analog counts by 0.013 and 0.015; the detect power rose by 1.7 uW (a sample
draws 0.2 pC; the NAND3's gates are larger).

## Design failures on the way

1. Trip spread. The first cut (one NMOS diode under a long PMOS; a sense
   PMOS against an NMOS load with its gate on VDDIO; sensing all through the
   count) tripped at 0.82 V at tt, 125 C, at 1.54 V at ss, -40 C and at 0 V
   at ff, 125 C, and drew 4 to 11 uA; a PMOS diode added to the stack gave
   1.04 to 2.36 V. Cause: the load's current falls with temperature while
   the sense PMOS, far below its zero-temperature-coefficient density, gains
   subthreshold current. Fix: the load mirrors the diode's current, and the
   sense PMOS runs near that density at the trip: 1.40 to 2.44 V.
2. A slow sample. Sized for about 1 uA (0.3u x 12u diode and load, 0.3u x 60u
   feed), the sensor's node y took about 100 ns to settle after the release,
   and vio_ok rose 40 to 90 ns after it at tt, 3.3 V (one to two clock
   cycles late) and not within 50 ns at ss, 125 C. Cause: 15 to 20 fF of long gates moved by
   under 1 uA. Fix: short devices near 2 uA at the trip and 5 to 8 uA at
   3.0 V; so that this current does not flow all through the count (nor in a
   clock stopped mid-count), the sensor stops once it has seen VDDIO good and
   vio_ok is latched until det_rst rises.
3. A latch with no preferred state at low VDDIO. With the latch's devices of
   equal strength and the feed switched off by vio_ok, order 3 at tt still
   missed: codes 2 and 2, miss 0. Between 0.5 and 0.8 V of VDDIO the latch
   and the sensor sat near mid-rail (vio_ok 0.35 V and rst_d 0.37 V at VDDIO
   0.82 V) and the comparators reported at 0.82 V. Cause: there the hv gates
   have little gain and the hv PMOS are weaker than the NMOS, so neither
   state wins; and the feed switch, gated by vio_ok, fed the sensor less as
   vio_ok rose, a feedback toward good. Fix: the devices that hold vio_ok
   low and qb high strong, those that hold vio_ok high and pull qb low long
   and weak (setting needs only the strong set PMOS, so the release is not
   slowed); the feed switch removed, the bottom switches alone stop the
   current. Then rst_d sits at VDDIO from 0.74 V of VDDIO on at tt.

## Not run

- Mismatch samples of vddio_ok (its sensor's devices are 0.25 to 1.2 um2; the trip's
  margins are 0.2 V under 2.7 V and 0.6 V over 0.92 V).
- Orders 1, 2 and 4 of the powerup bench at corners other than tt; the
  crossings (`make crossings`); the whole signoff run. The viook rows add 10
  runs of about 45 s to it.
- Order 3 with a slower clock or a later release: a release between about
  1 V and the trip holds the monitor in reset only until VDDIO reaches the
  trip; if that comes before the count's time-out, the monitor counts on a
  ramping VDDIO and its codes may be wrong with miss low. Like order 3, a use
  the datasheet forbids.
- A layout of vddio_ok: the schematic carries estimated wire loads.
