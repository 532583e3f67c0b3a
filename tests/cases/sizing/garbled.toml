# A facts file with one line that is not `key = number`.
slope_n.pmos.tt_27.below = 1.4
slope_n.pmos.ff_85.below 1.3
