C{{id}} {{a}} 0 {{value}}
