# A facts file that holds the slope factors and nothing else.
slope_n.nmos.tt_27.below = 1.4
slope_n.pmos.tt_27.below = 1.4
