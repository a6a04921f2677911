R{{id}} {{a}} {{b}} {{value}}
