Clock comparator (clk_cmp)
==========================

The clock comparator turns the coil voltage into CLK, which is high while ACP
is above ACN and swings from GND to VDDA. After each edge of CLK the
comparator is blanked for about 42 ns (30 to 56 ns over the corners and the
bias spread), so the 30 to 50 MHz ringing of the coil after a switch opens
cannot make a second edge in the same half-cycle.

Each terminal is divided by four with a compensated rhigh divider, so the
inputs stay near ground and the divided edge keeps the speed of the coil
edge. A PMOS pair with a 4 uA tail drives an NMOS mirror. The output side of
the mirror has a second device that CLK switches in, which moves the mirror
ratio from 0.82 to 1.02 and gives about 60 mV of hysteresis each way at ACP
minus ACN. A second stage with a PMOS current-source load turns the mirror
output into SIGN, which swings from rail to rail.

SIGN reaches the latch node LATCH through two stacks. The pull-up stack is
the SIGN PMOS in series with two PMOS in parallel, one gated by the timer node
RISE and one by CLK. The pull-down stack mirrors it with the timer node FALL.
CLK is LATCH inverted by the output driver. While CLK is low, RISE is held at
VDDA and FALL is charged from GND by 0.5 uA, so LATCH can only be pulled down
(CLK rising) once FALL has passed an NMOS threshold. While CLK is high, the
roles swap. The CLK-gated devices keep the present state driven, so LATCH
floats only while the blanking holds back a change of SIGN. Because at most
one stack is enabled at any time, the slow nodes SIGN, RISE and FALL never
cause crowbar current.

The blanking time is the time a timer node takes to move one threshold away
from its own rail, so it does not depend on VDDA. It does depend on the
threshold, the capacitor and the bias current. The timer capacitors are PMOS
devices in accumulation, whose oxide follows the MOS corner. A thicker oxide
at ss partly offsets the higher threshold there, while a MIM capacitor would
add its own 10% in the same direction.

The divided pair is slow at the end of a half-cycle. There the free terminal
crosses the held one near GND and stops on its Schottky clamp, so the pair
sees at most a quarter of the clamp drop, and with its inputs near GND its
tail sits only a little above the NMOS mirror. A ground detector on each
terminal covers this case. Each is a common-gate NMOS with its source on the
terminal and its gate on DETECT_BIAS, the gate voltage of a five times wider
device carrying 0.25 uA, so it carries about 0.14 uA with its terminal at GND.
Its drain is a PMOS diode, and a copy of twice its width drives STAGE1 (ACP)
or SIGN (ACN) in the direction of a terminal below the other. The detector
current is 1.0 to 1.5 uA at -0.1 V, 3.4 to 5 uA at -0.2 V and 17 to 23 uA
at -0.45 V over the sign-off corners. With the blanking timers long run out,
CLK follows the crossing within about 1.5 ns, where the pair alone takes
6 ns. The copy still has to pass the latch, so the blanking applies to it
as to the pair. A held terminal below GND, as
during conduction, only drives the comparator towards the state it is
already in. Crossings at N1 or N2 are left to the pair, which sees the whole
swing of the free terminal there.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA, GND
     - input
     - Supply, 1.4 to 3.15 V
   * - ACP, ACN
     - input
     - Coil terminals, -0.45 V to VREC plus 0.45 V
   * - IB
     - input
     - 2 uA bias current sourced into the block by a PMOS mirror
   * - CLK
     - output
     - High while ACP is above ACN, 50 fF load

The cell has 36 MOS, of which two are the timer capacitors, and 26 without
the ground detectors. It draws about 12.5 uA at tt (10.5 uA at the VDDA pin
and the 2 uA of IB), including the charge into the 50 fF CLK load. A
terminal that sits on its clamp for much of the cycle adds its detector
current, which is what the runs at amplitude 4.5 V and at VDDA 1.4 V show.

Failures and fixes
------------------

- The old timer reset a MIM node and sensed it through a long-channel
  inverter. The reset dumped the inverter's channel charge onto its output
  TCB, which swung to -1.66 V (4.66 V against VDDA), and the edge-delay node
  E1 reached 3.73 V against VDDA. The timer nodes now drive only the gates of
  small stack devices and each is reset while the stack node beside it is
  tied to a driven node. No inner node of X1 passes a rail by more than
  42 mV in any run below. The stack nodes of X2 pass by up to 118 mV under
  its 1 ns steps (ff_hot).
- At VDDA 1.4 V, ss, slow passives and 0 C the blanking lasted 10.6 ns
  instead of about 59 ns, because the comparator took about 9 ns and the
  edge pulse armed the blanking only about 12 ns after the edge. The timers
  are now released by the CLK edge itself and trip a threshold from their
  rail, which gives 59 to 62 ns at that point.
- The old cell had 50 MOS and about twenty internal nodes that switched on
  every clock edge (the XOR edge pulse, the blanking latch, the timer
  inverters). The 26-MOS cell switches STAGE1, SIGN, LATCH and CLK once per
  edge and resets one timer node.
- The first mirror ratios of 0.7 and 1.4 gave +101 and -172 mV of
  hysteresis, because the second stage adds about 40 mV of offset. The
  ratios were moved to 0.82 and 1.02.
- The first latch took 10.5 ns from the zero crossing to CLK at tt. At the
  next crossing, half a cycle after the last edge, the gate of the timer
  device is only about 0.25 V past threshold, so it drives weakly.
  They were widened to 1.5 um, the driver was halved to 1 um and 0.5 um,
  and the second-stage load was made short, which gives 7.3 ns.
- With MIM timer capacitors the blanking spread from 41.7 ns (ff_hot) to
  67.5 ns (VDDA 1.4 V, ss, slow passives, 0 C). The accumulation PMOS
  capacitors bring that to 44.2 to 61.6 ns.
- The bench took the delay from the first zero crossing after a fixed time.
  When the coil rings, the terminals cross zero several times within 10 ns,
  and the measure picked up a crossing from the wrong half-cycle. The delay
  is now taken from the first crossing within 40 ns before each CLK edge.
- At the end of a half-cycle the 26-MOS cell took 6.0 ns from the crossing
  to CLK with the timers long released, and 11 to 21 ns half a cycle after
  the last edge, with 69 to 132 mA in the clamp by then (tt). The PMOS pair
  has its gates near GND, so its tail sits only a few tens of mV above the
  0.75 V NMOS mirror. STAGE1 then rises only about 30 mV above the mirror
  level, and the second stage pulls SIGN down with a few uA. A wider mirror
  and more current did not lower the mirror level enough. An NMOS pair on
  dividers hung from VDDA cut the first two delays to 5.5 and 4.3 ns, but
  it drew 21.5 uA and the sine delay grew to 9 ns. The ground detectors
  were added instead.
- With its terminal high, a detector's diode node floats, and a terminal
  edge lifted DETECT_N 0.23 V past VDDA. A long NMOS from DETECT_BIAS now
  holds each diode node. With 25 nA these keepers moved the hysteresis by
  about 25 mV, because the copy into STAGE1 adds that current. Keepers of a
  few nA leave it within 6 mV of the old cell.
- The first detectors were 2 um wide. At VDDA 1.4 V with a terminal on its
  clamp, the PMOS diode could not carry their current, DETECT_P fell 0.6 V
  below GND and the cell drew 77 uA. At 1 um the diode node stays within
  27 mV of the rails.
- The first half-cycle case of the bench followed the previous edge by
  300 ns, so the blanking timers were fully released and the case gave
  1.4 ns. The whole receiver gave 4 to 8 ns for the same event. Half a cycle
  after an edge the timer devices are only about 0.25 V past threshold, and
  they then set the time from SIGN to LATCH. The bench now runs three
  half-cycles of 73.7 ns in a row and reports each.
- At ss_cold the whole receiver lost the coil with either cell. From about
  0.65 us the CLK edges came 76 to 81 ns apart, longer than the 73.7 ns
  half-cycle, each edge followed its crossing by 30 to 60 ns, and the clamp
  current grew cycle by cycle to 240 mA (``vdev_max`` 3.83 V with the
  ground detectors, 4.03 V without). The bias block gives 1.66 uA at
  ss_cold, which alone takes a 52 ns blanking to 68 ns, and the 5 fF on
  each timer node of the fixture adds about a fifth. The timer capacitors
  were shortened from 4.4 um to 3.4 um, which sets 42 ns at tt and 56 ns at
  ss_cold with 1.66 uA. The price is 30 ns at ff_hot with the 2.58 uA of
  the bias block there, about one period of 33 MHz ringing.

Results
-------

Every block figure is from ``bench/tb_clk_cmp.sp``. X1 is driven through the
series-tuned coil and the Schottky bridge onto a 220 nF rail at VREC, with
3 mA of load. X2 sees a source that steps across zero and falls back 10 ns
later, a 150 ns burst of 40 MHz ringing, and 1 mV/ns ramps for the
hysteresis. X3 reproduces the end of a half-cycle. One terminal is held by
0.6 Ohm at GND, and the other, with 20 pF, is released from VREC while the coil
current reverses at 7 mA/ns, so it crosses the held one and runs onto a
400-unit clamp. Three such half-cycles of 73.7 ns follow each other. The
first comes long after any edge, the second and third half a cycle after
the last edge. Edges per cycle are counted over eight coil cycles from
0.62 us. The tt row is ``tclsh scripts/ngrun.tcl bench/tb_clk_cmp.sp``. The
other rows are copies of the deck under ``build/run/clock_path`` with the
corner sections, ``.temp``, ``vrec``, ``amp`` or ``ibias`` changed, with
``dio_ss`` and ``dio_ff`` for the bridge and the clamps.

The half-cycle end, crossing to CLK and the clamp current at the CLK edge
(first, rising, falling):

.. list-table::
   :header-rows: 1

   * - Corner
     - Point
     - 26-MOS cell
     - New cell
   * - tt, 27 C
     - VDDA 3.0 V
     - 6.0, 21.3, 11.4 ns; 69, 132, 97 mA
     - 1.4, 1.6, 2.3 ns; 39, 40, 45 mA
   * - ss_cold
     - VDDA 2.85 V
     - 6.4, 9.6, 10.5 ns; 73, 91, 96 mA
     - 1.5, 1.7, 2.6 ns; 39, 40, 46 mA
   * - ff_hot
     - VDDA 3.15 V
     - 6.1 ns, no rising edge within 30 ns, 13.2 ns; 67, -, 97 mA
     - 1.5, 1.8, 2.3 ns; 40, 41, 45 mA
   * - mos_ss, res_wcs, cap_wcs, 0 C
     - VDDA 1.4 V
     - 11.7, 7.4, 12.2 ns; 96, 71, 98 mA
     - 2.9, 3.1, 3.4 ns; 40, 42, 43 mA
   * - ff_hot
     - VDDA 1.4 V
     - not run
     - 2.6, 2.6, 2.9 ns; 37, 37, 39 mA
   * - ss_cold, IB 1.66 uA
     - VDDA 2.85 V
     - not run
     - 1.5, 2.1, 3.5 ns; 39, 43, 53 mA
   * - ff_hot, IB 2.58 uA
     - VDDA 3.15 V
     - not run
     - 1.5, 1.6, 1.9 ns; 39, 40, 42 mA

The other figures of the new cell (the delay on the coil is rise and fall
from the crossing at amplitude 2.2 V, blanking is after a rising and after a
falling edge, hysteresis is ACP minus ACN at which CLK rises and falls):

.. list-table::
   :header-rows: 1

   * - Corner
     - Point
     - Figure
   * - tt, 27 C
     - VDDA 3.0 V, amplitude 2.2 V
     - 2.00 edges a cycle, delay 7.4 and 6.7 ns (26-MOS cell 7.3 and 7.3 ns),
       blanking 43.0 and 41.9 ns, hysteresis +73 and -55 mV, iq_ua 12.5,
       vdev_max 3.01 V, inner nodes within 30 mV of the rails
   * - ss_cold
     - VDDA 2.85 V, amplitude 2.2 V
     - 2.00 edges a cycle, delay 7.0 and 6.8 ns, blanking 47.8 and 46.8 ns,
       hysteresis +65 and -60 mV, iq_ua 12.1, vdev_max 2.87 V
   * - ff_hot
     - VDDA 3.15 V, amplitude 2.2 V
     - 2.00 edges a cycle, delay 8.0 and 6.8 ns, blanking 37.4 and 36.7 ns,
       hysteresis +83 and -51 mV, iq_ua 12.9, vdev_max 3.16 V
   * - mos_ss, res_wcs, cap_wcs, 0 C
     - VDDA 1.4 V, amplitude 2.2 V
     - 2.00 edges a cycle, delay 6.6 and 7.7 ns, blanking 48.5 and 50.3 ns,
       hysteresis +56 and -60 mV, iq_ua 16.8 (26-MOS cell 9.9), vdev_max 1.75 V
   * - ff_hot
     - VDDA 1.4 V, amplitude 2.2 V
     - 2.00 edges a cycle, delay 7.7 and 8.3 ns, blanking 37.0 and 38.0 ns,
       iq_ua 16.3, vdev_max 1.72 V
   * - tt, 27 C
     - VDDA 3.0 V, amplitude 4.5 V (bridge conducts, coil rings)
     - 2.00 edges a cycle, delay 13.6 and 12.3 ns from the first crossing,
       iq_ua 33.4 (26-MOS cell 12.2), vdev_max 3.51 V (ACN to GND)
   * - ss_cold
     - VDDA 2.85 V, amplitude 4.5 V
     - 2.00 edges a cycle, delay 11.1 and 10.2 ns, iq_ua 41.6, vdev_max 3.42 V
   * - ff_hot
     - VDDA 3.15 V, amplitude 4.5 V
     - 2.00 edges a cycle, delay 14.5 and 13.1 ns, iq_ua 25.5,
       vdev_max 3.60 V (ACN to GND)
   * - ss_cold, IB 1.66 uA
     - VDDA 2.85 V, amplitude 2.2 V
     - 2.00 edges a cycle, blanking 56.0 and 55.1 ns, iq_ua 10.4
   * - ff_hot, IB 2.58 uA
     - VDDA 3.15 V, amplitude 2.2 V
     - 2.00 edges a cycle, blanking 30.6 and 29.7 ns, iq_ua 15.8

Every X3 run gives exactly one CLK edge for each of its three half-cycles,
and the 40 MHz burst gives one edge per blanking time and no more. With the
bridge conducting at amplitude 4.5 V, and at VDDA 1.4 V, a terminal sits on
its clamp for much of each half-cycle, and its detector draws 17 to 40 uA
while it does. In the receiver the held terminal sits at GND through its
switch, so this current flows at the clamp events and, weakly, while a held
switch carries a large current.

A copy of the tt deck with 5 fF from every node to ground, as in the
whole-receiver fixture, gives 2.1, 3.0 and 4.8 ns for the three half-cycle
ends (49.7 and 61.8 mA in the clamp at the last two), a coil delay of 12.8
and 11.8 ns and blanking of 53.7 and 51.2 ns. The second and third figures
are set by the timer devices, which are only just past threshold half a
cycle after an edge.

Whole receiver
~~~~~~~~~~~~~~

The regulate deck at 2.2 V and 3 mA was run by hand for 1.5 us
(``tclsh scripts/ngrun.tcl -param tstop=1.5u``) on copies of the tree under
``build/run/clock_path``, one with the 26-MOS cell and one with the new,
both with the same other blocks, and with ``v(ACP)``, ``v(ACN)``, ``i(VCOIL)``, CLK and the switch gates saved. A
half-cycle end is taken from the last crossing of the two terminals before
each CLK edge, and the gate time is the first of the held-side switch gates
of the free terminal to move by a tenth of VREC. Figures are from 0.1 us on.

.. list-table::
   :header-rows: 1

   * - Figure (tt, 27 C, VDD 1.2 V)
     - 26-MOS cell
     - New cell
   * - Run
     - stopped at 1.137 us, "timestep too small" at the ACP clamp to VREC
     - ran to 1.5 us
   * - CLK edges
     - 9 in 7.0 cycles, 2 of them without a crossing in the 60 ns before
     - 19 in 9.5 cycles, every edge after a crossing
   * - Crossing to CLK, median and largest
     - 32.6 and 44.7 ns
     - 4.6 and 7.2 ns
   * - Crossing to the first held-side gate moving, median and largest
     - 37.6 and 49.6 ns
     - 9.3 and 12.4 ns
   * - Largest clamp current at a half-cycle end
     - 95.5 mA
     - 62.1 mA
   * - Lowest terminal voltage
     - -0.655 V
     - -0.545 V
   * - ``vdev_max``
     - 3.652 V
     - 3.552 V

At ss_cold (mos_ss, res_wcs, cap_wcs, dio_ss, 0 C, ``-param vdd=1.14``) the
operating point of the deck fails with either cell, so the copies start with
``uic``, ``.ic`` on VREC, N1, N2 and VDD, and ``-param tpre=25n``. With
20 ns a copy of the new cell with the longer blanking stopped at 0.449 us
with "timestep too small" at the ACP clamp to VREC.

.. list-table::
   :header-rows: 1

   * - Figure (ss_cold, 0 C, VDD 1.14 V), from 0.3 us
     - 26-MOS cell
     - New cell
   * - CLK edges
     - 14 in 8.1 cycles, the clock slips from about 0.45 us
     - 17 in 8.1 cycles, every edge after a crossing
   * - Crossing to CLK, median and largest
     - 30.3 and 58.7 ns
     - 7.3 and 14.2 ns
   * - Crossing to the first held-side gate moving, median and largest
     - 43.9 and 63.7 ns
     - 12.5 and 19.5 ns
   * - Largest clamp current at a half-cycle end
     - 247 mA
     - 78.7 mA
   * - Lowest terminal voltage
     - -0.815 V
     - -0.616 V
   * - ``vdev_max``
     - 4.031 V (ACN to GND)
     - 3.700 V (ACP to GND)

The crossing-to-gate time of the receiver is still about 5 ns longer than
crossing to CLK. The gate logic takes about 4.2 ns from CLK to a held gate at
tt (see the results of the gate-logic note), most of it in the
break-before-make delay of the windows and in the four-stage driver.

The device-voltage monitor is written with
``tclsh scripts/vdev_monitor.tcl -o build/monitor/clk_cmp_vdev.spice ip/clk_cmp.spice clk_cmp x1 vdda 0 acp acn ib1 clk``.

Open items
----------

- Half a cycle after an edge the timer devices are only about 0.25 V past
  threshold, which sets 2 to 6 ns of the half-cycle figures above once
  wiring capacitance is added. A copy with a feedback pair on each timer
  (a sense device on the timer node drives an accelerator that pulls the
  timer to its rail once it has tripped, reset by LATCH) gave 1.4 and 1.5 ns,
  or 1.9 and 2.2 ns with 5 fF on every node. It drew 18 uA, and the sense
  nodes and UP were kicked 0.12 to 0.16 V past the rails, so it was not
  adopted.
- The blanking still follows IB, whose 1.66 to 2.58 uA over the corners
  moves it from 56 to 30 ns. A timer current that holds within about 10%
  would allow 50 ns at every corner.
- The detector current while a terminal sits on its clamp (start-up, the
  passive doubler) has not been checked against the start-up budget.

Not run: mismatch, the sf and fs corners, the points at VDDA 2.3 V and at
ss_cold with VDDA 3.15 V, and the receiver at ff_hot.
- In the receiver at tt, 2.2 V, 3 mA, CLK fell about 5.4 ns after a slow
  crossing near GND (8 mA into the clamp). The ground detector and SIGN took
  2 ns of that, and LATCH then rose for 3 ns through the timer device, whose
  gate is only about 0.3 V past threshold half a cycle after the last edge.
  The timer devices of the latch went from 1.5 to 4 um, and the timer
  capacitors from 3.4 to 3.15 um long to keep the blanking (41.9 and 45.5 ns
  at tt in the block bench). In the receiver the crossing-to-CLK delay fell
  by 1 to 1.5 ns. Wider SIGN devices were tried as well, but their gate
  load slowed the pair path from 7.4 to 10.7 ns, so they were left as they
  were.
- Ending the half-cycle on the high side's own turn-off (the lockout signal
  of the gate logic moving the comparator at once, about 5 ns before the
  crossing) was tried in the receiver and taken out again. After a short
  conduction near the end of a braking half-cycle the coil current turned
  back and the terminal never swung, so the clock ran at the blanking limit
  (edges 50 ns apart) with up to 120 mA in the clamps.

