# A facts file whose figure does not parse.
slope_n.pmos.tt_27.below = 1.4e
