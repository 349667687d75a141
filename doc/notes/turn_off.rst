Regulation at 2.2 V lost to early turn-off
==========================================

At 2.2 V of amplitude and 3 mA the loop did not settle. After a pre-charge to
3.0 V the controller stayed in State 1 and picked 2X in every cycle, yet VREC
fell. A hand run of the settle deck at tt (``tclsh scripts/ngrun.tcl``) had
VREC go from 2.988 V at 1.8 us to 2.912 V at 11.35 us, and it then stopped
with "timestep too small" at a high-side clamp. ``signoff sim`` of the same
bench stopped there too (11.356 us), so every ``settled_*`` row failed.

Cause
-----

The active-diode comparators had a turn-off offset that an RC copy of OUT
switched in about 8 ns after turn-on. It held OUT low below about +11 mV in
cmp_ad, which is 16 mA in Mp1 or Mp2, and below about +34 mV in cmp_n1 and
cmp_n2, which is about 32 mA in the N1 transmission gates. The offset was set
for the steepest approach from high current (2 mA/ns). At 2.2 V and 3 mA
the coil current peaks at only 10 to 45 mA, so a switch opened soon after it
closed, and the lockout kept it open. The terminal then rode its Schottky
clamp at VREC + 0.3 V for the rest of the half-cycle. In a bottom cycle that
lifts the clamp level from N1 (1.5 V) to 3.3 V, which brakes the tank, so the
current falls, and the switches open still earlier.

The block benches did not show this. Their turn-off ramps started 300 mV
above the level and fell at 1 mV/ns, which the receiver never does. On a
stimulus like the receiver's (the terminal at GND for a half-cycle, then the
level plus A sin(pi t / 74 ns)), the old cmp_ad let OUT fall 29 ns before zero
current at A = 10 mV, and the old cmp_n1 36 ns before at A = 40 mV (hand runs
at tt). The regulate window (32 cycles from 0.79 us) ended before the
controller first acted, and the load step came 2.4 us after the start.

Fix
---

The switched offsets are gone from all three comparators, and their block
benches now end with four conduction half-cycles at a low and four at a high
amplitude (``t_sine_low``, ``t_sine_high``; ``doc/notes/comparators.rst``).
cmp_n1 and cmp_n2 also got dividers of half the resistance and an NMOS that
holds O near the trip point, because without the offset they did not switch
at all in the low half-cycles. The new ``settle`` bench runs the loop at
2.2 V and 3 mA to 15 us and then steps the load.

Runs along the way, each a hand run of the settle deck at tt with steps of
at most 0.5 ns unless noted:

.. list-table::
   :header-rows: 1

   * - Comparators
     - Result
   * - offsets removed in cmp_n1 and cmp_n2 only
     - stopped at 0.68 us, cmp_n1 holding Mp3 on 35 ns into reverse current
   * - cmp_ad without offset, cmp_n1 and cmp_n2 at a third of it
     - VREC 2.995 to 3.004 V, stopped at 4.24 us as cmp_n1 opened Mp3 with
       21 mA still rising, 14 ns after turn-on
   * - every offset removed
     - VREC 2.992 to 3.026 V, stopped at 7.90 us, cmp_n1 12 ns late with
       41 mA of reverse current
   * - every offset removed, steps of at most 0.25 ns
     - ran to 18.3 us: VREC 2.992 to 3.027 V in State 1, undershoot 37 mV
   * - as built (faster cmp_n1 and cmp_n2)
     - ran to 18.3 us: VREC 2.993 to 3.029 V in State 1
   * - as built, ``signoff sim`` of ``settle``
     - stopped at 6.13 us at a clamp
   * - as built, ``signoff sim`` of ``settle``, steps of at most 0.25 ns
     - VREC 2.9925 to 3.0273 V from 1.5 to 15 us, undershoot 37.1 mV,
       ``vdev_max`` 3.562 V (ACN against the gate of S5's PMOS half); the
       bench now keeps this step

What remains
------------

cmp_n1 and cmp_n2 still let their switch go about 5.5 ns after zero current
when a half-cycle peaks near 100 mA (``t_sine_high``), which leaves some
20 mA of reverse current. That delay is O and Z integrating a slow approach,
and three recorded attempts (lower divider resistance, clamps on O, second
stage and tail current) took off at most 2 ns of it. The device voltage of
the settled run, 3.562 V, leaves 38 mV to its limit. At 3.0 V of amplitude, where cmp_ad sees the steepest approach, regulate at
tt now drifts upward over its window (+77 mV at 3 mA), and a coil terminal
reaches 3.68 V against ground (3.61 V before). That window falls in the 2X
bursts of the reset state. Hand runs of the settle deck at 3.0 V and tt
(3 and 10 mA, steps of at most 0.25 ns) had the controller in State 0 from
about 6 and 9 us, and VREC between 2.979 and 3.057 V from 9 to 15 us.
