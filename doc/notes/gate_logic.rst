Gate logic
==========

The gate logic turns the clock, the registered configuration and the four
active-diode comparators into the eight switch requests of the power stage. It
runs on VDDA and has 197 MOS (the first version had 396). Each half-cycle has
a window that opens a break-before-make after its clock edge and closes at
once at the next edge. Within its window the low terminal is held on the low
node, and the high terminal is first held on the low node for the boost
interval and then becomes an active diode into the high node.

Phases and windows
------------------

CLK high is phase A, in which ACP is the high terminal and ACN is held low.
SEL is the buffered CLK and steers CMP4 and CMP5 to the terminal of the phase.
RUN and ST gate both windows. Each window is a NOR of its phase and the run
gate, followed by an inverter whose pull-down is a long device into a MIM
capacitor (``gl_slowfall``), so the window opens late and closes at once. This
leaves 1.3 to 1.4 ns between switches of one terminal at the gates (tt and
ss_cold). The slow node drives one small inverter only, so its crowbar current
stays short. The passive doubler (S5 alone) takes the same delay from the run
gate, so S5 turns on only after every other switch is off when RUN falls at
any time, and turns off before any window opens when RUN returns.

Configuration register
----------------------

The register is five transparent latches (low code, high code, BST), open
while phase A is high and the phase B window is closed. The controller changes
its outputs after the falling edge, so the latches only need to close at that
edge. They open only after the old phase B window has closed, so a new code
never meets an old window, and their outputs settle within the
break-before-make before the new windows open. The output gates use two facts
of the controller's codes: the low node is never VREC (code 3) and the high
node is never GND (code 0). A code outside these would close two level
switches of one terminal, so the controller must never send one, not even in
test mode.

Boost timer
-----------

The interval comes from a mirrored current discharging a MIM capacitor from
VDDA. There are two ramps, one a phase, and each is reset to VDDA for the
whole of the other half-cycle, so it always starts from the same level. The
sink moves to the new ramp at the clock edge, while that ramp is still held,
so the charge on the sink node never lands on a running ramp. An NMOS on each
ramp, in series, with a 4 uA load forms the detector: ``elapsed`` rises once
the ramp of the open window has fallen to about one NMOS threshold. The
interval therefore scales with (VDDA - Vtn) C / I. Over the sign-off corners
VDDA and Vtn move so that this offsets the 10% spread of the MIM capacitor,
which is why we chose an NMOS threshold to ground. A PMOS threshold below VDDA
would not depend on VDDA, but in a DC run it moved by about 10% each way
between ss_cold and ff_hot, in the same direction as the capacitor. The price
is that the interval shrinks at low VDDA.

In 1X (low GND, high VREC) a second mirror branch adds current through three
series switches of the register, so the 1X interval is shorter. The instance
parameters set both intervals:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Sets
   * - ``boost_3x``
     - 25 ns
     - side of the two ramp capacitors, the square root of (boost_3x - 10.1 ns) x 2.25e-3 m2/s
   * - ``boost_1x``
     - 20 ns
     - width of the 1X branch, 5.95 um x ((boost_3x - 7.3 ns) / (boost_1x - 7.3 ns) - 1)

The constants were fitted at tt from runs of ``bench/tb_gate_logic.sp`` at
``boost_3x`` of 25 ns and 30 ns, with ``boost_1x`` of 17 ns and 20 ns. About
10 ns of each interval does not scale with the capacitor (logic, detector and
driver delays and the devices on the ramp), so a setting far from the defaults
should be checked by a run. The interval is inversely proportional to IBDLY,
so in the receiver it also moves with the bias current, which the block bench
takes from an ideal 2 uA source.

Boost and high-side windows
---------------------------

``boosting`` is BST and not ``elapsed``. It holds the high terminal on the low
node through the same gate that holds the low terminal in the other phase.
``pending_n`` is the complement of ``boosting`` with its rise delayed by a
slow pull-up (``gl_slowrise``) and two inverters, so the high side may close
only a break-before-make after the boost hold has opened. The comparator of
the registered high node is picked by transmission gates (C3 or C2 by phase
for VREC, C4 for N1, C5 for N2), and a NAND4 of the window, ``pending_n``, the
comparator and the lockout gives the high-side request of each terminal.

For the lockout, a dynamic node is set when the high side of a phase closes
and is reset in the other phase. Once it is set, the request's own NAND holds
the request off as soon as the comparator falls, until the phase ends. A MIM
capacitor of 9 fF on each of these nodes keeps the kicks of the gate edges
small.

Switch requests
---------------

.. list-table::
   :header-rows: 1

   * - Switch
     - Request
   * - Mn1, Mn2
     - low node GND and the hold of ACP, ACN
   * - Mp1, Mp2
     - high node VREC and the high-side request of ACP, ACN
   * - Mp3, S5
     - low node N1 and the hold, or high node N1 and the high-side request (S5 also in the passive doubler)
   * - S6, S7
     - low node N2 and the hold, or high node N2 and the high-side request

The inputs of the stacked gates are ordered so that a stack node is seldom
left at a rail with no device holding it while a neighbouring gate swings,
with register inputs next to the rail where that helps. Such a node is pushed
past the rail (see Open items).

Bench
-----

``bench/tb_gate_logic.sp`` drives the gate logic and the power stage with a
clock through 1 kOhm, walks the configuration through 1X, the 2X rotation, the
3X rotation with boost, 1X with a drop of RUN in the middle of phase A, three
cycles of boosted 1X and back to 1X, and measures at the switch gates. The
terminals sit on 10 Ohm to mid-level sources, so the figures are gate timing,
not switching currents. It prints ``t_edge_gate_ns`` (clock edge to a held
switch), ``t_overlap_ns`` and ``t_gap_ns`` (between switches of one terminal),
``boost_1x_ns`` and ``boost_3x_ns`` (mean hold width in cycles 9 to 11 and 4
to 6), ``iq_ua`` (the block's VDDA pin from the first falling edge) and
``vdev_max``. The device-voltage fragment is made by::

   tclsh scripts/vdev_monitor.tcl -o build/monitor/gate_logic_vdev.spice ip/gate_logic.spice gate_logic xgl vdda_gl 0 clk run st cl0 cl1 ch0 ch1 bst c2 c3 c4 c5 ibdly sel on_mn1 on_mn2 on_mp1 on_mp2 on_mp3 on_s5 on_s6 on_s7

Results
-------

All runs are ``bench/tb_gate_logic.sp`` with ``boost_1x=20n boost_3x=25n``,
the corners set by copies of the deck. The run at VDDA 1.4 V uses
``tcmp=30n``, because its holds close 17 ns after the edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 3.0 V, 27 C
     - ss_cold, 2.85 V, 0 C
     - ff_hot, 3.15 V, 70 C
     - ss, slow passives, 1.4 V, 0 C
     - ff, slow passives, 2.3 V, 70 C
   * - ``t_edge_gate_ns``
     - 4.20
     - 4.76
     - 3.89
     - 16.95
     - 5.93
   * - ``t_overlap_ns``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``t_gap_ns``
     - 1.32
     - 1.43
     - 1.27
     - 6.68
     - 2.24
   * - ``boost_1x_ns`` (6 holds, range)
     - 20.04 (19.4 to 20.7)
     - 19.07 (18.4 to 19.7)
     - 20.87 (20.1 to 21.7)
     - 6.28 (6.1 to 6.5)
     - 16.14 (15.5 to 16.7)
   * - ``boost_3x_ns`` (6 holds, range)
     - 25.12 (24.0 to 26.1)
     - 24.12 (23.1 to 25.0)
     - 25.86 (24.6 to 26.9)
     - 7.12 (6.3 to 8.0)
     - 20.03 (19.1 to 20.9)
   * - ``iq_ua``
     - 18.5
     - 17.0
     - 20.4
     - 8.6
     - 14.6
   * - ``vdev_max`` (V)
     - 3.430
     - 3.491
     - 3.389
     - 1.676
     - 2.506

The range over the six holds of each mode is mostly a difference between the
two phases, about 2 ns at tt, whose cause has not been traced yet. The same
bench took 144 s of CPU (``Total analysis time``) for 10 cycles with the first
version and 96 s for 13 cycles now, on a machine shared with other runs (75 to
83 s in quieter runs).

Failures
--------

The first version (flip-flops, decoders and NAND/NOR cells, one boost interval
of about 25 ns) failed at tt, ss_cold and ff_hot:

- The end of the boost interval had no break-before-make, so the high side
  closed 0.05 to 0.21 ns before the boost hold of the same terminal opened.
  The active window now opens from a delayed copy of the boost signal.
- A drop of RUN turned S5 on while Mn2 was still held, for 0.40 to 0.53 ns.
  Both sides of the run gate now turn on only after a delay.
- The break-before-make cell gave only 0.46 to 0.69 ns at the gates. The
  delay cells are now long devices into MIM capacitors (see below).
- It drew 50 to 58 uA at 6.78 MHz, because slow delay nodes drove ordinary
  gates (crowbar current), and its 396 MOS made it about half of the device
  evaluations of the whole receiver.

The rewrite met these on the way:

- A single ramp reset in the 1.3 ns gap between windows was not recharged from
  0 V, so the boost came out at 10 to 13 ns and changed from cycle to cycle.
  Fix: two ramps, each reset for a whole half-cycle.
- The sink node, left at 0 V between windows, took about 0.4 V off the ramp of
  phase A but not of phase B, a 3 ns difference between the phases. Fix: the
  sink moves at the clock edge, while the new ramp is still held at VDDA.
- The detector output rose at 2 uA into about 15 fF, so the interval depended
  more on that rise than on the ramp. Fix: a 4 uA load and the delay of the
  high-side enable taken from ``boosting`` instead of the detector output.
- The first break-before-make delay (0.3/2 um into 13 fF) gave 0.34 ns. Fix:
  0.3/3.5 um into 18 fF, 1.27 to 1.43 ns at the gates over the sign-off
  corners.

Open items
----------

``vdev_max`` is 0.24 to 0.49 V above VDDA at the sign-off corners. The first
version, run in the same bench, reached 3.62 V at tt by the same mechanism.
Internal nodes of series stacks, and the stored node of the latches, are left
with no device holding them while a neighbouring gate or the latch input
swings, and the overlap charge pushes them past the rail (for example the PMOS
stack of the S5 request, ``xos5.m1``, 0.39 V below ground at tt, and ``high0``
at ff_hot when CH0 changes while its latch is closed). The first cut of this
circuit reached 3.59 V at tt, and ordering the stack inputs brought it to
3.43 V. Bringing it to within a few tens of mV needs a capacitor on each such node
or gates and latches without floating nodes, which has not been done.

At VDDA 1.4 V the block works, but the boost interval shrinks to 6 to 8 ns (it
scales with VDDA - Vtn), the break-before-make gap grows to 6.7 ns and the
edge-to-gate delay to 17 ns. At 2.3 V the intervals are 16 and 20 ns. In
regulation VDDA is within 2.85 to 3.15 V, where the mean intervals hold within
5% of their setting over the corners.
