Simulation speed of the whole receiver
======================================

Every figure of the receiver rests on transient runs of the whole macro, so
their CPU time is a budget like the quiescent current. The IHP high-voltage
MOS model is PSP 103 compiled to OSDI, and one evaluation costs about 5 to
11 us of CPU whatever the device size, so the speed is set by three numbers:
the MOS count, the time points a simulated microsecond, and the Newton
iterations a point. The budget is 60 s of CPU a simulated microsecond on the
regulate deck at tt, one thread, and 30 s is the goal that a 2-core machine
needs to finish CI inside its two hours.

``make speed`` runs the regulate deck at tt, 2.2 V, 3 mA from its steady start
over a 2 us window (2.5 us simulated), one thread, and prints
``cpu_s_per_us``, accepted and rejected points a microsecond, iterations a
point and the MOS count of the macro.

Steps so far
------------

.. list-table::
   :header-rows: 1

   * - Run
     - MOS
     - CPU s/us
     - Accepted / rejected points a us
     - Iterations a point
   * - First cut, regulate at tt, 0.4 us hand run (``ngrun.tcl`` with
       ``rusage``), gear, reltol 1e-3
     - 862
     - 196
     - 5,890 / 2,530
     - 3.7
   * - the same with KLU
     - 862
     - 165
     - 5,880 / 2,490
     - 3.7
   * - the same with KLU and ``xtrtol=7``
     - 862
     - 106
     - 2,700 / 1,000
     - 5.1
   * - This landing before the faster clock comparator, ``make speed``
       (2026-12-21, four to six other ngspice runs on the machine)
     - 585
     - 81.7
     - 1,432 / 524
     - 9.1
   * - This landing, ``make speed`` on the final netlists (2026-12-21, two
       other ngspice runs on the machine)
     - 595
     - 78.9
     - 3,005 / 1,085
     - 4.2
   * - ``make speed`` after the comparator repairs, with steps of at most
       0.5 ns (2026-12-21, the machine otherwise idle)
     - 595
     - 123.3
     - 4,655 / 1,478
     - 3.8
   * - ``make speed`` with the power-up start (two periods of 295 ns
       counted in the simulated time), the machine loaded with a CI run of
       eight ngspice processes (2026-12-21)
     - 595
     - 142.4
     - 4,218 / 1,248
     - 3.7
   * - ``make speed`` with the comparators without their switched offsets,
       steps of at most 0.5 ns (2026-12-22, three other ngspice runs on the
       machine)
     - 589
     - 54.5
     - 3,570 / 907
     - 3.67
   * - the same with steps of at most 0.25 ns, which regulate, loadstep
       and settle now use (2026-12-22, the machine otherwise idle)
     - 589
     - 73.2
     - 5,384 / 887
     - 3.29
   * - the same with Schottky clamps of 800 units instead of 400
       (2026-12-22, the machine otherwise idle)
     - 589
     - 68.3
     - 5,471 / 951
     - 3.33
   * - the same with cmp_ad's sinks as two fingers and a 4.36 um sense
       sink (2026-12-23, six other ngspice runs on the machine)
     - 589
     - 64.5
     - 5,473 / 951
     - 3.33

The first three rows are of the first cut, whose loop never ran: its gate
logic held the stage in the passive doubler (``doc/notes/convergence.rst``),
so those runs had few switching events. The later rows have the loop
running. With the faster clock comparator the clock no longer slips, so the
run has twice the time points of a half-cycle end but less than half the
Newton dives. Neither meets the budget nor the goal.

Levers
------

- ``set xtrtol=7`` (in ``.spiceinit``, from the sign-off configuration and
  from ``scripts/ngrun.tcl``) gives the circuit back the analog default of
  ``trtol``, which any XSPICE device would otherwise force to 1. It halved the
  time points. It did not cause the runs that stop: the same stops came at
  the same times with ``xtrtol`` 1 and 3.
- KLU (``.option klu`` in the fixture) took about a fifth off each iteration.
- The MOS count went from 862 to 585: gate logic 396 to 197, clock
  comparator 50 to 26, active-diode comparators 132 to 78.
- The iterations a point are now the largest cost. They come from Newton
  dives at the ends of half-cycles, where a coil terminal sits on a Schottky
  clamp with tens of milliamperes, and 5 fF on every node (``cshunt``) is what
  keeps those dives from ending the run. With 10 fF the iterations fell to
  3.7 a point and the run to 44 s/us, but the clock comparator then locked
  up. A faster clock path, which keeps the coil current out of the clamps, is
  the next lever.

CI time
-------

Runs are bounded by simulated time, and the ``minutes`` of each bench only
guard against a hung run. ``scripts/bench_times.tcl`` prints the wall time of
every run at the end of ``make signoff``.

The speed of the machine varies. ``make speed`` gave 64.5 s/us on
2026-12-23, 142.1 and 140.7 s/us on 2026-12-24 with the same time points and
iterations (5,473 / 951 points a microsecond, 3.33 iterations a point), the
machine otherwise idle, and 64.9 s/us on 2026-12-25. On 2026-12-24 eight
copies of a 1 us regulate run side by side took 1.1 times as long as one
alone (142 to 149 s against 132 s of CPU), so the eight cores are real and
the whole machine ran at half its speed.

CI is sized for the slow machine. At 140 s/us ``.ci/run`` on a clean clone
of 28e875f took 10,295 s. Estimated from their wall times and the number of
runs beside each, its runs needed some 70,000 s of CPU, 25,000 s of it in
the receiver's own long runs: the eight runs on the drawn core (17,000 s),
the six runs at 2.7 V (5,600 s) and the 18 us settling run (2,600 s).
``make signoff-long`` runs these outside CI, side by side on the eight
cores, from the configurations in ``long/``; it took 46 minutes at
64.9 s/us on 2026-12-25 (``doc/notes/long_runs.rst``).

In CI the receiver's runs start at once, with the drawn blocks' views built
beside them, since only the drawn blocks' configurations read those views.
The clamp drop that the planted fault ``clamp_units`` moves has a bench of
its own (``clamps``, one operating point), so the fault does not run the
switch bench's transients again. The three start-ups at 1.8 V need up to
62 us, some two and a half hours of one core, and stop at a 5-minute guard.
``.ci/run`` on a clean clone of 7a25349, with the long runs out of CI but
none of these three changes, took 7,250 s on 2026-12-24; on a clean clone of
18dcc7c, with all of them, it took 5,451 s on 2026-12-25. The 2-core machine
needs the goal of 30 s/us.

The guards are 70 minutes for regulate, 80 for forced, 60 for the load step
and 90 for the settling and drawn-core runs, against wall times of up to 40,
44, 33, 70 and 65 minutes in the CI run of 28e875f.

Steps of at most 0.5 ns
-----------------------

The closed loop stopped with "timestep too small" at a clamp with the default
largest step of 1 ns (``doc/notes/convergence.rst``). The regulate, forced and
load-step decks now cap the step at 0.5 ns (``.tran 1n tstop 0 0.5n``). The
regulate deck at tt, 2.2 V, 3 mA then ran to its end in 611 s of CPU for
5.22 us, 117 s a simulated microsecond, with three other ngspice runs on the
machine. With 0.25 ns steps it took 699 s (134 s/us). Both are above the
budget of 60 s/us, and ``make speed`` now measures the deck with the cap.

CI with the 0.5 ns cap
----------------------

``.ci/run`` on a clean clone of this landing (2026-12-21, eight cores, the
four drawn blocks beside the receiver) took 3,467 s, of which the receiver's
``signoff run`` took 2,972 s. The wall times that ``scripts/bench_times.tcl``
printed add up to 46,000 s. The longest were the three start-ups, stopped by
their 20-minute guard, the load step at tt (1,142 s) and the regulate runs
(up to 1,033 s). Twenty runs ended within seconds at a failed operating point,
so a receiver whose runs all converge would take longer than this.

