# KLayout: a copy of the layout in which the top cell's metal pin shapes
# (datatype 16, li1..met5) are also drawn (datatype 20).  The kit's DRC deck
# reads drawing only; the flow writes its I/O pins on 16 alone, while Magic
# reads them as metal, so both tools check the same shapes.
ly = RBA::Layout.new
ly.read("{{src}}")
top = ly.top_cell
n = 0
ly.layer_indexes.each do |li|
  info = ly.get_info(li)
  next unless info.datatype == 16 && (67..72).include?(info.layer)
  shapes = top.shapes(li)
  top.shapes(ly.layer(info.layer, 20)).insert(shapes)
  n += shapes.size
end
ly.write("{{dst}}")
puts "pins #{n}"
