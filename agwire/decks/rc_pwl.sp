V{{id}} {{a}} 0 PWL(0 0 {{tt}} 1)
