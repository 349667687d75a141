Whole-receiver runs that stopped
================================

The first cut's whole-receiver runs stopped with "timestep too small" at a
Schottky clamp or a comparator latch, at ss_cold above all. The causes found
since are below, each with its fix. The runs named here are hand runs of the
regulate deck at tt, 2.2 V, 3 mA (``tclsh scripts/ngrun.tcl``) on a copy of
the tree, stopped after 0.3 to 1.5 us.

The regulate figure of the first cut came from the passive doubler
------------------------------------------------------------------

Cause: the gate logic named an internal net ``run``, the output of the
break-before-make cell of the run gate, and its port was ``RUN``. SPICE names
are not case sensitive, so the cell's output inverter drove the port against
the level shifter from the controller. RUN sat at 1.03 V, 380 uA flowed from
the level shifter into that inverter, and the gate logic stayed in the passive
doubler. So the first cut's ``function_typical`` figure (2.995 V) measured the
pre-charged COUT coasting under the passive doubler, and about 380 uA of its
654 uA of ``iq`` was this fight.

Fix: the gate logic was redrawn, with no internal net named like a port.

The clamps' substrate PNP has a node without capacitance
---------------------------------------------------------

Once the loop ran, every run stopped within 75 to 540 ns with "timestep too
small", each time naming ``dmain`` of a clamp while a coil terminal sat on a
clamp. The time did not move with ``xtrtol`` (1, 3 or 7), with KLU off, with
``maxord=2`` or with ``itl4=100``. A run with the four clamps taken out of a
copy went past the first stop. The kit's ``schottky_nbl1`` holds a substrate
PNP with a 420 kOhm collector resistance and no junction capacitance, so its
internal collector node has none either (the operating point warns of a
singular matrix there).

Fix: every whole-receiver run adds 5 fF from every node to ground
(``cshunt``), device-internal nodes included. With 1 fF the run still stopped
at 0.38 us, with 2 fF at 0.79 us; with 5 fF and 10 fF it ran to its end. At
10 fF the clock comparator's blanking timers were slowed so far that the
clock locked up after the first short half-cycle, so 5 fF was kept. The same
5 fF stands in for the wire load of each routed node.

The clock came late at each half-cycle end
------------------------------------------

With the loop running at 2.2 V and 3 mA, the first 1.5 us show coil currents
of up to 170 mA, where the steady state needs about 10 mA, coil terminals on
the clamps at -0.6 V for several nanoseconds at most half-cycle ends, and VREC
rising from 3.00 to 3.05 V. At each end of a half-cycle the free terminal
swings below the held one by at most the clamp drop, so the clock comparator
sees only about 0.1 V after its divider by four. Until its edge arrives, and
the gate logic has moved the held side, the coil current grows into the clamp
at about 2 mA/ns. A half-cycle shorter than the blanking time (seen at the
start, when the tank holds little current) cannot be followed at all. This is
the next design task for the clock path and stands in ``signoff/pending``.

The start-up bench looped on a stopped run
------------------------------------------

Cause: the start-up bench pauses every 0.5 us and resumes. When ngspice had
stopped the run with "timestep too small", each resume returned at once at
the same time, so the loop went on until the 50-minute guard of the sign-off
configuration ended it (the first CI run of this landing: the starts at
1.8 V, ff_hot, and at 3.0 V, tt).

Fix: the loop ends when a resume no longer moves time on. The run still
fails, because ngspice reported the error.

The operating point failed at ss_cold
-------------------------------------

Cause: with the models at ss and 0 C, gmin stepping and source stepping both
failed, each reporting a singular matrix at an internal node of an rhigh
divider in cmp_n1, and the transient operating point that ngspice tries last
then stopped with "timestep too small" at a clamp. A hand run of the forced
deck at 3.0 V, 6 mA, forced 1X, ss_cold, stopped at its first time point.

Fix: ``rshunt`` went from 1 TOhm to 1 GOhm in the fixture. The same run's
operating point then converged in dynamic gmin stepping. 1 GOhm draws about
3 nA from a node at 3 V, which is far below any current the benches report.
With 0.1 TOhm (``gmin`` 1e-10 instead) it still failed.

The forced deck later failed its operating point at ss_cold again, once the
driver chains of the power stage had been written out with literal widths
for LVS (the same devices in another order). The regulate deck at ss_cold
still fails its operating point. Hand runs of
the regulate deck at 2.2 V, 3 mA, ss_cold, each stopped after 5 ns, all ended
with "Transient op failed" at the high-side clamp of ACP: ``rshunt`` 0.1 GOhm,
``gminsteps`` and ``srcsteps`` of 50, ``noopiter``, VREC held at 2.6 V instead
of 3.0 V, the coil loop opened through 1 MOhm for the first 2 ns, and
``.nodeset`` on the clock comparator's latch. The forced deck converges there
and the regulate deck does not, so the configuration that the controller and
the gate logic hold at the operating point is the next place to look.

Runs that stopped at a clamp at tt
----------------------------------

With the comparator repairs of ``doc/notes/comparators.rst`` the regulate deck
at tt, 2.2 V, 3 mA (the ``function_typical`` point) still stopped with
"timestep too small". Each variant below is the deck that ``signoff sim``
wrote, run by hand with one change.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - none (``.tran 1n``)
     - stopped at 1.152 us, "trouble with node emf0", as an N1 switch opened
       with 7.6 mA still flowing; at 10 mA stopped at 0.878 us at the
       clamp
   * - ``itl4=50``
     - stopped at 1.152 us, as before
   * - ``itl4=50 maxord=2``
     - stopped at 1.152 us
   * - ``gmin=1e-10``
     - stopped at 0.777 us at the clamp
   * - KLU ``pivrel=1e-2``
     - stopped at 0.859 us at the clamp
   * - ``cshunt`` 8 fF
     - stopped at 2.38 us at the clamp
   * - ``.tran 0.5n``
     - stopped at 1.87 us at the clamp
   * - ``.tran 0.25n``
     - ran to its end at 5.22 us: mean VREC 2.976 V, 2.959 to 2.995 V,
       ripple 36 mV, drift -17.7 mV over 32 cycles, ``iq`` 193 uA,
       ``vdev_max`` 3.38 V, 699 s of CPU (134 s a simulated microsecond)

The operating point hangs on the order of the netlist
------------------------------------------------------

After the driver chains were written out, the regulate deck at tt, 2.2 V,
3 mA failed its operating point too, where the same deck had converged
before. The solution itself is plain: the controller's outputs are low at
time zero, so the stage sits in the passive doubler with S5 on, ACN on N1 and
ACP 0.4 V above it (printed by a run that converged). Newton from zero, gmin
stepping and source stepping reach it or not depending on small changes.
Hand runs of the deck's operating point (5 ns each):

.. list-table::
   :header-rows: 1

   * - Change
     - tt regulate
     - ss_cold regulate
     - tt forced 3X, sample 2
     - ss_cold forced 3X, sample 1
   * - none
     - fails
     - fails
     - fails
     - fails
   * - ``gmin=1e-12``
     - converges
     - fails
     - fails
     - fails
   * - no KLU
     - converges
     - fails
     - converges
     - fails
   * - ``rshunt=1e10``
     - converges
     - fails
     - fails
     - fails
   * - ``itl1=5000``
     - fails
     -
     -
     -
   * - ``.nodeset`` of terminals, levels, clock latch and gates
     -
     - fails
     - fails
     - fails
   * - ``optran 1 1 1 1n 2u 0`` or ``1 1 1 10n 5u 0``
     -
     - fails
     - fails
     - fails

The transient operating point, which ngspice tries last, integrates the
circuit with the fixture's own time-dependent sources, so the EMF runs and
the pre-charge holds let go after 20 ns; it then stops at a clamp like any
other run. A copy of the fixture whose EMF, fades and tank phase came from independent
sources (which the transient operating point holds at their values at time
zero) was tried on the three failing cases at ss_cold and in the mismatch
sample, and all three still failed, the transient operating point included.
In every failing case ngspice first reports a singular matrix at internal
nodes of the rhigh dividers of cmp_n1 and cmp_n2 (for example
``xdut.xcmp4.xrd.nr1#i2`` and ``xdut.xcmp4.vr``), which sit between a
disabled top switch and a level node. Those dividers are where to look next.

The fixture now sets ``rshunt`` to 10 GOhm. With it, the regulate deck at tt,
2.2 V, 3 mA ran to its end (mean VREC 2.977 V, ``iq`` 186 uA) and the forced
deck at 3.0 V, 6 mA ran at tt (PCE 82.2%) and ff_hot, while the ss_cold
cases above still fail. With ``gmin`` at 1e-12 instead the same runs gave
2.976 V, 193 uA and 81.9%.


The operating point converged at random
---------------------------------------

Cause: the operating point of the whole macro hangs on rounding, not on the
circuit. Each of the 47 closed-loop run folders of the CI run of 2026-12-21
(regulate, forced, load step and ramp, as ``signoff`` wrote them) was run
once more for its operating point alone (``.tran 1n 2n``), with one change
each:

.. list-table::
   :header-rows: 1

   * - Change
     - Operating points that failed
   * - none (KLU, ``rshunt`` 10 GOhm)
     - 20 of 47
   * - Sparse 1.3 in place of KLU
     - 18 of 47, and only 11 of them the same cases as with KLU
   * - ``rshunt`` 0.1 GOhm
     - 14 of 47
   * - ``rshunt`` 1 GOhm
     - 22 of 47
   * - ``rshunt`` 10 MOhm
     - 19 of 47
   * - 1 MOhm from the common source of each comparator to ground
     - 21 of 47
   * - the rhigh resistors of cmp_n1 replaced by ideal ones (a test only)
     - 21 of 47

No change cures it, and each one moves the failures to other cases. The
singular nodes that ngspice names are the symptom (internal nodes of rhigh
resistors and MOS), since replacing those resistors changed nothing. Sparse
1.3 also costs 37% more CPU (``make speed`` gave 169.1 s a simulated
microsecond against 123.3 with KLU), and the one ss_cold case it solved,
regulate at 2.2 V, 3 mA, then ran to its end: 2.979 to 2.997 V, drift
-7.7 mV, ripple 17.3 mV, ``iq`` 163 uA, ``vdev_max`` 3.43 V.

Fix: the closed-loop decks no longer ask for an operating point. They start
with ``uic`` from 0 V on every node but the core rail and the reference, and
the macro powers up over two periods (``tpower``, 295 ns) while the holds pull
VREC, N1, N2 and the tuning capacitor to their levels and the EMF is off;
the decks count their times from there. A first try that also set VREC, N1
and N2 at time zero stopped at its first step ("trouble with node emf0"),
because every high-side switch, its gate still at 0 V, then shorted VREC to
the coil terminals.

With the power-up start, ``signoff sim`` of three cases (2026-12-21):

.. list-table::
   :header-rows: 1

   * - Case
     - Before (CI run of 2026-12-21)
     - Power-up start
   * - regulate, tt, 2.2 V, 3 mA
     - 2.977 V, ``iq`` 186 uA
     - 2.9778 V (2.960 to 2.996 V), drift -17.6 mV, ripple 36.0 mV,
       ``iq`` 186.4 uA, ``vdev_max`` 3.38 V
   * - regulate, ss_cold, 2.2 V, 3 mA
     - operating point failed
     - stopped at 2.535 us with "timestep too small" at the high-side
       clamp of ACP, as cmp_ad let MP1 go with 4.7 mA in the coil
   * - forced 1X, ss_cold, 3.0 V, 6 mA
     - operating point failed
     - ran to its end: VREC 2.409 V over the window, drift -27.9 mV,
       ``vdev_max`` 3.03 V

The forced deck read the capacitors' end voltages with ``find ... at=tstop``,
which failed once the stop time was no longer a round number (the run's last
point fell 2 fs short of it), so it now reads them at the last time point.

The stop at the clamp follows the kit's substrate PNP
-----------------------------------------------------

A hand copy of the ss_cold regulate deck above (power-up start, 2.2 V,
3 mA), whose four clamps used the kit's Schottky subcircuit without its
substrate PNP ``Q1`` (a test only), ran past 2.535 us, where the deck with
the kit's subcircuit stopped (in ``signoff sim`` and again in CI), and on to
the end of its window at 5.51 us: 2.983 to 2.999 V, drift -7.5 mV, ripple
15.8 mV. The same
finding as in the first cut, where a run with the clamps taken out went past
its first stop: the clamp's PNP, whose base is the clamp's cathode and whose
collector reaches the substrate only through 420 kOhm, is where Newton fails
as a clamp takes over the coil current. The kit's model is used as it is, so
these stops stay open under ``convergence`` in ``signoff/pending``.
