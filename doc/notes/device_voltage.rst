Device voltage at a clamp's hand-over
=====================================

The specification allows no more than 3.6 V across any device in any bench.
Once the active-diode comparators lost their switched turn-off offsets
(``doc/notes/turn_off.rst``), the receiver on its drawn core put more than
that on a coil terminal at points where the rows had held before.

The bench
---------

``bench/longstep.sp`` holds the receiver at 3 mA to 7 us, steps the load to
10 mA in 100 ns and holds it to ``tend`` (11 us, or 15 us at ff_hot and 2.2 V),
from the regulated levels (VREC 3.0 V, N1 1.5 V, N2 2.0 V); in a forced mode
it starts from the tank law as the forced deck does. Steps are at most
0.25 ns. It prints ``vdev_max`` from 0.3 us, VREC over the new load, the state
at the end and the first time after the step that STATE1 is high.
``long/rectifier_drawn.toml`` runs it on the drawn core: the power stage
from ``make pex-power-stage`` and the three comparators from ``signoff
extract`` of their own configurations, the other blocks from their
schematics. Its device-voltage monitor is generated from the same extracted
netlists (``vdev_monitor.tcl -extracted``), with their wiring capacitors left
out, since a wiring capacitor is no device. The Makefile target
``drawn-views`` builds all of it.

With 400-unit clamps, ``signoff sim signoff/rectifier_drawn.toml longstep``
(2026-12-22, one thread a run) gave:

=====================================  ========  ===================================
Point                                  vdev_max  Where
=====================================  ========  ===================================
tt, 1.4 V, 3 then 10 mA                3.70 V    ACP to GND, State 2 from 7.46 us
tt, 3.0 V, 3 then 10 mA                3.78 V    ACN to GND, State 0
ff_hot, 3.0 V, 3 then 10 mA            3.72 V    ACP to GND, State 1
ff_hot, 2.2 V, 3 then 10 mA, to 15 us  3.51 V    ACN to VREC; State 1 to the end,
                                                 VREC 2.959 to 3.028 V after the step
tt, forced 3X, 1.2 V, 3 mA             3.50 V    no mismatch
  mismatch sample 1                    3.68 V    ACP to GND
  mismatch sample 2                    3.60 V    ACP to GND (3.5989 V)
=====================================  ========  ===================================

At ff_hot and 2.2 V this run did not leave State 1 after the step, so it
shows no State 2 and no 3X cycle at that point.

Cause
-----

We reran two of these decks by hand with ``write`` added after ``run``
(``build`` folders, not kept) and read the terminals, the coil current and
the switch requests around each peak.

In every peak a terminal leaves its switch while the coil still carries tens
of milliamperes, and the current passes through a Schottky clamp until the
next switch closes. Two things hand the clamp that current:

- **Late turn-off.** Without the switched offsets the comparators open their
  switch after zero current on a steep approach. At ff_hot, 2.2 V, 10.48 us,
  cmp_n1 let go of S5 6.5 ns after the current through it crossed zero at
  4 mA/ns, and the driver added 1.5 ns, so S5 opened at 44 mA of reverse
  current. ACN fell onto its clamp to GND, the clock edge followed, and ACP,
  the new high side, rose onto its clamp to VREC with 58 mA until cmp_ad
  closed Mp1 2 to 4 ns later: 0.48 V above VREC. At tt, 3.0 V, cmp_ad let go
  of Mp2 about 5 ns after zero current at 6.6 mA/ns.
- **Boosted half-cycles.** A boost interval holds the rising terminal on the
  low node, so the current grows. At tt, 3.0 V, 9.17 us (State 0) the boost
  of boosted 1X started from the 71 mA that the late turn-off before it had
  left and ended at 144 mA. When Mn1 opened, ACP rose onto its clamp for the
  3 to 4 ns that cmp_ad and the gate logic take to close Mp1, 0.75 V above
  VREC. 3X does the same at 1.4 V.

The terminal slews at 144 mA over some 16 pF, 9 V/ns, so it reaches the
clamp in a third of a nanosecond and no comparator can close the switch
first. The peak is the clamp's drop at the current it is handed. With 400
units that was 0.48 V at 56 mA, 0.64 V at 100 mA and 0.75 V at 144 mA
(terminal above VREC in the tt, 3.0 V run), where the series resistance of
the units dominates. The switched offsets had opened the switches ahead of
zero current on such approaches, so less current was left to hand over.

Attempts
--------

1. **More bias for cmp_n1 and cmp_n2**, to shorten their turn-off: their
   bias mirrors (IBCMP4, IBCMP5) at twice and three times their width, in
   hand runs of the decks above. tt, 3.0 V went from 3.78 V to 3.75 and
   3.72 V, but tt, 1.4 V went from 3.70 V to 3.75 and 3.88 V. It worsened a
   miss, so it was left out.
2. **Clamps of 800 units** (20 by 40), so that the same current meets half
   the series resistance. With the four clamp lines of the 400-unit
   extraction edited to 800 units, hand runs gave 3.63 V at tt, 3.0 V,
   3.54 V at tt, 1.4 V, 3.58 V at ff_hot, 3.0 V and 3.55 V in forced 3X
   sample 1. This was taken; the drawn figures are below.
3. **Clamps of 1200 units** (20 by 60), the same way: 3.55 V at tt, 3.0 V
   (hand run). It was not drawn in this landing, because the layout, its
   extraction and the runs on it did not fit the time left before CI.

Fix
---

Each of the four clamps is now 800 units, in the schematic and in the
layout (``layout/power_stage.tcl``, ``clamp_rows``). The power stage grows
from 629.3 by 1118.2 um to 629.3 by 1431.8 um; the kit's DRC deck finds no
violated rule and netgen matches 82 devices and 48 nets
(``make drc-power-stage``, ``make lvs-power-stage``, 2026-12-22). In the
switch bench (``signoff sim``, 2026-12-22) the clamp drop at 20 mA is 0.36 V
at tt and 0.39 V at ss_cold (0.41 and 0.44 V with 400 units), and the
switching capacitance of a 1X cycle is 72.8 pF at tt (67.7 pF before).

On the rebuilt extraction, ``signoff sim signoff/rectifier_drawn.toml
longstep`` (2026-12-22) gave:

=====================================  ========  ===================================
Point                                  vdev_max  Where
=====================================  ========  ===================================
tt, 1.4 V, 3 then 10 mA                3.55 V    ACP to GND, State 2 from 7.45 us
tt, 3.0 V, 3 then 10 mA                3.63 V    ACN to GND, State 0 (missed)
ff_hot, 3.0 V, 3 then 10 mA            3.58 V    ACP to GND, State 1
ff_hot, 2.2 V, 3 then 10 mA, to 15 us  3.43 V    State 1 to the end, VREC 2.972 to
                                                 3.019 V after the step
tt, forced 3X, 1.2 V, 3 mA             3.41 V    no mismatch
  mismatch sample 1                    3.55 V    ACP to GND
  mismatch sample 2                    3.48 V    ACN to VREC
=====================================  ========  ===================================

So the rows at 1.4 V, at ff_hot and in forced 3X are met, and tt, 3.0 V is
missed by 28 mV.

The settle deck on the schematic at tt (``signoff sim``, 2026-12-22) holds
VREC at 2.992 to 3.026 V from 1.5 to 15 us, with 34.3 mV of undershoot and
at most 3.475 V across a device (2.9925 to 3.0273 V, 37.1 mV and 3.562 V with
400 units).

What is left
------------

State 2 at 2.2 V is not covered. 3X clamps each half-cycle near VREC/3,
whose fundamental is about 1.3 V, so at 2.2 V of EMF the tank builds far more
current than at 1.4 V, where a boosted 3X cycle already handed a clamp tens
of milliamperes, and the clamp then rises further above VREC than anything
in the tables above. If the loop enters State 2 after a step at 2.2 V, a
device exceeds 3.6 V. None of our runs shows it: the longstep run at ff_hot
stayed in State 1 to 15 us, and the load-step windows end 32 cycles after
the step.

The peak is still set by whatever current the clamp is handed, so a late
turn-off or a boost at a higher amplitude than these runs would raise it
again. The direct mend is a turn-off that does not lag on a steep approach,
which ``low_supply_cmp_n1`` and the conduction half-cycles of the block
benches also ask for.
