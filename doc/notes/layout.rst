Power stage layout (first cut)
==============================

The power stage is drawn as two halves side by side, one for each coil
terminal. Each half is a column of switch rows with the ACP (or ACN) spine on
its right and four level spines (GND, VREC, N1, N2, Metal3, 6 um wide) on its
left. Every switch finger is 20 um wide, and a switch is split into rows of at
most 125 fingers: Mn1 takes one row, Mp1 three, the NMOS and PMOS legs of Mp3
two each, and S6 six. The same holds for Mn2, Mp2, S5 and S7 on the ACN side.
Each row has its own contacted tap ring (p+ on GND for NMOS rows, n+ in an
n-well on VREC for PMOS rows). The drains leave the row downwards into a
Metal2 bar that runs right to the coil spine, the sources into a second
Metal2 bar that runs left to their level spine, and the gates upwards to a
Metal2 bus that runs left to the switch's gate strap.

The gate drivers sit left of the spines, one inverter chain per driver, level
with the switch it drives. Each inverter is an NMOS and a PMOS side by side,
each in its own tap ring, with the GND rail on Metal3 and the VREC rail on
Metal4 below them. The two chains on ON_MP3 (and on ON_S5) share one input,
tied by a Metal3 line at the left edge. Four Metal4 bars under both halves
join the level spines, and the port labels of VREC, N1, N2 and GND are on
those bars.

The four clamps sit under the coil spines. Each is a 20 by 20 array of the
kit's ``schottky_nbl1`` cell, read from the kit's GDS library and spaced
1 um apart. Metal3 straps collect the anodes and Metal4 straps the cathodes,
row by row. The clamp to VREC feeds its anodes straight into the coil spine
and reaches the VREC bar through a Metal5 riser, and the clamp from GND does
the reverse.

The block measures 555.3 by 867.6 um (0.482 mm2). The clamp region under the
coil spines takes about 37% of that and is the obvious place to save area in
the next cut.

Ports
-----

=========================  ===========  ==========================================
Port                       Layer        Where
=========================  ===========  ==========================================
ACP, ACN                   Metal3       top of each coil spine
VREC, N1, N2, GND          Metal4       left end of the level bars
ON_MN1 ... ON_S7           Metal2       input pad at the left end of each chain
=========================  ===========  ==========================================

Commands
--------

All commands run from the checkout and write only under ``build/layout``.

==============  ==========================================================================
Step            Command
==============  ==========================================================================
GDS             ``magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/power_stage.tcl``
DRC             ``$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/layout/power_stage.gds --topcell=power_stage --mp=1 --run_dir=build/layout/drc --no_density``
LVS netlist     ``magic ... layout/extract.tcl power_stage lvs`` (same options as for the GDS), then ``$PYTHON_EXE layout/schottky_terminals.py build/layout/power_stage.gds power_stage build/layout/power_stage_lvs.spice``
LVS             ``netgen -batch lvs "build/layout/power_stage_lvs.spice power_stage" "ip/power_stage.spice power_stage" $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl build/layout/power_stage_lvs.out``
Capacitance     ``magic ... layout/extract.tcl power_stage c``
Picture         ``$PYTHON_EXE scripts/layout_png.py build/layout/power_stage.gds build/layout/power_stage.png 700``
==============  ==========================================================================

Magic takes about 30 s for the GDS, 20 s for the LVS netlist and 3 minutes
for the capacitance, and the DRC about 90 s on one thread. The picture is ``doc/power_stage_layout.png``.

Results
-------

================================  ==================================================
Check                             Result
================================  ==================================================
DRC (kit deck, maximal set,       0 violations
density left out)
LVS topology                      Circuits match uniquely: 38 NMOS, 40 PMOS and
                                  4 Schottky devices after merging, 48 nets each
LVS sizes                         All switch widths and every L agree. The 66
                                  driver devices are reported with the default
                                  width of ``drv_inv``, see below.
================================  ==================================================

The driver width errors come from netgen, which flattens ``drv_inv`` with its
default ``wn`` and ``wp`` instead of the values passed down from ``drv_n`` and
``drv_p``. Each of the 66 reported layout widths was checked against the
expression in the netlist (for example 0.2 um for the first NMOS of the Mn1
driver, 40 um / 200) and all agree within 1%. A flattened reference netlist
with the evaluated widths would clear these errors.

Magic extracts no device from the kit's Schottky cell. The script
``layout/schottky_terminals.py`` finds every placed unit in the GDS, probes
the metal under its PLUS, MINUS and tie pins with KLayout's net extraction,
and adds one ``schottky_nbl1`` line (Nx=20, Ny=20) for each set of 400 units
on the same three nets. The tie ring has no metal path to GND, so its net is
taken as GND, which is the substrate. All four clamps come out on the nets of
the schematic.

Capacitance
-----------

Magic's extraction of the drawn block (C only, no resistance, the GDS above)
gives the wiring capacitance of each node, to the substrate and to the other
nodes. Gate, junction and Schottky capacitances are not in it, because the
device models carry them.

====================  ========  ===============================================
Node                  Total     Largest parts
====================  ========  ===============================================
VREC                  6.48 pF   ACP 1.01 pF, ACN 1.00 pF
GND                   4.75 pF   ACP 1.11 pF, ACN 1.12 pF
ACP                   4.42 pF   GND 1.11 pF, N2 1.05 pF, VREC 1.01 pF, N1 0.66 pF
ACN                   4.41 pF   GND 1.12 pF, N2 1.04 pF, VREC 1.00 pF, N1 0.66 pF
N2                    3.10 pF   ACP 1.05 pF, ACN 1.04 pF, VREC 0.31 pF
N1                    2.05 pF   ACP 0.66 pF, ACN 0.66 pF
g_s6, g_s7            1.20 pF   0.25 pF each to N2 and to the coil terminal
g_mp1, g_mp2          0.69 pF
g_mp3p, g_s5p         0.47 pF
g_mp3n, g_s5n         0.37 pF
g_mn1, g_mn2          0.21 pF
====================  ========  ===============================================

Each coil node couples to the source nets of its own switches, whose source
and drain combs interleave along every row. The gate nodes keep the names of the device cells in the
extracted netlist (the S6 and S7 rows are the cells of 108 and 109 fingers,
Mp1 and Mp2 have three rows of 125, the PMOS legs of Mp3 and S5 two).

What is not done
----------------

* The density rules were not run, because fill belongs to the level above.
  Antenna rules were not run either.
* Metal widths were chosen for DRC and for a short first cut, not checked
  against the kit's current density rules. The coil spines are 10 um of
  Metal3, the level spines 6 um of Metal3 and the level bars 8 um of Metal4.
  A row's source and drain bars are 2.4 um of Metal2, and each finger reaches
  them through its own 0.26 um Metal1 column. For 200 mA peak these widths are
  too small, and the next cut needs wide TopMetal1 over the rows.
* The gate buses are 0.8 um of Metal2 and the gates are contacted at the top
  only.
* No extracted netlist was simulated.

Failures met
------------

============================================  ==============================================================
Cause                                         Fix
============================================  ==============================================================
The generator's guard ring is closed in       Devices are generated without the ring, and each gets its own
Metal1, so nothing leaves the device in       contacted tap ring 2.6 um out, which the source, drain and gate
Metal1. Without bottom gate contacts the      wiring crosses in Metal2.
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
============================================  ==============================================================
