Long runs of the whole receiver
===============================

Some of our own rows need runs of the whole receiver that are longer or more
numerous than CI can hold next to the specification's rows. They live in
three configurations under ``long/`` and ``make signoff-long`` runs them side
by side on eight cores. CI does not run them. Their open rows stand in
``signoff/pending`` with the others, and ``make check`` prints that list.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Rows
     - Runs
   * - ``long/rectifier_drawn.toml``
     - ``longstep_stress_1v4``, ``longstep_stress_2v2``,
       ``longstep_stress_3v0``, ``longstep_stress_forced_3x``,
       ``undershoot_tank_empty``, ``vrec_min_tank_empty``
     - eight ``longstep`` runs of 11 to 15 us on the drawn core (the power
       stage and cmp_ad, cmp_n1 and cmp_n2 extracted)
   * - ``long/rectifier_settle.toml``
     - ``settled_vrec_min``, ``settled_vrec_max``, ``settled_stress``,
       ``settled_undershoot``
     - one ``settle`` run of 18 us at tt, 2.2 V, 3 mA
   * - ``long/rectifier_handover.toml``
     - ``vrec_min_handover``, ``vrec_max_handover``, ``ripple_handover``
     - six ``regulate`` runs at 2.7 V, where State 0 takes over, 3 and 10 mA
       at every corner

The three share the cells, simulator settings and corners in
``long/parts/receiver.toml``. The drawn core needs ``make drawn-views``,
which ``make signoff-long`` builds first.

Last results
------------

``make signoff-long`` on a clean clone of 18dcc7c on 2026-12-25 ran the
fifteen runs in 46 minutes (2,752 s, exit 0; 14,010 s of wall time over the
runs, the drawn-core runs 1,012 to 1,423 s each), with ``make speed`` at
64.9 s/us that day. rectifier_drawn and rectifier_handover ended OPEN, on
their pending rows only, and rectifier_settle PASS.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Result
   * - ``longstep_stress_1v4`` (3.6 V)
     - 3.540 V at tt (met)
   * - ``longstep_stress_2v2`` (3.6 V)
     - 3.477 V at ff_hot, 10 mA held to 15 us (met)
   * - ``longstep_stress_3v0`` (3.6 V)
     - 3.619 V at tt (missed, pending) and 3.576 V at ff_hot
   * - ``longstep_stress_forced_3x`` (3.6 V)
     - 3.548 and 3.506 V in mismatch samples 1 and 2 (met)
   * - ``undershoot_tank_empty`` (120 mV)
     - 42.3 and 34.3 mV with the step at 5.4 and 6.2 us (met)
   * - ``vrec_min_tank_empty`` (2.85 V)
     - 2.967 and 2.968 V (met)
   * - ``settled_vrec_min``, ``settled_vrec_max`` (2.85 to 3.15 V)
     - 2.992 to 3.026 V (met)
   * - ``settled_stress`` (3.6 V)
     - 3.476 V (met)
   * - ``settled_undershoot`` (120 mV)
     - 31.7 mV (met)
   * - ``vrec_min_handover``, ``vrec_max_handover`` (2.85 to 3.15 V)
     - 2.977 to 3.098 V over the six points (met)
   * - ``ripple_handover`` (120 mV)
     - 53 to 68 mV at 3 mA, 105 and 115 mV at ss_cold and tt with 10 mA,
       121.5 mV at ff_hot, 10 mA (missed, pending)

The 2.7 V runs also printed the largest device voltage, which no row judges
at that amplitude: 3.474 to 3.613 V, and above 3.6 V at ss_cold, 10 mA.

The drawn-core figures are not repeatable to the last digit. Magic writes
the power stage's coupling capacitors in a different order in each
extraction: two extractions of the same GDS here on 2026-12-25 held the same
devices and the same capacitors, between the same nodes and of the same
values, in a different order. The netlist that the runs read changes with
it, and so does the order of ngspice's sums. The cells, the layouts and the
benches did not change between 28e875f and 18dcc7c, and the CI of 28e875f on
2026-12-24 gave the tank-empty load step at 6.2 us 26.9 mV and 2.975 V
against 34.3 mV and 2.968 V above, and ``longstep_stress_3v0`` 3.617 and
3.568 V against 3.619 and 3.576 V; the other drawn-core figures agree within
1 mV.
