High side opened early at low current
=====================================

At ff_hot the loop can settle, at 2.2 V and 3 mA, into 1X and 2X cycles whose
coil current peaks at only 10 to 20 mA. On the drawn core, Mp1 and Mp2 let
go in those half-cycles while the current through them was still rising.
The gate logic locks a high side out for the rest of its half-cycle once it
opens, so the rest went through the Schottky clamp, 0.3 V above VREC. In 2X
that 0.3 V is taken from the headroom that the upper mode needs to carry a
load step, so a step to 10 mA from such a pattern can pull VREC down until
the duty-ratio detector's next evaluation moves the state.

Cause
-----

cmp_ad's first stage has a gain of only about 45. Its falling edge is where
Y meets the NAND's trip point, so a small change in the balance of the two
sinks moves it by millivolts. The schematic had each sink as one finger
(4 um and 4.72 um), while the layout draws each as two (2 by 2 um and 2 by
2.36 um). LVS matches the two, but the model does not give them the same
currents. A DC sweep of the block at VDDA 3.0 V with the receiver's bias
currents (1.66, 2.02 and 2.58 uA at ss_cold, tt and ff_hot, a hand run that
is not kept) put the falling edge at +1.5, +3.3 and +6.8 mV with single
fingers, and at +10.4, +11.0 and +12.9 mV with two fingers. The extracted
netlist of a 4.6 um drawing matched its two-finger schematic to 0.01 mV. Mp1 is about 0.59 Ohm at ff_hot, so on the drawn core
it opened below some 20 mA. The receiver runs of ``signoff/rectifier.toml``
use the schematic and did not see this.

A hand run of ``bench/longstep.sp`` on the drawn core (``signoff sim`` of
``signoff/rectifier_drawn.toml`` at ff_hot, 2.2 V, with ``write`` added, not
kept) shows the pattern. At 3.256 us ON_MP1 rose with 3.2 mA in the coil and
ACP on its clamp 0.23 V above VREC. It fell 10.6 ns later with 1.8 mA still
flowing into VREC, and the clamp then carried the current for 38 ns, to the
end of the half-cycle.

The block bench did not show this either. It drives the terminal from a
voltage source through 20 Ohm, so a closed switch never pulls IN down to
I Ron, its low half-cycles (14 mV, about 20 mA) sit above the offset, and it
simulates the schematic.

Fix
---

Both sinks are two fingers in the schematic now, as drawn, and the sense
sink is 4.36 um (2 by 2.18 um). The same DC sweep gives a falling edge at
+1.5, +1.75 and +2.7 mV, on the schematic and on the extracted netlist
alike. The new bench ``bench/tb_active_diode.sp`` runs cmp_ad on the bias
block in front of the real Mp1 with half-sine coil currents. With the sinks
as drawn before it left 0.79 to 0.86 of a 10 or 20 mA half-cycle to the clamp
at tt and ff_hot, and now at most 0.0026 (``doc/notes/comparators.rst``).
The rows ``hold_10ma`` and ``hold_20ma`` keep that share under 0.1 at every
corner.

The price is a later turn-off on a steep approach on the drawn core, whose
large offset had made it let go early there. On a half-sine of 150 mA peak
(hand runs, cmp_ad with two inverters and the power stage, not kept), Mp1's
request now falls 3.7, 4.1 and 4.3 ns after zero current at ff_hot, tt and
ss_cold, against 1.1, 2.0 and 2.7 ns with the sinks as drawn before and 3.2,
4.5 and 5.2 ns with the old schematic.

Attempts
--------

Each was run on that hand bench at the three corners with the receiver's
bias currents, before the finger count was found, so on single-finger sinks.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - A switched hysteresis: part of the sense sink off while OUT is high
     - The falling edge went below zero at every corner, and on the 150 mA
       half-cycle the switch let go 2.5 to 3.6 ns later. Left out.
   * - Sense and sink devices of 1 um length for more gain
     - The spread of the falling edge over the corners shrank from 5.3 to
       1.2 mV, but the 150 mA turn-off came 4 to 6 ns later. Left out.
   * - A PMOS second stage with a current-source load, a copy of the
       reference leg, so that Y trips at VG's level
     - The edge was set by the sink ratio alone (a spread of 1.1 mV), but the
       turn-on came 0.8 to 2 ns later, and at VDDA 1.4 V, ss_cold, the offset
       fell to about 1 mV, so the block turned off 4.3 ns after zero current
       on the 1 mV/ns ramp, which ``low_supply_cmp_ad`` forbids. Left out.
   * - A single-finger sense sink of 4.6 um
     - Right on the schematic (+4.4 mV at ff_hot), but the extracted netlist
       of its two-finger drawing still gave +9.5 mV. This showed the finger
       count.

What remains
------------

At ff_hot a half-cycle that peaks below about 5 mA still opens early. At
tt and ss_cold a low-current half-cycle now lets go a few nanoseconds after
zero current.

The receiver rows ``undershoot_tank_empty`` and ``vrec_min_tank_empty`` start
with the tank empty and the EMF on from the beginning (levels reached in
200 ns, holds released at 250 ns, steps of at most 0.2 ns) and step the load
at 5.4 and 6.2 us. With the sinks as drawn before, ``signoff sim``
(2026-12-23) gave undershoots of 20.6 and 33.8 mV with the loop in State 1 to
the end, so in this fixture the loop did not lose State 1 after the step.
Twelve runs of other starts (the tank empty with the EMF from the start or
from power-up, holds released at 250 or 315 ns, steps of 0.2 or 0.25 ns, N1
at 1.3 V, and four whose tank hold was faulty) gave 21 to 38 mV, and two (N1
at 1.7 V, VREC at 2.95 V) had not finished after 45 minutes. With the
single-finger 4.6 um sink the two rows gave 59.0 and 50.9 mV. In that run,
from 5.0 to 6.5 us, the clamps to VREC carried 0.35 to 0.43 of the coil's
charge, because Mp2 still opened at 16.6 mA with 9.9 mV across it and Mp3
(cmp_n1) let go at 17.8 mA in a bottom cycle, which threw ACP from N1 onto
its clamp to VREC. With the present cmp_ad, CI on a clean clone
(2026-12-23) gave 42.2 and 34.3 mV, lowest VREC 2.967 and 2.968 V, in State 1
to the end.
