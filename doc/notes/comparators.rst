Active-diode comparators (cmp_ad, cmp_n1, cmp_n2)
=================================================

Each high-side switch of the power stage closes while its coil terminal is
above the level it connects to, and opens when the current through it has
fallen to about zero. Four comparators make that decision. CMP2 and CMP3 are
``cmp_ad`` instances against VREC, CMP4 is ``cmp_n1`` against N1 and CMP5 is
``cmp_n2`` against N2. OUT is high while the sensed terminal is above its
level. A small static offset holds OUT low until the terminal is clearly
above the level, and the same offset lets OUT fall with a few mA still in
the switch. On a slow approach the switch therefore opens close to zero
current, and on a steep one a few nanoseconds after it. With EN low, OUT is
low and the block draws no current.

Every block must work from VDDA 1.4 V at ss, 0 C, where the controller takes
over from the passive doubler, up to 3.15 V at ff, 70 C.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA, GND
     - input
     - Supply, 1.4 to 3.15 V
   * - VREC, N1, N2
     - input
     - Level the terminal is compared with (VREC for cmp_ad)
   * - IN, or ACP and ACN
     - input
     - Coil terminal, -0.45 V to VREC plus 0.45 V
   * - SEL
     - input
     - cmp_n1 and cmp_n2, high to sense ACP, low to sense ACN
   * - IB
     - input
     - 2 uA sourced into the block by a PMOS mirror on VDDA
   * - EN
     - input
     - High to enable
   * - OUT
     - output
     - High while the sensed terminal is above its level

cmp_ad
------

cmp_ad is a common-gate comparator. A diode-connected PMOS with its source at
VREC carries 16 uA and sets the gate line VG, and a PMOS of the same width
with its source at IN carries whatever the level difference gives it into a
17.4 uA sink. The drain Y of the sense device rises once IN is a few mV
above VREC. A NAND of Y and EN, whose slow NMOS stack trips near the top of Y,
and an inverter make OUT. A 96 fF capacitor from VG to VREC holds VG against
the kick of fast IN edges.

Every NMOS source of the block sits on one node S, which a single NMOS with
EN on its gate connects to GND. With EN low nothing conducts. The IB line
then rises to VDDA because the mirror that feeds it has nowhere to send its
current, and Y may float, but the NAND's NMOS stack is open, so OUT stays low
without crowbar current.

The sense sink is 4.36 um against 4 um for the reference, each of two
fingers as in the layout. A DC sweep at VDDA 3.0 V with the receiver's bias
currents (1.66, 2.02 and 2.58 uA, a hand run that is not kept) puts OUT's
falling edge 1.5 mV above VREC at ss_cold, 1.75 mV at tt and 2.7 mV at
ff_hot, the same on the extracted netlist. In Mp1 (about 0.59 Ohm at ff_hot)
the last is under 5 mA. The first stage has a gain of only about 45, so the
offset depends on how the devices are drawn. With single-finger sinks, as
the schematic had them before, the same sweep gives an edge 6 to 9 mV lower
than with the two fingers of the drawing. The old 4.72 um sink therefore
looked like +3 mV in the schematic but gave +11 to +13 mV in the layout,
which let Mp1 go while a 10 or 20 mA half-cycle was still rising
(``doc/notes/low_current_opening.rst``). ``bench/tb_active_diode.sp`` guards
this on the real Mp1. There is no switched turn-off offset
(``doc/notes/turn_off.rst``).

The block has 12 MOS and the VG capacitor.

cmp_n1 and cmp_n2
-----------------

N1 sits near VDDA/2 in 2X (0.7 V at VDDA 1.4 V). A common-gate stage needs
the level to exceed a PMOS threshold plus a sink's saturation voltage, and at
ss, 0 C a 10 um PMOS already needs 0.7 V of source-gate voltage for 1 uA, so
the gate line would have to sit at or below GND. A plain NMOS or PMOS pair
has no headroom at mid-supply either. We therefore lift each input toward
VDDA with an rhigh divider and compare the lifted nodes with an NMOS pair.

In cmp_n1 each divider moves its node 0.6 of the way from its input to VDDA
(225 kOhm below, 150 kOhm above), so XB is 1.12 V at N1 0.7 V and VDDA 1.4 V,
and the pair sees 0.4 of the input difference. cmp_n2 uses halfway dividers
(150 kOhm each), because N2 is higher. The three dividers of a block are drawn
alike, so XB and the sensed nodes see exactly the same ratio. The lifted nodes follow their inputs
with a time constant of a few nanoseconds, set by the divider resistance and
the rhigh and gate capacitance, and this sets most of the turn-on delay of 4.5 to 6.6 ns. The reference node XB has 1 pF split between VDDA and the level
in the ratio of the divider, so it settles as soon as the block is enabled
and stays put when O swings.

Two pairs share the reference XB, one for ACP and one for ACN. Their sources
reach the 24 uA tail through switches driven by SEL and its complement, so the
unselected input cannot reach OUT whatever its level. The sense drains feed a
PMOS diode, whose mirror drives O against the reference drains, so O is high
while the selected input is above the level. O drives a PMOS common-source
stage with a 6 uA sink, whose output Z drives the output inverter. Z is held
high while EN is low. Each divider has its own PMOS top switch, so the
dividers draw nothing while the block is off and never tie N1, ACP and ACN
together.

While the sensed input is below the level, the reference side takes the
whole tail and would pull O down toward the tails. That swing reaches XB
through the reference gates, and the 1 pF would hold the error for longer
than a half-cycle, so an NMOS from VDDA to O with its gate on M holds O
about a threshold below M. At balance O sits at M and this clamp is off. The
reference devices are 4.08 um (cmp_n1) and 3.92 um (cmp_n2) against 4 um for
the sense devices, which sets the static offset. There is no switched
turn-off offset (``doc/notes/turn_off.rst``).

Each of the two blocks has 24 MOS. The level shifter of
cmp_n2 is the divider and the second stage, since Z already swings from GND
to VDDA.

Quiescent current
-----------------

The iq_ua figures of the results are averages over three active-diode cycles with EN
high, counting the VDDA pin, IB and the level pin while the block draws from
it. The level-pin current of cmp_n1 and cmp_n2 flows out of the block (the
reference divider feeds N1 or N2 from VDDA), so it is already in the VDDA
figure. The sense dividers draw up to 5 uA each from VDDA into the coil
terminals while a terminal is at GND.

Budgets are 40 uA for cmp_ad and cmp_n1 and 60 uA for cmp_n2. With EN low,
every block draws less than 0.2 nA.

Benches
-------

``bench/tb_cmp_ad.sp``, ``bench/tb_cmp_n1.sp`` and ``bench/tb_cmp_n2.sp``
drive the terminal through 20 Ohm and 10 pF. After enable at 0.5 us they
apply a 1 V/ns pulse 50 ns after enable, three active-diode cycles whose
switch current ramps to zero at 2 mA/ns (the terminal falls 1 mV/ns through
the level), a pulse with 1 V/ns edges and a slow triangle (30 mV/us) for the
static offsets. They end with eight conduction half-cycles like those of the
receiver: the terminal sits at GND (N1 for cmp_n2) for a half-cycle, rises
to the level in 2 ns, follows the level plus A sin(pi t / 74 ns) on to 1.3 of
the half-period, as under a late switch, and drops back. Four cycles have a
low amplitude (14 mV for cmp_ad, 20 mV for cmp_n1, 15 mV for cmp_n2, about
20 mA in the switch) and four a high one (60, 100 and 80 mV). cmp_n1 and
cmp_n2 also sense ACN with SEL low while ACP sits at VREC. Each bench prints the delays (``t_on`` and ``t_off`` at 1 V/ns,
``t_ramp`` against zero current, negative when OUT falls early), the offsets,
``rises`` (four rising edges are expected over the three cycles and the
pulse), ``t_sine_low`` (the earliest OUT fall of the low half-cycles against
zero current) and ``t_sine_high`` (the latest of the high ones), given only
when OUT switched in every half-cycle, ``iq_ua`` enabled and ``iq_ua_off`` disabled, ``found`` (1 when every
measure found its event) and ``vdev_max`` from the generated monitor. The
benches select corners by their ``.lib`` lines, ``.temp`` and the ``vrec``
parameter.

``bench/tb_active_diode.sp`` runs cmp_ad in front of the real Mp1. It
takes IB from the bias block, so the current follows the corner as in the
receiver (1.66 uA at ss_cold, 2.02 uA at tt, 2.58 uA at ff_hot). OUT reaches
ON_MP1 through two inverters of the gate logic's sizes, and a half-sine coil
current flows into ACP, two cycles at 10 mA peak and two at 20 mA, while Mn1
holds ACP on GND in the negative halves. The inverters have no lockout, so a
switch that opens early closes again on the clamp. The bench therefore
takes the first opening in the second cycle of each peak and prints
``q_left_10ma`` and ``q_left_20ma``, the share of that half-cycle's charge
that is still to flow when Mp1 first lets go. In the receiver the lockout
hands all of it to the Schottky clamp. A switch that stays closed to zero
current or beyond gives 0, one that never closes gives 1. The rows
``hold_10ma`` and ``hold_20ma`` hold both under 0.1 at every corner.

Results
-------

The corners are tt (27 C, VREC 3.0 V), ss_cold (mos_ss, res_wcs, cap_wcs,
0 C, 2.85 V), ff_hot (mos_ff, res_bcs, cap_bcs, 70 C, 3.15 V) and the
hand-over point low (mos_ss, res_wcs, cap_wcs, 0 C, VDDA 1.4 V). In every run
VDDA equals VREC. The level is VREC for cmp_ad, N1 = VREC/2 for cmp_n1 (2X),
and N2 = 2 VREC/3 with N1 = VREC/3 for cmp_n2 (3X). Delays are in ns,
offsets in mV. cmp_ad was run with ``signoff sim`` on 2026-12-23, cmp_n1 on
2026-12-22, and cmp_n2, which has no sign-off bench, with ``tclsh
scripts/ngrun.tcl`` and the corner's model lines. Every run printed
``found`` = 1 and ``rises`` = 4. At the low point the 14 mV half-cycles of
cmp_ad give no edge, since its static offset is 19 mV there, so it has no
``t_sine`` figure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - t_on
     - t_off
     - t_ramp
     - t_sine_low
     - t_sine_high
     - Offset on / off
     - iq_ua
   * - tb_cmp_ad
     - tt
     - 0.80
     - 1.19
     - +2.5
     - +1.2
     - +2.9
     - 2.0 / 1.5
     - 28.6
   * - tb_cmp_ad
     - ss_cold
     - 0.81
     - 1.19
     - +0.6
     - -2.1
     - +2.1
     - 4.0 / 3.4
     - 27.9
   * - tb_cmp_ad
     - ff_hot
     - 0.82
     - 1.20
     - +4.3
     - +4.1
     - +3.8
     - 0.4 / -0.2
     - 29.1
   * - tb_cmp_ad
     - low
     - 1.58
     - 1.43
     - -8.5
     - none
     - none
     - 18.9 / 16.2
     - 19.2
   * - tb_cmp_n1
     - tt
     - 6.21
     - 2.23
     - -1.4
     - -2.9
     - +5.4
     - 7.9 / 6.0
     - 51.7
   * - tb_cmp_n1
     - ss_cold
     - 6.56
     - 2.46
     - -0.8
     - -2.2
     - +5.7
     - 6.5 / 4.4
     - 45.0
   * - tb_cmp_n1
     - ff_hot
     - 5.79
     - 2.01
     - -2.4
     - -4.2
     - +5.2
     - 9.9 / 8.2
     - 62.7
   * - tb_cmp_n1
     - low
     - 4.78
     - 3.46
     - +1.0
     - 0.0
     - +7.2
     - 5.3 / 2.7
     - 26.0
   * - tb_cmp_n2
     - tt
     - 4.95
     - 2.16
     - +3.6
     - +2.6
     - +6.1
     - 2.7 / 1.1
     - 48.5
   * - tb_cmp_n2
     - ss_cold
     - 4.51
     - 2.37
     - -1.5
     - -5.0
     - +5.5
     - 2.2 / 0.4
     - 42.7
   * - tb_cmp_n2
     - ff_hot
     - 4.89
     - 1.95
     - +4.7
     - +4.2
     - +6.4
     - 3.4 / 1.9
     - 57.8

``signoff sim signoff/rectifier.toml active_diode`` (2026-12-23) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - q_left_10ma
     - q_left_20ma
     - The same with the sinks as drawn before (4.72 um, two fingers)
   * - tt
     - 0.0003
     - 0
     - 0.79 / 0.83
   * - ss_cold
     - 0.0008
     - 0
     - 0.78 / 0.06
   * - ff_hot
     - 0.0026
     - 0
     - 0.81 / 0.86

The high half-cycles peak near 90 to 100 mA, where the approach is about
4 mA/ns, so cmp_n1 and cmp_n2 leave some 20 mA of reverse current in the
switch, and cmp_ad about 15 mA. The rest of their delay is O and Z
integrating the slow approach at XP. Three tries at it are recorded in
``doc/notes/turn_off.rst``.

The block benches went from 61, 104 and 123 s of CPU (old blocks, old
16.5 us benches, tt) to 17, 29 and 27 s. Part of that is the shorter bench.
The new benches take 27, 53 and 49 s with the old blocks, so the blocks alone
save 39 to 46% of a bench that runs at a fixed 0.1 ns step.

Failures and fixes
------------------

- At VDDA 1.4 V, ss, 0 C, the NMOS switch in series with IB (gate at EN)
  passed only 46 nA (cmp_ad) and 131 nA (cmp_n1) of the 2 uA, because its
  source sat a diode drop above GND. The switch now sits in the common source
  S of every NMOS, where EN gives it the full VDDA of gate drive.
- cmp_n1 had no output edge for about 1.1 us after enable at the same point.
  Besides the starved bias, its common-gate reference cannot reach N1 0.7 V
  at ss, 0 C, because the gate line would have to go below GND. The divider
  and NMOS pair replace the common-gate stage in cmp_n1 and cmp_n2.
- Halving the reference leg of cmp_ad (2 um sink, 4 um PMOS) moved the
  turn-on offset from +3.5 mV to about -15 mV. The narrow devices do not
  scale with the 4 um and 8 um ones, so the original widths were kept.
- In cmp_n1, the swing of O reached XB through the gate-drain capacitance of
  both reference devices and lifted it by up to 27 mV, decaying over tens of
  nanoseconds, so OUT fell 21 ns before zero current at tt. The 1 pF split
  capacitor on XB fixed it (about -10 ns at tt, set by the offset).
- The first cmp_n1 shared one top switch among its three dividers, which
  tied N1 to ACP and ACN through 1.2 MOhm while the block was off (1 uA out
  of N1). Each divider now has its own top switch.
- A 13.5 fF MIM capacitor across each lower divider leg brought the turn-on
  delay of cmp_n1 and cmp_n2 down to 3.2 to 4.7 ns. In the whole receiver,
  however, every run with it stopped with "timestep too small" at the
  high-side Schottky clamp within 0.1 to 0.5 us, or failed its operating
  point, while the same run with an ideal 13.5 fF capacitor in its place ran
  to the end. The kit capacitor has 55 mOhm in series, which on a node of
  about 180 kOhm driven by the coil terminal seems to be the trouble. The
  capacitors were taken out, at the cost of the slower turn-on.
- In the whole receiver at tt, 2.2 V, 3 mA (hand runs of the regulate deck
  with every node of cmp_n1 saved, 0 to 0.84 us), cmp_n1 let Mp3 go about
  12 ns after zero current in the bottom half-cycles of 2X, where its block
  bench had shown it 9 to 12 ns ahead on a 1 mV/ns ramp. In the receiver the
  switch had carried 60 mA, so O sat 0.5 V past the trip point of the second
  stage, and the first stage slewed it down at about 23 mV/ns from the input
  imbalance alone. Reverse current then built to 50 mA, and the terminal hit
  its clamp with 60 to 70 mA. Fix: tail current 8 to 24 uA and the mirror
  load twice as wide, with the turn-off offset raised to about 34 mV in
  cmp_n1 and 35 mV in cmp_n2. The block benches then gave t_off 2.8 and
  2.4 ns and t_ramp -17.8 and -19.7 ns (tt, 3.0 V), and the receiver run
  over the same 0.84 us kept every clamp under 7 mA. Each block drew about
  10 uA more while enabled (43 and 42 uA). That offset opened the switches
  early at low current and was later removed (``doc/notes/turn_off.rst``).
- In the benches, ``>`` inside a ``let`` is an output redirection in the
  ngspice control language, so the checks use ``gt``. The disabled current
  was first averaged up to 0.5 us, where the enable edge lies, and is now
  averaged from 0.2 to 0.45 us.

Whole receiver
--------------

The regulate deck (tt, 2.2 V, 3 mA) was run outside CI on a copy of the
checkout, once with the old comparators and once with these, at the same
time on the same machine, from 0 to 0.3 us.

.. list-table::
   :header-rows: 1

   * - Figure
     - Old comparators
     - These comparators
   * - MOS in the four comparators
     - 132
     - 78
   * - Accepted time points
     - 1237
     - 1190
   * - Newton iterations
     - 8316
     - 8126
   * - Transient CPU time
     - 40.1 s
     - 36.3 s
   * - iq_ua
     - 159.5
     - 165.1
   * - vdev_max
     - 3.53 V
     - 3.54 V

The comparators now cost about 10% less of the whole run, through fewer MOS
and slightly fewer time points. The 5.6 uA more of iq is mostly the divider current
of cmp_n1.

Longer runs of the whole receiver with the present comparators are in
``doc/notes/turn_off.rst``.
