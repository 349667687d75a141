First whole-receiver runs
=========================

These are the first cut's figures, kept as its record. Its gate logic held
the stage in the passive doubler during every run (design review W1,
``doc/notes/convergence.rst``), so the regulation figures below show the
pre-charged COUT coasting, not the loop.

The first whole run of ``.ci/run`` on a clean clone (2026-12-20, 2,229 s,
``SIGNOFF OPEN``) gave the figures below, and the second run that day, with
the ramp bench's span fixed so that the ramp runs too, gave the same figures
in 2,174 s, on the schematic netlists with one
ngspice thread a run. They are the source of the figures in the README, the
datasheet and ``signoff/pending``. The first table is from that CI run; the
second from ``signoff sim`` runs made just before it.

.. list-table:: CI run, 2.5 us regulate runs measured over 1.0 to 2.5 us
   :header-rows: 1

   * - Corner
     - 1.4 V, 3 mA
     - 1.4 V, 10 mA
     - 2.2 V, 3 mA
     - 2.2 V, 10 mA
     - 3.0 V, 3 mA
     - 3.0 V, 10 mA
   * - tt, VREC min to max
     - 2.959 to 2.984
     - 2.880 to 2.953
     - 2.993 to 2.998
     - 2.915 to 2.966
     - 3.110 to 3.356
     - 3.079 to 3.288
   * - ff_hot, VREC min to max
     - 2.956 to 2.983
     - 2.877 to 2.952
     - 3.016 to 3.063
     - 2.915 to 2.966
     - 3.115 to 3.289
     - 3.084 to 3.277
   * - ss_cold
     - stopped at 0.68 us
     - stopped at 0.46 us
     - stopped at 0.90 us
     - 2.914 to 2.965
     - stopped at 0.46 us
     - stopped at 0.16 us

At 1.4 V and 10 mA VREC falls through the window (2.95 to 2.88 V in 1.5 us):
State 0 cannot carry that load and the 16-cycle window that would step it up
is as long as the whole run, so these "met" figures only show that the run is
too short. At 3.0 V the 2X cycles overshoot the window. iq is 607 to 792 uA at
tt and 625 to 921 uA at ff_hot; vdev_max is 4.25 to 4.46 V at tt and up to
5.14 V at ff_hot. Load step: 50.3 mV (tt) and 22.4 mV (ff_hot), ss_cold
stopped. Forced 1X at 3.0 V, 6 mA: VCR 0.906 and PCE 6.6% at tt, VCR 0.895 and
PCE 7.4% at ss_cold, ff_hot failed its operating point. Forced 3X at 1.2 V,
3 mA: VCR 2.375 (tt, sample 1) and 2.373 (ff_hot, sample 1); the other ten
samples failed. The PCE printed for those forced 3X runs (several thousand
percent) is wrong: the run starts above the mode's own level, the coil
delivers almost nothing in the window, and the quotient has no meaning there.
The stretch row at 1.2 V, 3 mA, tt stayed at 2.959 to 2.984 V.

.. list-table:: signoff sim runs before the CI run
   :header-rows: 1

   * - Bench and point
     - Result
   * - regulate, tt, 2.2 V, 3 mA
     - VREC 2.993 to 2.998 V, mean 2.995 V over 1.0 to 2.5 us; iq 654 uA; vdev_max 4.27 V
   * - regulate, ff_hot, 2.2 V, 3 mA
     - VREC 3.016 to 3.063 V, mean 3.054 V; iq 921 uA; vdev_max 4.70 V
   * - regulate, ss_cold, 2.2 V, 3 mA
     - stopped at 0.90 us: "timestep too small" at the Schottky clamp from ACN to VREC
   * - loadstep, tt, 2.2 V, 3 to 10 mA
     - undershoot 50.3 mV (VREC 2.997 V before, 2.946 V lowest); mean through the step 2.980 V; vdev_max 4.27 V
   * - forced 1X, tt, 3.0 V, 6 mA
     - VREC mean 2.719 V (VCR 0.906), PCE 6.6%, coil power 246 mW, vdev_max 3.96 V
   * - forced 3X, tt, 1.2 V, 3 mA
     - stopped at 1.57 us: "timestep too small" at the Schottky clamp from ACP to VREC
   * - bias, tt / ss_cold / ff_hot
     - bias current 2.02 / 1.66 / 2.58 uA, loop gain 0.556 / 0.558 / 0.557, t_start 0 us (the bias is at 90% before VDDA reaches 1.5 V on the 2 us ramp), bias-good at 1.42 / 1.45 / 1.38 V

A hand run of the regulate bench at tt over 3.5 us (``tclsh scripts/ngrun.tcl``,
before the pre-charge sources) showed the loop at work: the controller leaves
reset at about 0.4 us, and from then on CMP1 picks 2X (bottom and upper in
turn) while VREC is below 3.0 V and 1X, which delivers nothing at 2.2 V, while
it is above. VREC stayed between 2.991 and 3.018 V from 1.5 to 3.5 us.

Failures met
------------

Operating point. With the kit's full set of corner sections, as the sign-off
tool loads them, the operating point failed at ss_cold and fell back to
ngspice's transient operating point, which drops the ``.ic`` values: VREC
started at 0.03 V. Fix: ``itl1=1000 itl6=1000``, and the pre-charge no longer
uses ``.ic`` at all but behavioural sinks in the bench that hold VREC, N1 and
N2 through 50 mOhm and fade out around 20 ns.

Pre-charge switch. A voltage-controlled switch element for the pre-charge
stopped three of five runs at 10 ps with "timestep too small" at the VDDA
probe. The smooth fade above replaced it.

A 6 fF capacitor on the edge-delay node E1 of clk_cmp, meant to keep that node
inside its rails, made the first time point fail in every run. It was taken
out again; the node still passes the rails (vdev_max).

Runs that stop. Even with these fixes, runs stop with "timestep too small"
where a Schottky clamp or a comparator latch switches: ss_cold regulate at
0.90 us and forced 3X at 1.57 us above. The kit's Schottky model
(``schottky_nbl1``: a main diode behind an internal series resistor, a soft
reverse diode and a substrate pnp) is named in every one of these messages,
but removing the clamps moved the failure rather than curing it, so the cause
is not yet known. It stands in ``signoff/pending`` as ``convergence``.
