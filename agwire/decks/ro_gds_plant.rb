# KLayout: a copy of the layout with one box added to one cell (a planted
# DRC violation).  Box corners in database units.
ly = RBA::Layout.new
ly.read("{{src}}")
cell = ly.cell("{{cell}}")
raise "no cell {{cell}} in {{src}}" unless cell
cell.shapes(ly.layer({{layer}}, {{datatype}})).insert(RBA::Box.new({{x0}}, {{y0}}, {{x1}}, {{y1}}))
ly.write("{{dst}}")
puts "planted"
