.save v({{a}})
