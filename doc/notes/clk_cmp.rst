Clock comparator (clk_cmp)
==========================

The clock comparator turns the coil voltage into CLK, which is high while ACP
is above ACN and swings from GND to VDDA. After each edge of CLK the
comparator is blanked for about 50 ns, so the 30 to 50 MHz ringing of the
coil after a switch opens cannot make a second edge in the same half-cycle.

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

The cell has 26 MOS, of which two are the timer capacitors, against 50
before. It draws about 12 uA at tt (10 uA at the VDDA pin and the 2 uA of
IB), including the charge into the 50 fF CLK load.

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
  inverters). The new cell switches STAGE1, SIGN, LATCH and CLK once per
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

Results
-------

Every figure is from ``bench/tb_clk_cmp.sp``. X1 is driven through the
series-tuned coil and the Schottky bridge onto a 220 nF rail at VREC, with
3 mA of load. X2 sees a source that steps across zero and falls back 10 ns
later (the blanking time after a rising and after a falling edge), a 150 ns
burst of 40 MHz ringing, and 1 mV/ns ramps for the hysteresis. Edges per
cycle are counted over eight coil cycles from 0.62 us. The tt row is
``tclsh scripts/ngrun.tcl bench/tb_clk_cmp.sp``. Every other row is a copy of
the deck under ``build/run/clk_cmp`` with the corner sections, ``.temp``,
``vrec``, ``amp`` or ``ibias`` changed, run by hand outside CI. The crossings
use ``dio_ss`` for the bridge with the slow passives. Delays are rise and
fall, blanking is after a rising and after a falling edge, and hysteresis is
the ACP minus ACN at which CLK rises and falls on the ramps.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Point
     - Figure
   * - tb_clk_cmp
     - tt, 27 C
     - VDDA 3.0 V, amplitude 2.2 V
     - 2.00 edges a cycle, delay 7.3 and 7.3 ns, blanking 52.1 and 50.8 ns,
       hysteresis +67 and -56 mV, iq_ua 12.0, vdev_max 3.01 V
   * - tb_clk_cmp
     - ss_cold
     - VDDA 2.85 V, amplitude 2.2 V
     - 2.00 edges a cycle, delay 7.1 and 7.8 ns, blanking 58.3 and 57.1 ns,
       hysteresis +60 and -60 mV, iq_ua 11.7, vdev_max 2.86 V
   * - tb_clk_cmp
     - ff_hot
     - VDDA 3.15 V, amplitude 2.2 V
     - 2.00 edges a cycle, delay 7.8 and 7.2 ns, blanking 44.9 and 44.2 ns,
       hysteresis +77 and -52 mV, iq_ua 12.4, vdev_max 3.16 V
   * - tb_clk_cmp
     - mos_ss, res_wcs, cap_wcs, 0 C
     - VDDA 1.4 V, amplitude 2.2 V
     - 2.00 edges a cycle, delay 6.9 and 8.4 ns, blanking 59.3 and 61.6 ns,
       hysteresis +52 and -60 mV, iq_ua 9.9, vdev_max 1.75 V
   * - tb_clk_cmp
     - mos_ff, res_wcs, cap_wcs, 70 C
     - VDDA 2.3 V, amplitude 2.2 V
     - 2.00 edges a cycle, delay 6.2 and 6.6 ns, blanking 45.1 and 44.8 ns,
       hysteresis +74 and -51 mV, iq_ua 11.4, vdev_max 2.31 V
   * - tb_clk_cmp
     - ff_hot
     - VDDA 1.4 V, amplitude 2.2 V
     - 2.00 edges a cycle, delay 7.5 and 8.3 ns, blanking 44.5 and 45.9 ns,
       hysteresis +74 and -46 mV, iq_ua 10.3, vdev_max 1.72 V
   * - tb_clk_cmp
     - ss_cold
     - VDDA 3.15 V, amplitude 2.2 V
     - 2.00 edges a cycle, delay 7.6 and 7.9 ns, blanking 57.9 and 56.6 ns,
       hysteresis +61 and -61 mV, iq_ua 12.1, vdev_max 3.16 V
   * - tb_clk_cmp
     - mos_sf, then mos_fs, typical passives, 27 C
     - VDDA 3.0 V, amplitude 2.2 V
     - 2.00 edges a cycle, blanking 49.7 and 53.8 ns, then 54.4 and 48.0 ns,
       delay 7.1 to 7.6 ns
   * - tb_clk_cmp
     - mos_sf, then mos_fs, res_wcs, cap_wcs, 0 C
     - VDDA 1.4 V, amplitude 2.2 V
     - 2.00 edges a cycle, blanking 50.8 and 57.5 ns, then 55.8 and 51.6 ns,
       delay 5.7 to 7.4 ns
   * - tb_clk_cmp
     - tt, 27 C
     - VDDA 3.0 V, amplitude 4.5 V (bridge conducts, coil rings)
     - 2.00 edges a cycle, delay 13.1 and 12.9 ns from the first crossing,
       iq_ua 12.2, vdev_max 3.51 V (ACN to GND)
   * - tb_clk_cmp
     - ss_cold
     - VDDA 2.85 V, amplitude 4.5 V
     - 2.00 edges a cycle, delay 11.4 and 11.3 ns, vdev_max 3.42 V (ACN to GND)
   * - tb_clk_cmp
     - ff_hot
     - VDDA 3.15 V, amplitude 4.5 V
     - 2.00 edges a cycle, delay 14.4 and 13.5 ns, vdev_max 3.60 V (ACN to GND)
   * - tb_clk_cmp
     - ss_cold, IB 1.66 uA
     - VDDA 2.85 V, amplitude 2.2 V
     - 2.00 edges a cycle, delay 10.1 and 11.5 ns, blanking 68.3 and 67.3 ns
   * - tb_clk_cmp
     - ff_hot, IB 2.58 uA
     - VDDA 3.15 V, amplitude 2.2 V
     - 2.00 edges a cycle, delay 6.7 and 6.1 ns, blanking 36.7 and 35.7 ns,
       iq_ua 15.2

At the 40 MHz burst every run gives one edge per blanking time and no more.
Where ``vdev_max`` is not on ACN, it is CLK or another node at VDDA against
GND, so no device sees more than the supply. At 1.4 V and at amplitude 4.5 V
the largest voltage is the coil terminal against GND across the input
divider, which the bridge sets at VREC plus its drop.

The last two rows use the bias block's own current at those corners (2.02,
1.66 and 2.58 uA at tt, ss_cold and ff_hot in its bench). The blanking time
scales inversely with IB, so with that bias it leaves the 40 to 70 ns range
at ff_hot. The bias current that feeds the timers would have to hold within
about 10% over the corners to keep the whole range.

The old deck ran 4.15 us with 44,871 time points and took 72 s of CPU at tt
on a quiet machine (130 s when run beside the new one under load). The new
deck runs 2.1 us with 5,834 points in 7 to 13 s. The old deck with the new
cell needed 54 s, as its 0.1 ns step bound fixed the number of points.

The device-voltage monitor is written with
``tclsh scripts/vdev_monitor.tcl -o build/monitor/clk_cmp_vdev.spice ip/clk_cmp.spice clk_cmp x1 vdda 0 acp acn ib1 clk``.

Not run: mismatch, the sf and fs corners beyond the four points above, and
the whole receiver with the new cell.
