* two cells, the second with continuation lines and comments
.subckt other a b
r1 a b 1k
.ends

.SUBCKT Slicer IN REF IBF VDD VSS
* PAIR
XP1 d1 IN tail VDD sg13_lv_pmos w=20u
+ l=2u
xp2 d2 REF tail VDD sg13_lv_pmos w=20u l=2u $ input on REF
xp5 REF u2 VDD VDD sg13_lv_pmos w=0.15u l=40u
xsc REF gc x VSS sg13_lv_nmos w=0.15u l=100u
xcref REF VSS cap_cmim w=73u l=73u
.ends slicer
