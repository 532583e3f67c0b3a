* pmos source follower with the ports of the slicer cell
.subckt follower IN REF IBF VDD VSS
* BIAS
xbias IBF IBF VDD VDD sg13_lv_pmos w=1u l=1u
xload REF IBF VDD VDD sg13_lv_pmos w=1u l=1u
* FOLLOWER
xin VSS IN REF VDD sg13_lv_pmos
+ w=2u l=1u
cref REF VSS 1p ; plate capacitor
.ends follower
