# Latch-up ties of a drawn cell, for each part of its active area
#
#   klayout -b -r layout/latchup.drc -rd gds=FILE.gds -rd topcell=CELL
#
# The SG13G2 layout rules (LU.b) require every part of N+ active in the
# substrate to lie within 20 um of a p+ substrate tie. The kit's KLayout
# deck keeps only N+ active shapes that touch no tie grown by 20 um, so a
# long row tied at its ends passes it whatever its middle does. This deck
# grows the ties the same way (0.5 um octagon steps) and reports every
# part of N+ active that they do not cover. Layers and derivations are the
# kit deck's (Activ 1/0, GatPoly 5/0, nSD block 7/21, pSD 14/0, NWell 31/0,
# PWell block 46/21).
#
# It prints one line a missed part and "LU.b: N parts beyond 20 um of a
# substrate tie", and exits non-zero on any miss, on a cell with no N+
# transistor active (nothing judged) or on an unread layout.

gds = $gds or raise "latchup: give -rd gds=FILE"
top = $topcell or raise "latchup: give -rd topcell=CELL"
File.exist?(gds) or raise "latchup: no layout #{gds}"
source(gds, top)
verbose(false)

reach_um = 20.0
step_um = 0.5

activ = input(1, 0)
gatpoly = input(5, 0)
nsd_block = input(7, 21)
psd = input(14, 0)
nwell = input(31, 0)
pwell_block = input(46, 21)

pwell = extent.sized(1.um).not(pwell_block).not(nwell)
nactiv = activ.not(psd.join(nsd_block))
ptap = activ.and(psd).and(pwell)
nact = nactiv.and(pwell)

# the transistors' N+ active: a cell without any was not judged
nact.interacting(gatpoly).is_empty? and raise "latchup: no N+ transistor active in #{top}"

reach = ptap
(reach_um / step_um).round.times { reach = reach.sized(step_um.um, octagon_limit) }
miss = nact.not(reach)

miss.each do |p|
  b = p.bbox
  puts format("LU.b: %.3f %.3f to %.3f %.3f um", b.left * 0.001, b.bottom * 0.001,
              b.right * 0.001, b.top * 0.001)
end
puts "LU.b: #{miss.count} parts beyond #{reach_um} um of a substrate tie in #{top}"
miss.is_empty? or raise "latchup: #{top} fails LU.b"
