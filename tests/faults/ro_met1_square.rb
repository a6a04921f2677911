# deliberate test bug: a met1 square below the minimum width and area, added
# to one cell of a COPY of the routed ring's GDS, for the DRC tests
# (tests/test_ro_signoff.py) to catch.  Box corners in database units.
ly = RBA::Layout.new
ly.read("{{src}}")
cell = ly.cell("{{cell}}")
raise "no cell {{cell}} in {{src}}" unless cell
cell.shapes(ly.layer({{layer}}, {{datatype}})).insert(RBA::Box.new({{x0}}, {{y0}}, {{x1}}, {{y1}}))
ly.write("{{dst}}")
puts "planted"
