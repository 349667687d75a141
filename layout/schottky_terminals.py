# Schottky clamps for LVS, read from the drawn GDS
#
#   $PYTHON_EXE layout/schottky_terminals.py build/layout/power_stage.gds power_stage \
#       build/layout/power_stage_lvs.spice
#
# Magic extracts no device from the kit's schottky_nbl1 cell, so we find
# every placed unit, probe the metal under its PLUS, MINUS and TIE pins,
# and add one schottky_nbl1 line for each set of units that share all three
# nets. The lines go into the top subcircuit of the Magic netlist.
import sys

import klayout.db as db

gds, top_name, netlist = sys.argv[1], sys.argv[2], sys.argv[3]
layout = db.Layout()
layout.read(gds)
top = layout.cell(top_name)
unit = layout.cell("schottky_nbl1")

# Metal stack and its port labels (drawing, pin and text purposes)
metals = {1: (8, 19), 2: (10, 29), 3: (30, 49), 4: (50, 66), 5: (67, None)}
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
drawn = {}
for level, (metal, via) in metals.items():
    region = l2n.make_layer(layout.layer(metal, 0), f"m{level}")
    pins = l2n.make_layer(layout.layer(metal, 2), f"p{level}")
    texts = l2n.make_text_layer(layout.layer(metal, 25), f"t{level}")
    l2n.connect(region)
    l2n.connect(region, pins)
    l2n.connect(region, texts)
    drawn[level] = region
    if via is not None:
        cut = l2n.make_layer(layout.layer(via, 0), f"v{level}")
        l2n.connect(cut)
        drawn[f"v{level}"] = cut
for level in range(1, 5):
    l2n.connect(drawn[level], drawn[f"v{level}"])
    l2n.connect(drawn[f"v{level}"], drawn[level + 1])
l2n.extract_netlist()

# Pin positions inside the unit; the kit's cell has them on the TEXT layer,
# over Metal2 (PLUS) and Metal1 (MINUS and the tie ring)
levels = {"PLUS": 2, "MINUS": 1, "TIE": 1}
pins = {}
for index in layout.layer_indexes():
    for shape in unit.shapes(index).each():
        if shape.is_text() and shape.text_string in levels:
            pins.setdefault(shape.text_string, db.DPoint(shape.text_dpos.x, shape.text_dpos.y))


def net_name(level, point):
    net = l2n.probe_net(drawn[level], point)
    if net is None:
        return None
    return net.name or net.expanded_name()


groups = {}
instances = top.begin_instances_rec()
while not instances.at_end():
    if instances.inst_cell().name == "schottky_nbl1":
        transform = instances.dtrans() * instances.inst_dtrans()
        terminals = []
        for pin in ("PLUS", "MINUS", "TIE"):
            terminals.append(net_name(levels[pin], transform.trans(pins[pin])))
        groups.setdefault(tuple(terminals), 0)
        groups[tuple(terminals)] += 1
    instances.next()

# The tie ring reaches GND through the substrate, not through metal
lines = []
for number, ((anode, cathode, tie), count) in enumerate(sorted(groups.items(), key=str)):
    substrate = tie if tie and not tie.startswith("$") else "GND"
    # the drawn arrays are 20 units wide, as the schematic writes them
    size = f"Nx=20 Ny={count // 20}" if count % 20 == 0 else f"Nx={count} Ny=1"
    lines.append(f"XD{number} {anode} {cathode} {substrate} schottky_nbl1 {size}")
    print(f"schottky_nbl1 x{count}: anode {anode}, cathode {cathode}, tie {tie}")

text = open(netlist).read().splitlines()
start = next(i for i, line in enumerate(text) if line.startswith(f".subckt {top_name} "))
end = next(i for i in range(start, len(text)) if text[i].startswith(".ends"))
text[end:end] = lines
open(netlist, "w").write("\n".join(text) + "\n")
