slope_n.nmos.tt_27.below = 1.2
slope_n.nmos.tt_27.above = 1.3
slope_n.pmos.tt_27.below = 1.3
slope_n.pmos.tt_27.above = 1.2
