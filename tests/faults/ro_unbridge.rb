# deliberate test bug: a COPY of the routed ring's GDS without its KAPWR
# bridges, for the LVS tests (tests/test_ro_signoff.py) to catch.  A bridge is
# the top cell's met1 shape that covers the KAPWR label of a kapwr cell's
# instance (ro/kapwr_bridge.tcl draws one per instance).
ly = RBA::Layout.new
ly.read("{{src}}")
top = ly.top_cell
m1 = ly.layer(68, 20)
label = ly.layer(68, 5)
cut = []
top.each_inst do |inst|
  pos = nil
  inst.cell.shapes(label).each { |s| pos = s.text_pos.to_p if s.is_text? && s.text_string == "KAPWR" }
  next unless pos
  p = inst.trans * pos
  hits = []
  top.shapes(m1).each_touching(RBA::Box.new(p, p)) { |s| hits << s if s.polygon.inside?(p) }
  raise "#{inst.cell.name} at #{inst.trans}: #{hits.size} top-cell met1 shapes over KAPWR, not 1" if hits.size != 1
  puts "bridge #{inst.cell.name} #{hits[0].bbox}"
  cut << hits[0]
end
cut.each { |s| top.shapes(m1).erase(s) }
ly.write("{{dst}}")
puts "bridges #{cut.size}"
