Drawn blocks: power stage, cmp_ad, cmp_n1 and cmp_n2
=====================================================

Power stage
-----------

The power stage is drawn as two halves side by side, one for each coil
terminal. Each half is a column of switch rows with the ACP (or ACN) spine on
its right and four level spines (GND, VREC, N1, N2) on its left. Every switch
finger is 20 um wide. A switch is split into rows of at most 125 fingers, and
into two rows at least, so that no row carries more than half of the coil
current. Mn1 takes two rows, Mp1 three, the NMOS and PMOS legs of Mp3 two each,
and S6 six. The same holds for Mn2, Mp2, S5 and S7 on the ACN side. Each row
has its own contacted tap ring (p+ on GND for NMOS rows, n+ in an n-well on
VREC for PMOS rows).

Below its fingers a row has a drain bar and, 1.7 um further down, a source
bar. Each bar is a stack of Metal2 to TopMetal1, 10 um high on NMOS rows and
6.8 um on PMOS rows, with the vias of each level repeated every 8 um along it.
Every finger column drops in Metal1 to its bar and meets it through a column of
Via1. The source bar runs left in TopMetal1 to its level spine and the drain
bar right to the coil spine, and TopVia2 joins each bar to the TopMetal2 of
its spine. The gates leave upwards to a Metal2 bus that runs left to the
switch's gate strap.

The layout rules hold every part of N+ active in the substrate within 20 um
of a substrate tie (LU.b) and every part of P+ active in an n-well within
20 um of a well tie (LU.a). A PMOS row meets LU.a with its ring alone: the
ring is 2.6 um above its 20 um fingers and 16.8 um below them, under the
6.8 um bars. The ring of an NMOS row is 23.2 um below the foot of its
fingers, under the 10 um bars that its current needs, so each NMOS row also
has a contacted p+ strip 0.6 um wide across it, in the 1.7 um gap between
its drain and source bars, 11.6 um below the fingers. The strip joins the
ring at both sides and has a contact under every drain column, which ends
above the gap; each contact has a Via1 onto a Metal2 line in the gap that
runs left past the ring and drops onto a Metal1 stub on it. The source
columns cross the strip in Metal1 without touching it, so the strip stays
on GND in the NMOS legs of Mp3 and S5, whose sources are N1.

The level spines and the coil spine are TopMetal2 over the original Metal3
spines, which still take the drivers' rails and the ring ties. The two are
joined above the last row (and the coil spine also below the first). Four
level bars under both halves join the spines. Each is Metal4, which holds the
port label, with TopMetal1 over it, and each TopMetal2 spine drops onto its
own TopMetal1 bar through TopVia2.

The gate drivers sit left of the spines, one inverter chain per driver, level
with the switch it drives. Each inverter is an NMOS and a PMOS side by side,
each in its own tap ring, with the GND rail on Metal3 and the VREC rail on
Metal4 below them. The two chains on ON_MP3 (and on ON_S5) share one input,
tied by a Metal3 line at the left edge.

The four clamps sit under the coil spines. Each is a 20 by 40 array of the
kit's ``schottky_nbl1`` cell (``clamp_rows``; 20 by 20 until the change in
``doc/notes/device_voltage.rst``), read from the kit's GDS library and spaced
1 um apart. Metal3 straps collect the anodes and Metal4 straps the cathodes,
row by row. The clamp to VREC feeds its anodes straight into the coil spine
and reaches the VREC bar through a Metal5 riser, and the clamp from GND does
the reverse.

The block measures 629.3 by 1431.8 um (0.901 mm2) with clamps of 800 units,
629.3 by 1118.2 um (0.704 mm2) with 400, and 555.3 by 867.6 um in the first
cut. The clamps, the taller rows and the wider spines take the difference.

Current density
---------------

The sizes follow the maximum current densities of the SG13G2 Process
Specification (Rev. 1.2, section 2.15, 11 years at 105 C). They are average
currents, and we hold the 200 mA peak of the coil current to them as if it
were DC, which leaves a margin of about three for a switch that conducts one
half-sine a cycle.

=========================  =============================  ============
Layer                      Limit                          Use
=========================  =============================  ============
Metal1                     1 mA/um (0.36 mA up to         finger
                           0.36 um wide)                  columns
Metal2 to Metal5           2 mA/um                        row bars
TopMetal1                  15 mA/um                       row bars,
                                                          level bars
TopMetal2                  16 mA/um                       spines
Via1 to Via4               0.4 mA a cut                   row bars
TopVia1                    1.4 mA a cut                   row bars
TopVia2                    10 mA a cut                    spine joins
=========================  =============================  ============

Each path below carries at most the current in the last column. A row carries
half of its switch's current at most, even for the Mp3 and S5 legs, where the
NMOS leg takes most of it in 3X. The cut counts were read from the GDS for the
first Mn1 row, which is the densest row (2 mA a finger, 2.4 mA for every
micron of row).

======================================  =====================  ==========  ========
Path                                    Drawn                  Capacity    Current
======================================  =====================  ==========  ========
Coil spine                              TopMetal2, 14 um       224 mA      200 mA
Level spine                             TopMetal2, 13 um       208 mA      200 mA
Level bar                               TopMetal1, 15 um       225 mA      200 mA
Row bar                                 TopMetal1, 10 um       150 mA      100 mA
                                        (NMOS), 6.8 um (PMOS)  102 mA      100 mA
Mn1 drain bar, Via2 to Via4             336 cuts a level       134 mA      100 mA
Mn1 drain bar, TopVia1                  132 cuts               185 mA      100 mA
Mn1 drain bar to the coil spine         35 TopVia2             350 mA      100 mA
Mn1 source bar to the GND spine         30 TopVia2             300 mA      100 mA
Spine onto its level bar                TopVia2, 13 by 15 um   over 400    200 mA
                                                               mA
Mn1 finger column into its bar          23 Via1                9.2 mA      4 mA
Mn1 finger column                       Metal1, 0.26 um        0.36 mA     4 mA
======================================  =====================  ==========  ========

Everything from the row bars up meets the limits. The finger columns do not.
A column is shared by two fingers, so in Mn1 it carries up to 4 mA at the
foot of the fingers, eleven times the Metal1 limit. Mp3 and S5 reach 2.3 mA,
Mp1 1.1 mA and S6 0.6 mA a column. Meeting it needs straps of Metal2 and above
along every finger, which the 0.83 um finger pitch and Magic's rule that two
via types cannot share a place leave no room for in this cut.

Ports
-----

=========================  ===========  ==========================================
Port                       Layer        Where
=========================  ===========  ==========================================
ACP, ACN                   Metal3       top of each coil spine
VREC, N1, N2, GND          Metal4       left end of the level bars
ON_MN1 ... ON_S7           Metal2       input pad at the left end of each chain
=========================  ===========  ==========================================

The coil terminals and the levels are meant to be met from above on TopMetal2
and TopMetal1, which are joined to the labelled metal inside the block.

LVS schematic
-------------

netgen flattens a subcircuit instance with its default parameters, so the
drivers of ``ip/power_stage.spice`` are written as five chains with literal
widths (``drv_mn``, ``drv_mp``, ``drv_n1n``, ``drv_n1p``, ``drv_n2``), the
same devices, sizes and finger counts that the parameter expressions gave.
``bench/switches.sp`` at tt printed the same 15 figures before and after, to
all seven digits (for example ``path_3x_ohm`` = 1.445604 and
``switch_cap_1x_pf`` = 67.74383).

cmp_ad
------

The comparator is one PMOS row over one NMOS row, with a wiring channel
between them. Every device has one finger. The PMOS row has its gates up and
the NMOS row is turned over, so that the diffusion columns of both rows drop
or rise into the middle channel and the gates leave outwards to a channel of
their own. The rows are offset by half a pitch (1.8 um), so that no column of
one row meets a column of the other. Columns and gates on a rail run in
Metal1 straight to their row's tap ring. Metal4 straps in the gap between the
two n-wells join the tracks of Y, YB, VG, IB and EN in different channels.
The NMOS row has eleven devices, its two dummies included.

The input pair (the reference PMOS and the sensing PMOS, 4 um units) and the
sink mirror (the 4 um reference sink as 2 by 2 um, the 4.36 um sensing sink
as 2 by 2.18 um, two fingers in the schematic too) are each placed in the
order A B B A with a dummy at both ends. A dummy has all its terminals on
its rail (VREC or GND). The VREC PMOS sit in one n-well ring, the three output PMOS on VDDA in a second, and
the NMOS in one p+ ring on GND.

CVG, a single 8 by 8 um ``cap_cmim``, sits above the upper channel. Its
bottom plate drops to the VG track and its top plate takes VREC from a tab on
the left side of the VREC ring. There is no resistor in the block, so its GDS
goes straight from Magic.

Y is the node that sets the turn-off. It is pulled down by the 17.4 uA
sensing sink, so every 50 fF on it adds about 3.5 ns, against 0.9 ns for YB (hand
runs of ``bench/cmp_ad_toff.sp`` on the schematic at tt with 50 fF added,
2026-12-22). The track order keeps Y and YB away from each other. Y runs
next to VG, which CVG holds, and next to IN, which falls with it. The
extracted netlist of ``signoff run signoff/cmp_ad.toml`` (2026-12-22) has
14.8 fF of wiring on Y and 12.3 fF on YB. With every wiring capacitance
removed, the same netlist turns off in 0.92 ns at ss_cold against 2.22 ns
with it, so the wiring adds 1.30 ns (hand run of ``bench/cmp_ad_toff.sp``
with the sign-off tool's ss_cold header, 2026-12-22).

=========================  ===========  ==========================================
Port                       Layer        Where
=========================  ===========  ==========================================
VDDA, VREC                 Metal1       tab out of the left side of their n-well
                                        ring
GND                        Metal1       tab out of the left side of the p+ ring
IN, OUT                    Metal3       left end of their middle track
IB, EN                     Metal3       left end of their lower track
=========================  ===========  ==========================================

The block measures 47.6 by 52.1 um (2481 um2, GDS of 2026-12-22).

The sign-off configuration of cmp_ad carries a planted layout fault,
``cmp_ad_yb_strap`` (``tests/faults/cmp_ad_yb_strap.patch``), which stops the
Metal4 strap of YB at the middle channel and leaves the gate of the output
NMOS open, while the drawing still passes DRC. LVS of cmp_ad then finds 13
nets in the layout against 12 in the schematic, and ``signoff run
signoff/cmp_ad.toml`` reports the fault as caught by ``lvs:cmp_ad``
(2026-12-22).

cmp_n1
------

cmp_n1 is laid out like cmp_ad, one PMOS row over one turned-over NMOS row,
with a channel between them and one outside each row. The placement is
built around the high-impedance nets of the first stage (O, M, Z, XP, XN
and XB), which set the turn-off. It is the third floorplan tried for this
block (see Floorplans of cmp_n1 below).

The two input pairs share one NMOS array with a dummy at each end. Each pair
is placed A B B A with its two sensing units in the middle, and the 2 um O
clamp (XMOC) sits between the two pairs. The PMOS mirror (4 um each, as 2 by
2 um) is placed A B B A with a dummy at each end, right above the array, so
that its two O drains are over the middle of it. All PMOS sit in one n-well
ring on VDDA. The NMOS row has no VDDA rail, so the clamp's VDDA column
rises in Metal2 across the middle channel to the PMOS ring. A second strap
of M, beside the clamp, brings M down to the lower channel for its gate.
The reference devices are 2 by 2.04 um, the schematic's 4.08 um, and each
variant script sets its own unit.

We put the sensing units inside each pair because a femtofarad on XP cost
about twice as much as one on O when this floorplan was drawn. The two XP
gates are then one pitch apart, and O spans the array. The second stage
sits next to the mirror. Its 4 um PMOS, whose gate is O, is turned over in
its row, so that the gate faces the middle channel and O needs no strap.
The inverter NMOS is turned over as well, so that its gate meets Z in the
middle channel beside the Z sink. The remaining NMOS are drawn in units of
about 2 um (the 6 um tail as three 2 um units, the 4 um enable switch as
two), so that the NMOS row is only as tall as the pairs. The enable and
select PMOS sit above the NMOS that share their outputs, at the right end
of the block. One slot of the NMOS row, between the bias diode and the
enable switch, is left empty. The device pitch is 3.0 um.

Each track runs only as far as the devices it joins, and the script packs
the tracks of a channel into as few levels as fit. A level holds several
nets wherever their spans are 0.4 um apart or more. O takes the level next
to the NMOS row, where five of its eight connections are, and M, Z and OUT
share the level next to the PMOS row. The upper, middle and lower channels
have five, four and six levels at a 1.2 um pitch (five, four and five in
cmp_n2). Tracks are 0.2 um wide, straps 0.36 um and resistor risers 0.4 um,
and the outer edge of each ring is 1.8 um from the devices.

The three dividers are drawn in straight 25 um ``rhigh`` legs under the
lower channel, one leg a row. Each is five legs in series (two from its top
to its tap, three on to its input), joined by Metal2 at alternate ends. The
three are drawn alike, so that XB sees the same ratio as the sensed taps. The
schematic writes each half of a divider as one resistor with bends (``b=1``
and ``b=2``), and the sign-off LVS merges series resistors and does not
compare resistor bodies. Magic writes rhigh without nSD and EXTBlock, so
``layout/rhigh_layers.py`` copies the resistor's pSD onto both layers in the
GDS. The VP and VN dividers are placed so that each tap rises in Metal4
between the two gates it drives, onto the level next to the NMOS ring. The
reference divider lies further left, with its top and tap outside the
array, since XB is held by 1 pF. The straps of XB and VR pass left of the
block, and the other straps run beside the devices they join. CXBT and CXBB
sit above the upper channel.

In the extracted netlist of ``signoff run signoff/cmp_n1.toml``
(2026-12-22) O has 9.0 fF of wiring, Z 5.3 fF, M 12.3 fF and XP 3.2 fF.
With every wiring capacitance removed, the same netlist turns off in
2.11 ns at ss_cold against 2.98 ns with it, so the wiring adds 0.87 ns (hand
run of ``bench/cmp_n1_toff.sp`` with the sign-off tool's ss_cold header,
2026-12-22). The row of 4.0 ns is met at every corner, with 1.02 ns to spare
at ss_cold (see Results).

=========================  ===========  ==========================================
Port                       Layer        Where
=========================  ===========  ==========================================
VDDA                       Metal1       tab out of the left side of the n-well
                                        ring
GND                        Metal1       tab out of the left side of the p+ ring
N1, ACP, ACN, SEL, IB,     Metal3       last micron at the right end of their
EN, OUT                                 lower track
=========================  ===========  ==========================================

The block measures 82.2 by 83.5 um (6866 um2, GDS of 2026-12-22).

Floorplans of cmp_n1
--------------------

Three floorplans were drawn, all while the block still had its RC-switched
turn-off offset. The first and the second kept three channels with one track
for every net that enters them. The first had every strap right of the PMOS
ring and the two pairs apart, and turned off in 7.1 to 8.9 ns on the
extracted netlist of the 8 uA schematic. The second moved the straps of O,
M, Z and OUT beside their devices, put the offset switch between the two
pairs and placed the reference divider last. On the 8 uA schematic it gave
6.736 ns at tt, 7.6555 ns at ss_cold and 5.954 ns at ff_hot against a row
of 5.2 ns. The third is the one described above, which later lost the
offset parts and gained the O clamp and the 25 um divider legs (see Results
for its figures since). The figures below are ``cmp_n1_turn_off`` from
``signoff run signoff/cmp_n1.toml`` on the extracted netlist of the 24 uA
schematic.

=====================================  ==========  ==========  ==========
Floorplan                              tt          ss_cold     ff_hot
=====================================  ==========  ==========  ==========
Second, straps beside their devices,   4.7836 ns   5.7122 ns   3.9577 ns
three channels of 9, 15 and 16 tracks
Third, packed channels, taps under     3.8575 ns   4.6384 ns   3.155 ns
their gates, O without a strap
=====================================  ==========  ==========  ==========

The third floorplan was reached in steps, each checked with ``signoff sim
signoff/cmp_n1.toml toff --corner ss_cold`` after ``signoff extract``. The
packed channels with the pairs under the mirror, the turned-over PMOS and
the taps under their gates gave 5.12 ns. The 2 um NMOS units and the
control PMOS over their NMOS gave 4.99 ns, the sensing units inside each
pair 4.90 ns, and a 3.0 um pitch 4.83 ns. Shorter column stubs and gate
exits, rings 1.8 um from the devices, channels 0.4 um from the rings and
narrower tracks took it to 4.64 ns. A level left free above O took only
0.13 fF off it and cost each PMOS drain 1.2 um (4.872 against 4.865 ns),
and a 1.0 um track pitch gave no gain (4.835 against 4.829 ns), so neither
was kept.

With the switched offset, the third floorplan gave O 8.9 fF, Z 5.5 fF,
M 10.9 fF and XP 3.2 fF of wiring, against 14.0, 15.8, 17.8 and 6.5 fF in
the second. To see what was left, we removed from that extracted netlist
every capacitance that touches one net and ran ``bench/cmp_n1_toff.sp`` on
it by hand, with the sign-off tool's ss_cold header.

=========================================  ==========
Removed from the extracted netlist         t_off_ns
=========================================  ==========
nothing                                    4.638
the wiring of O (8.9 fF)                   4.174
XP (3.2 fF)                                4.322
Z (5.5 fF)                                 4.462
M (10.9 fF)                                4.499
XB (29.3 fF, held by 1 pF)                 4.499
every wiring capacitance                   3.473
=========================================  ==========

O cost about 52 ps/fF and XP about 100 ps/fF, because XP was then the tap
of a divider of some 150 kOhm. The extracted devices alone gave 3.47 ns,
0.16 ns above the schematic (3.31 ns), so the row of 4.0 ns left 0.53 ns to
the wiring, which added 1.17 ns. Most of O was in the devices' own columns
and their short stubs. Magic's extraction of earlier states of cmp_n2 drawn
without the middle track of O, without its three PMOS drops or without its
five NMOS drops gave 1.5, 1.5 and 0.5 fF less in all. The block then missed
its row at ss_cold by 0.64 ns. It measured 93.4 by 103.6 um, against 91.9
by 143.9 um in the second floorplan.

cmp_n2 followed the same floorplans. With the switched offset it turned off
in 2.825 ns at tt, 3.2648 ns at ss_cold and 2.4461 ns at ff_hot on the third
floorplan (3.5396, 4.0705 and 3.099 ns on the second) and measured 89.7 by
95.9 um (94.5 by 136.2 um on the second).

cmp_n2
------

cmp_n2 is drawn by the same drawing as cmp_n1 (``layout/cmp_n.tcl``, which
``layout/cmp_n1.tcl`` and ``layout/cmp_n2.tcl`` source after setting the
level, the strap of the level, the capacitors, the divider legs and the
reference unit), with the same floorplan and the same devices apart from
its dividers, its capacitors and its reference units. Its dividers lift the
inputs halfway to VDDA, so each is four 25 um legs, two from its top to its
tap and two on to its input. With an even number of legs all three ends of
a divider are on its left, so the input rises 7 um left of the divider,
clear of the stacks of the top and the tap. The reference divider starts
3 um further right than in cmp_n1, so that its input riser clears the strap
of VR, and the strap of N2 passes left of the block next to those of XB and
VR. CXBT and CXBB are both 18.3 by 18.3 um, at the places of cmp_n1's two
capacitors. The reference devices are 2 by 1.96 um (3.92 um).

In the extracted netlist of ``signoff run signoff/cmp_n2.toml``
(2026-12-22) O has 9.0 fF of wiring, Z 5.3 fF, M 12.3 fF and XP 3.1 fF. Its
row, ``cmp_n2_turn_off``, is 3.3 ns, 1.4 times the schematic's worst corner
in ``bench/cmp_n2_toff.sp`` (ss_cold), and the drawn block meets it at every
corner, with 0.86 ns to spare at ss_cold (see Results). With every wiring
capacitance removed, the extracted netlist turns off in 1.71 ns at ss_cold,
so the wiring adds 0.73 ns (hand run, 2026-12-22).

=========================  ===========  ==========================================
Port                       Layer        Where
=========================  ===========  ==========================================
VDDA                       Metal1       tab out of the left side of the n-well
                                        ring
GND                        Metal1       tab out of the left side of the p+ ring
N2, ACP, ACN, SEL, IB,     Metal3       last micron at the right end of their
EN, OUT                                 lower track
=========================  ===========  ==========================================

The block measures 83.7 by 74.6 um (6243 um2, GDS of 2026-12-22).

Commands
--------

All commands run from the checkout and write only under ``build/``. The
sign-off configurations ``signoff/power_stage.toml``, ``signoff/cmp_ad.toml``,
``signoff/cmp_n1.toml`` and ``signoff/cmp_n2.toml`` are meant to stay out of
``make signoff`` (and so out of CI), because their views take minutes to
build. The list of drawn blocks in the Makefile names all four.

==================  ==========================================================================
Step                Command
==================  ==========================================================================
GDS                 ``make layout`` (power stage), ``make layout-cmp-ad``, ``make layout-cmp-n1``, ``make layout-cmp-n2``
DRC                 ``make drc-power-stage``, ``make drc-cmp-ad``, ``make drc-cmp-n1``, ``make drc-cmp-n2`` (the kit's KLayout deck, one thread, density left out)
Substrate ties      ``make latchup-power-stage`` (``layout/latchup.drc``, in ``make check``): every part of the power stage's N+ active within 20 um of a substrate tie, which the kit's deck judges only for whole shapes
LVS with netgen     ``make lvs-power-stage``
Extracted netlist   ``make pex-power-stage``: Magic's capacitance extraction with the Schottky clamps added
Sign-off            ``make signoff-power-stage``, ``make signoff-cmp-ad``, ``make signoff-cmp-n1``, ``make signoff-cmp-n2``
Pictures            ``make layout-png``
==================  ==========================================================================

Magic takes about 20 s for the power stage's GDS, 25 s for its LVS netlist
and 4 minutes for its capacitance extraction, and the DRC about 2 minutes on
one thread. The kit's DRC script prints "Number of DRC errors ... 0" even
when a rule fails, so the line to read is "Violated rules". The comparator
flows take seconds. The pictures are ``doc/power_stage_layout.png``,
``doc/cmp_ad_layout.png``, ``doc/cmp_n1_layout.png`` and
``doc/cmp_n2_layout.png``.

The two sign-off benches run through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, which ngspice expands in ``.include``.
``bench/power_stage_ron.sp`` holds one power stage for each switch of the 3X
paths, each on at its node voltages with 10 mA through it, and prints the
worst path (``path_3x_ohm``, the project's 1.8 Ohm). ``bench/cmp_ad_toff.sp``
applies one pulse with 1 V/ns edges after enable through 20 Ohm and 10 pF and
prints the delays from the terminal crossing VREC to OUT at half VDDA. Its row
holds ``t_off_ns`` to 3 ns. ``bench/cmp_n1_toff.sp`` does the same for cmp_n1
on ACP, with N1 at 1.0 V, SEL high and ACN held low. ``bench/cmp_n2_toff.sp``
does it for cmp_n2 with N2 at 2.0 V, and ACP pulsed from 1.0 V (N1) while ACN
is held there.

Results
-------

=====================================  ==================================================
Check and run                          Result
=====================================  ==================================================
Power stage DRC (kit deck, maximal     no violated rule
set, density left out, make
drc-power-stage, 2026-12-24)
Power stage substrate ties (make       no part of the N+ active beyond 20 um of a
latchup-power-stage, 2026-12-24)       substrate tie
Power stage LVS (make                  Circuits match uniquely: 82 devices and 48 nets
lvs-power-stage, 2026-12-24)           each, with every width
Power stage, signoff run               DRC pass, pex pass, spec pass, planted fault
signoff/power_stage.toml (800-unit     (NMOS rows without their substrate ties)
clamps, 2026-12-24)                    caught, LVS fail on the Schottky clamps
                                       (below), area 0.9011 mm2
switch_path_3x on the extracted        1.4472 Ohm at tt, 1.7915 Ohm at ss_cold,
netlist, signoff run (2026-12-24)      1.4628 Ohm at ff_hot, limit 1.8
cmp_ad DRC (signoff run                no violated rule
signoff/cmp_ad.toml, 2026-12-23)
cmp_ad, signoff run                    SIGNOFF PASS: DRC, LVS (13 devices and 12 nets
signoff/cmp_ad.toml (2026-12-23)       match), pex, spec and the planted fault, area
                                       2481 um2
cmp_ad_turn_off on the schematic,      1.1854 ns at tt, 1.1918 ns at ss_cold, 1.1964 ns
signoff sim signoff/cmp_ad.toml toff   at ff_hot
--schematic (2026-12-23)
cmp_ad_turn_off on the extracted       2.2477 ns at tt, 2.2972 ns at ss_cold, 2.2332 ns
netlist, signoff run (2026-12-23)      at ff_hot, limit 3 ns
cmp_n1 DRC (make drc-cmp-n1,           no violated rule
2026-12-22)
cmp_n1, signoff run                    SIGNOFF PASS: DRC, LVS (32 devices and 24 nets
signoff/cmp_n1.toml (2026-12-22)       match), pex and spec, area 6866 um2
cmp_n1_turn_off on the schematic,      2.4107 ns at tt, 2.667 ns at ss_cold, 2.1705 ns
signoff sim signoff/cmp_n1.toml toff   at ff_hot
--schematic (2026-12-22)
cmp_n1_turn_off on the extracted       2.6826 ns at tt, 2.9843 ns at ss_cold, 2.4162 ns
netlist, signoff run (2026-12-22)      at ff_hot, limit 4.0 ns
cmp_n2 DRC (make drc-cmp-n2,           no violated rule
2026-12-22)
cmp_n2, signoff run                    SIGNOFF PASS: DRC, LVS (32 devices and 24 nets
signoff/cmp_n2.toml (2026-12-22)       match), pex and spec, area 6243 um2
cmp_n2_turn_off on the schematic,      2.1613 ns at tt, 2.3644 ns at ss_cold, 1.972 ns
signoff sim signoff/cmp_n2.toml toff   at ff_hot
--schematic (2026-12-22)
cmp_n2_turn_off on the extracted       2.2502 ns at tt, 2.4397 ns at ss_cold, 2.092 ns
netlist, signoff run (2026-12-22)      at ff_hot, limit 3.3 ns
=====================================  ==================================================

Note that each extracted netlist, with its wiring removed, turns off sooner
than its schematic at ss_cold (see the block sections above). Part of the
difference is ``pre_layout=0``, which the sign-off tool writes on every
extracted MOS and which takes out the kit model's allowance for overlap and
fringe capacitance. With ``pre_layout=1`` the devices alone give 1.40 ns
(cmp_ad), 2.54 ns (cmp_n1) and 2.11 ns (cmp_n2), still under the schematic,
and the whole extracted netlists give 2.68, 3.41 and 2.83 ns. So even with
the allowance on top of Magic's wiring every block meets its row (hand runs
with the sign-off tool's ss_cold header, 2026-12-22).

The extracted netlist has capacitances only, so the on-resistance is that of
the schematic (1.79 Ohm at ss_cold in the switch bench). It sits 9 mOhm under
its limit at ss_cold, and the resistance of the new bars is not in it.

The sign-off tool extracts the power stage with the kit's KLayout LVS deck,
because of the Schottky clamps, and then reports::

    fail power_stage: only in the layout: D$3451 (gnd acp gnd) schottky_nbl1 m=800,
    D$3471 (gnd acn gnd) schottky_nbl1 m=800, D$5051 (acp vrec gnd) schottky_nbl1
    m=800 and 1 more; only in the schematic: XDPH (acp vrec gnd) schottky_nbl1 m=20,
    XDNH (acn vrec gnd) schottky_nbl1 m=20, XDPL (gnd acp gnd) schottky_nbl1 m=20
    and 1 more

(``signoff run signoff/power_stage.toml``, 2026-12-22, with DRC, pex and
spec passed and an area of 0.901 mm2.) The tool sizes a Schottky device by
its m times its Nx and leaves out Ny, so the schematic's one 20 by 40 array
(``Nx=20 Ny=40``) counts as 20 while the deck finds 800 units. The nets agree and every MOS matches. Writing the
schematic as ``Nx=800 Ny=1`` would satisfy the tool but change the model's
substrate parasitics (its ``ls`` and ``ws`` and the input capacitance), so the
schematic was kept. netgen through ``make lvs-power-stage`` matches the
clamps, 20 by 40 each, and stands in for the tool's LVS until the tool
counts Ny.

Capacitance
-----------

Magic's extraction of the present layout (C only, no resistance, the netlist
that the sign-off row simulates; ``make pex-power-stage``, 2026-12-24) gives
the wiring capacitance of each node, to the substrate and to the other
nodes. Gate, junction and Schottky capacitances are not in it, because the
device models carry them. The first cut's totals are given for comparison:
the present layout has 2.2 pF more on each coil node and 2.8 pF more on
VREC. The substrate ties across the NMOS rows add 0.08 pF to GND, 0.03 pF
to N1 and 0.02 pF to each coil node (against the extraction of the same
layout without them, 2026-12-24).

====================  ========  ==========  ==========================================
Node                  Total     First cut   Largest parts
====================  ========  ==========  ==========================================
VREC                  9.29 pF   6.48 pF     GND 1.87 pF, ACP 1.66 pF, ACN 1.65 pF
GND                   8.51 pF   4.75 pF     ACP 2.13 pF, ACN 2.12 pF, VREC 1.87 pF
ACP                   6.67 pF   4.42 pF     GND 2.13 pF, VREC 1.66 pF, N2 1.34 pF,
                                            N1 0.89 pF
ACN                   6.63 pF   4.41 pF     GND 2.12 pF, VREC 1.65 pF, N2 1.34 pF,
                                            N1 0.89 pF
N2                    4.45 pF   3.10 pF     ACP 1.34 pF, ACN 1.34 pF, VREC 0.72 pF
N1                    3.21 pF   2.05 pF     ACP 0.89 pF, ACN 0.89 pF, GND 0.58 pF
g_s6, g_s7            1.25 pF   1.20 pF     VREC 0.61 pF
g_mp1, g_mp2          0.72 pF   0.69 pF     VREC 0.50 pF
g_mp3p, g_s5p         0.48 pF   0.47 pF
g_mp3n, g_s5n         0.39 pF   0.37 pF
g_mn1, g_mn2          0.24 pF   0.21 pF
====================  ========  ==========  ==========================================

The gate nodes keep the names of the device cells in the extracted netlist.

Whole receiver on the extracted power stage
-------------------------------------------

The runs of this section used a configuration that gave the power stage its
GDS and its extraction in a ``[[cell]]`` entry; ``signoff/rectifier.toml``
has no such entry, and its benches simulate the schematics. The receiver on
its drawn core (the power stage and the three comparators extracted) is now
``long/rectifier_drawn.toml``, whose cells name the netlists that ``make
drawn-views`` builds (``doc/notes/device_voltage.rst``). The runs below are
of the 400-unit clamps and of the extraction before the fold described
under Junction areas.

We ran the three points that the layout is expected to move, each once on
the schematic and once on the extraction as built, from the same build on
2026-12-21.
Every run is at tt (27 C, VDD 1.2 V) on one thread, with
``signoff sim signoff/rectifier.toml BENCH --corner tt --samples 0 --at ...``
and ``--schematic`` for the schematic. The 3X point ran without mismatch,
and its first two mismatch samples ran on the extraction alone
(``--samples 2``).

============================  ==============================  ==============================
Bench and point               Schematic                       Extracted
============================  ==============================  ==============================
forced, 3.0 V, 6 mA, 1X       pce_pct 82.16 %, VREC 2.310 V,  stopped with "timestep too
(``pce_1x``)                  drift -26.4 mV, vdev_max        small" at 2.74 us of 4.04 us
                              2.73 V
regulate, 2.2 V, 3 mA         vrec_mean 2.977 V (2.960 to     operating point failed, then
                              2.995 V), iq 186.4 uA, ripple   "timestep too small" at the
                              35.4 mV, drift -17.4 mV         first time point
forced, 1.2 V, 3 mA, 3X       no figure, VREC 2.810 V (2.34   no figure, VREC 2.722 V (2.27
(``vcr_3x``), no mismatch     times the amplitude) drifts by  times the amplitude) drifts by
                              +45.3 mV, 35.2 mW from the      -41.7 mV, 75.1 mW from the
                              coil                            coil
forced 3X, mismatch sample 1  not run here                    operating point failed, then
                                                              "timestep too small" at the
                                                              first time point
forced 3X, mismatch sample 2  not run here                    the same as sample 1
============================  ==============================  ==============================

The schematic figures agree with the last CI run (82.2 %, 2.977 V and
186 uA), in which two of the four mismatch samples of the 3X point at tt
failed their operating point and two drifted by 42 and 63 mV. Every stop on
the extraction names the same device, the clamp from ACN to VREC, for
example in the 1X run::

    doAnalyses: TRAN:  Timestep too small; time = 2.74042e-06, timestep = 6.25e-22:
    trouble with dmain_mod-instance d.xdut.xps.xd0.dmain

and where the operating point fails (regulate)::

    Warning: source stepping failed
    Error: Transient op failed, timestep too small
    doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with
    dmain_mod-instance d.xdut.xps.xd0.dmain

Even the 3X run that ended gives the tool no figure, because the
device-voltage monitor fails on the extraction (below). The figures of that
run were read from its log.

Three faults stood between the extraction and a whole-receiver figure. The
first, the junction areas, is mended.

Junction areas
~~~~~~~~~~~~~~

ext2spice writes a merged switch as one finger of 20 um with M set to its
finger count. Most lines carry the areas of one finger, but on the first
device that it visits on a node ext2spice writes the node's whole diffusion,
and ngspice multiplies that by M as well. The kit's model takes given areas as
they are, so three nodes were simulated with many times their drawn diffusion.

======  ================  =====================  =========
Node    Drawn diffusion   Simulated              Factor
======  ================  =====================  =========
ACP     6416 um2          1.605 mm2              250
ACN     6405 um2          0.643 mm2              100
N1      2621 um2          0.655 mm2              250
======  ================  =====================  =========

Leaving the areas out of these lines is not enough. With M and no ng the
model takes every finger as a lone device, with a 0.34 um end strip on both
sides, which is about 1.8 times the area and twice the perimeter of a finger
that shares its strips.

``layout/extract.tcl`` therefore folds every MOS line of the capacitance
extraction back into one device of ng fingers (``w=20u M=100`` becomes
``w=2000u ng=100``) and drops its areas, so the model computes them from w and
ng as it does for the schematic. The device lines of Magic's ``.ext`` files
split every finger of the generator's devices in the same way as the model
(0.34 um at a row end and 0.19 um on each side of a shared strip), so these
are the drawn areas. Only the row ends of a switch that is split into rows
are missed, two strips a row, which is under 2 % of that terminal. The wiring
capacitors and the LVS netlist are left as they were.

We measured the small-signal capacitance of each power node at 6.78 MHz with
the power stage alone (ACP and ACN at 1.5 V, VREC 3 V, N1 1 V, N2 2 V, every
ON input low, tt, 27 C), one node driven at a time, in hand runs under
``build/run/pex/junction``. The wiring column is Magic's total for the node
in the extraction of those runs (400-unit clamps).

======  =========  ==========  ========  ===============  ========
Node    Schematic  As built    Mended    Mended, without  Wiring
                                         the wiring
======  =========  ==========  ========  ===============  ========
ACP     10.79 pF   1266 pF     16.33 pF  10.80 pF         5.53 pF
ACN     10.79 pF   519 pF      16.29 pF  10.80 pF         5.50 pF
N1      5.61 pF    513 pF      8.75 pF   5.60 pF          3.15 pF
N2      8.08 pF    12.53 pF    12.54 pF  8.07 pF          4.46 pF
VREC    32.09 pF   1798 pF     39.81 pF  32.10 pF         8.17 pF
======  =========  ==========  ========  ===============  ========

Without its wiring capacitors the mended netlist is within 0.2 % of the
schematic on every node, and the wiring adds what Magic extracted. VREC gains
0.46 pF less than its wiring, because part of that goes to driver nodes that
an on PMOS holds at VREC in this bench. The earlier hand runs, in
``build/run/pex/cap``, gave 21.3 pF on ACP with the lumped areas divided by M
and 20.6 pF with the areas left out and M kept.

``signoff run signoff/power_stage.toml`` on the mended extraction gave the
same switch_path_3x as before (1.4456 Ohm at tt, 1.7909 Ohm at ss_cold and
1.4548 Ohm at ff_hot, limit 1.8 Ohm), as expected of a DC resistance. Its pex
check passed, with netgen matching the mended netlist to the schematic (96
devices and 48 nets each), and the verdict is SIGNOFF OPEN with only the
known LVS item on the Schottky count failing. ``make lvs-power-stage`` still
gives "Circuits match uniquely" with 82 devices and 48 nets.

We then repeated the forced 1X point (tt, amp=3.0, iload=6m, tmode=0, VDD
1.2 V) by hand on the mended extraction and on the schematic. The deck is the
one that the tool wrote for the runs above, brought up to the power-up start
over two periods with uic, with the device-voltage monitor left out (it
probes schematic-only nets) and with the bench's PCE formula also printed
for a window that drifts. The runs are in ``build/run/pex/pce_1x_fix2`` and
``build/run/pex/pce_1x_sch2``, one thread each.

============================  ===============  ==============================
Figure                        Schematic        Mended extraction
============================  ===============  ==============================
VREC over the window          2.409 V          2.407 V
Drift (bound 30 mV)           -24.4 mV         -35.5 mV
Power from the coil           14.95 mW         12.46 mW
pce_pct                       81.31 %          none, because of the drift
Bench's formula               81.31 %          82.03 %
Run time                      441 s            425 s
============================  ===============  ==============================

The mended extraction now runs to the end at this point, where the extraction
as built stopped at the ACN clamp. Both windows still release stored energy
from the output and flying capacitors (18.2 nJ extracted, 10.0 nJ schematic),
so the coil power of the two runs differs more than their PCE does. The
extracted window drifts past the bound and gives the tool no pce_pct.

Convergence at the ACN clamp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To see whether the areas alone stop the runs, we ran the decks that the tool
wrote once more by hand, with only the power stage changed, each in its own
folder under ``build/run/pex``. These runs came before the fold, and they
still started from an operating point. "Areas left to the model" means M kept
and no areas, which gives the switch nodes about 1.8 times their junction
area (see Junction areas).

=====================================  ==========================================
Run                                    Result
=====================================  ==========================================
1X, areas left to the model            operating point failed, stopped at the
                                       first time point at the ACN clamp
regulate, areas left to the model      the same
3X, areas left to the model            stopped with "timestep too small" at
                                       0.359 us at the ACN clamp
3X, lumped areas divided by m          operating point failed, stopped at the
                                       first time point at the ACN clamp
3X, areas left to the model, no        ran to the end, VREC 2.807 V drifts by
wiring capacitance                     +42.2 mV, 36.3 mW from the coil
3X, areas left to the model, only the  ran to the end, VREC 2.806 V drifts by
14 capacitors among the six power      +42.5 mV, 37.3 mW from the coil
nets
3X, areas left to the model, only the  ran to the end, VREC 2.805 V drifts by
152 capacitors on the gate and driver  +41.0 mV, 36.3 mW from the coil
nets
1X, areas left to the model, only the  ran to the end, VREC 2.296 V drifts by
14 capacitors among the power nets     -37.6 mV (bound 30 mV), so no pce_pct
1X, areas left to the model, only the  operating point failed, stopped at the
152 capacitors on the other nets       first time point at the ACN clamp
=====================================  ==========================================

So the clamp from ACN to VREC stops the extracted runs with these areas too,
but no part of the wiring capacitance is to blame by itself. With either half
the 3X run ends, and with both it stops at 0.359 us. We take this as the
clamp trouble that the schematic also shows at other points, where a small
change in the circuit moves the stop. With these areas, the 3X figures that
do end are within 5 mV and 2 mW of the schematic's. The 1X run that ended
has VREC 14 mV under the schematic's. Its window would give 83.3 % by the
bench's formula, but the bench refuses a window that drifts this
much, because the stored energy then weighs on the result.

Device-voltage monitor
~~~~~~~~~~~~~~~~~~~~~~

The monitor of the whole-receiver benches is written from the schematic and
probes the power stage's gates and driver nets by their schematic names
(``xdut.xps.g_mn1``, ``xdut.xps.xdmn1.a`` and so on). The extraction names
these nets after Magic's device cells (``sg13_hv_pmos_JU99S5_2/G``), so 118
of its 1251 pairs fail with "vector ... is not available", and the tool
voids the run even when the transient ended. The gate-logic bench probes the
gates (``xps.g_mn1``) in the same way and will fail for the same reason. It
was not run. The monitor must read the extracted nets, or the layout must
label the gate and driver nets with the schematic's names, before any
whole-receiver bench gives a figure on the extracted core.

What is not done
----------------

* The Metal1 finger columns of the switches carry up to eleven times their
  limit at 200 mA (see Current density). The clamps' Metal3 and Metal4
  straps and the Metal3 coil spine below the rows were not sized either. They
  carry the clamp current, which reaches 79 mA at ss_cold while the held side
  of the coil lags, where 10 um of Metal3 takes 20 mA.
* The power stage's sign-off LVS fails on the Schottky count, as above.
* The density rules were not run, because fill belongs to the level above.
  Antenna rules were not run either.
* The gate buses are 0.8 um of Metal2 and the gates are contacted at the top
  only.
* ``t_ramp`` (the lead on a 2 mA/ns ramp) and the turn-off after the
  conduction half-cycles of the block benches (``t_sine_low`` and
  ``t_sine_high``) were not measured on any extracted comparator. The
  sign-off configurations of the drawn comparators run the 1 V/ns pulse only.
* No whole-receiver bench gives a figure on the extracted power stage yet
  (see Whole receiver on the extracted power stage). With the mended
  junctions the 1X point runs to the end but drifts past its bound. The
  regulate and 3X points were not run again on the mended extraction, nor
  was any corner but tt. The level shifter is not drawn.
* Device voltages (``scripts/vdev_monitor.tcl``) and mismatch were not run
  on the drawn comparators.

Failures met
------------

============================================  ==============================================================
Cause                                         Fix
============================================  ==============================================================
The generator's guard ring is closed in       Devices are generated without the ring, and each gets its own
Metal1, so nothing leaves the device in       contacted tap ring, which the source, drain and gate wiring
Metal1. Without bottom gate contacts the      crosses in Metal2.
ring also sits 0.22 um from the gate ends
(pSD.j, pSD.i), and its uncontacted sides
fail LU.d.
A tap ring painted as a contact type only     The ring is 0.6 um of diffusion with a 0.3 um contact strip in
puts the contacts on the diffusion edge       its middle.
(Cnt.c, Cnt.g2).
Instances placed by the centre of their       Each size is generated once and placed with ``getcell`` by its
bounding box were off in y, because a         origin, the middle of the channel.
device with top gate contacts only is not
symmetric (M1.b).
In an inverter the gate exit of the shorter   The gate leaves in Metal1 only up to its own via at 0.8 um above
device crossed its own tap ring, which tied   the channel and goes on in Metal2.
every driver input to GND (Magic reported
the ports as shorted).
A second ``gencell`` of a size that already   Sizes are generated once and reused, and the script deletes any
exists fails, and a ``.mag`` left by an       ``power_stage.mag`` before it starts.
earlier run was loaded under the new cell.
On a 0.2 um device the generator's gate bar   The ends of the gate bar are cut back to the gate contact.
ends 0.16 um from the widened contacts
(M1.b).
Via1 flush with the end of the gate exit      The via area is inset by 0.03 um and the Metal1 goes 0.1 um
(V1.c).                                       beyond it.
Magic's own Schottky cell fails nmosi.d,      The kit's GDS cell is used, 1 um apart.
and abutting kit cells leave ThickGateOx
slivers (TGO.e, TGO.f) and n-well and
buried-layer spacing errors.
netgen flattened ``drv_inv`` with its         The driver chains are written out with literal widths.
default widths and reported 66 driver
widths as wrong.
Magic's capacitance extraction wrote the      ``layout/extract.tcl`` sets ``subcircuit top on`` and
top cell without a subcircuit and every       ``merge conservative`` for it (78 devices instead of 3450).
finger as its own device.
Magic cuts TopVia1 0.1 um inside its area,    The stack keeps TopVia1 0.35 um inside its part.
short of the 0.42 um that TopMetal1 must
enclose (TV1.d).
TopVia2 areas of 1.4 um gave no cut at all,   TopVia2 takes an area of 1.9 um or more, since Magic keeps its
so the spines' TopMetal2 floated and LVS      cuts 0.5 um inside.
found N2 apart from its switches.
Row bars 20.7 um deep put the foot of the     The bars were cut to 6.8 um on PMOS rows, which brings the ring
PMOS fingers 20.1 um from the nearest well    to 17.5 um below the fingers.
tie (LU.a).
PMOS rows 42 um apart left 0.16 um between    The PMOS row pitch is 43 um.
their n-wells (NW.b).
The middle of each NMOS row's fingers was     A contacted p+ strip crosses each NMOS row between its bars,
23.2 um from its ring, the nearest            11.6 um below the fingers, and ``layout/latchup.drc`` checks
substrate tie (LU.b). The kit's deck keeps    each part of the N+ active (``make latchup-power-stage``, in
only N+ active shapes that no grown tie       ``make check``).
touches, so these rows passed it.
The first via pattern of the row bars gave    Each 8 um holds wider parts for Via2 to Via4 and TopVia1, and
the Mn1 drain bar 168 cuts of Via4, 67 mA     NMOS bars are 10 um high: 336 cuts (134 mA) a level.
against 100 mA, because the cut grid drops
a line from a 1.6 um part.
Magic's rhigh of two legs (``nx 2 snake 1``)  Straight legs in series, joined by Metal2 at their ends.
fails Rhi.a, Rhi.f and Sal.e at its foot.
The first cmp_ad layout (one row, tracks      The two-row layout with short tracks: 2.31 to 2.33 ns, with the
across the whole block) gave a turn-off of    switched offset still in the block.
6.0 to 6.5 ns extracted, against 1.6 ns in
the schematic, with 51 fF of wiring on Y.
The same layout with Y next to YB on a        Y and YB are kept apart in every channel and their straps are
1.2 um pitch gave 2.81 to 2.87 ns (21 fF on   1.6 um apart with VG between them.
Y, 5.8 fF of it to YB).
A track that ended 0.15 um past a wider via   Tracks run 0.7 um past the last via.
left a notch (M3.b), which the kit deck
found in the sign-off run.
The first cmp_n1 layout, with every strap     O, M, Z and OUT got straps beside their devices, the offset
right of the PMOS ring and the two input      switch moved between the two pairs and the reference divider
pairs apart, turned off in 7.1 to 8.9 ns      went last: 5.95 to 7.66 ns.
extracted.
cmp_n1 was drawn from the schematic with the  The mirror units became 2 um and the tail two 3 um units, with
8 uA tail, so its mirror and tail no longer   the placement and wiring kept.
matched its schematic.
The second cmp_n1 floorplan, with fixed       The third floorplan (see Floorplans of cmp_n1): 3.16 to
channels of 9, 15 and 16 tracks, turned off   4.64 ns, and cmp_n2 on the same floorplan 2.45 to 3.26 ns,
in 3.96 to 5.71 ns extracted (cmp_n2 3.10     both with the switched offset.
to 4.07 ns), because every drain on O
crossed 17 um of middle channel and XP rose
through 19 um of lower channel.
At the 3.0 um pitch the N1 strap fell on the  The N1 strap is kept right of the drops of CXBB.
drop of CXBB's top plate and shorted XB to
N1 (LVS).
A strap's via 0.1 to 0.2 um from the via of   The Z and ENB straps were moved, so that two vias on one track
a column on the same track left a notch       are 0.4 um apart or overlap.
(M3.b), once for Z at the 3.0 um pitch and
once for ENB with the narrower straps.
ext2spice put the whole diffusion of a        ``layout/extract.tcl`` folds every merged MOS of the capacitance
node on the first device that it visited,     extraction into one device of ng fingers without areas, so the
and ngspice multiplied it by that device's    model computes them as for the schematic: 16.3 pF on ACP, of
M, so ACP was simulated with 1266 pF          which 5.5 pF is wiring.
against 10.8 pF in the schematic.
============================================  ==============================================================
