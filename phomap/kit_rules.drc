# Kit rules outside the sign-off deck
#
# klayout -b -r phomap/kit_rules.drc -rd input=CELL.gds -rd top=CELL -rd report=ABSOLUTE.lyrdb

source($input, $top)
report("phomap kit rules", $report)
deep
threads(1)

diff = input(65, 20)
tap = input(65, 44)
poly = input(66, 20)
licon = input(66, 44)
npc = input(95, 20)
nsdm = input(93, 44)
psdm = input(94, 20)

# exempt a band on both sides of every edge where diff butts on tap
butting = diff.edges.and(tap.edges).extended(0, 0, 0.125, 0.125)

# flag diff and tap closer than 0.125 um to the outline of the implant over them
difftap = diff + tap
[["psd.5a", psdm], ["nsd.5a", nsdm]].each do |name, implant|
  near = difftap.and(implant).not(implant.sized(-0.125)).not(butting)
  near.output(name, "#{name} : min. enclosure of diffusion or tap by #{name[0]}sdm : 0.125um")
end

# flag every contact cut that is not exactly 0.17 by 0.17 um once merged: two cuts drawn a few nm
# apart merge into one wider cut. Poly resistors' contacts, which the kit lets be longer, are not
# exempted, as none of the checked cells holds a poly resistor.
cuts = licon.merged
squares = cuts.rectangles.with_bbox_width(0.17).with_bbox_height(0.17)
cuts.not(squares).output("licon.1", "licon.1 : licon must be exactly 0.17 x 0.17um")

# flag poly contacts closer than 0.1 um to the npc outline, or outside it
poly_licon = licon.and(poly)
poly_licon.not(npc.sized(-0.1)).output("licon.15", "licon.15 : min. npc enclosure of poly licon : 0.1um")
