* rival filter: pmos pair only, sink and replica at a fixed replica voltage, as in the first attempt of study step 2
.subckt pmos_pair_filter IN REF IBF VDD VSS
Xbias_A IBF IBF VDD VDD sg13_lv_pmos w=4u l=10u ng=4
Xbias_B TAIL IBF VDD VDD sg13_lv_pmos w=4u l=10u ng=4
Xbias_C LOOPTAIL IBF VDD VDD sg13_lv_pmos w=4u l=10u ng=4
Xbias_D1 VDD VDD VDD VDD sg13_lv_pmos w=1u l=10u ng=1
Xbias_D2 VDD VDD VDD VDD sg13_lv_pmos w=1u l=10u ng=1
Xreferences_A GC IBF VDD VDD sg13_lv_pmos w=1u l=20u ng=2
Xreferences_B VR IBF VDD VDD sg13_lv_pmos w=2u l=20u ng=4
Xreferences_D1 GC VDD GC VDD sg13_lv_pmos w=0.5u l=20u ng=1
Xreferences_D2 GC VDD GC VDD sg13_lv_pmos w=0.5u l=20u ng=1
Xpair_A D1 IN TAIL VDD sg13_lv_pmos w=20u l=2u ng=2
Xpair_B D2 REF TAIL VDD sg13_lv_pmos w=20u l=2u ng=2
Xpair_D1 D1 VDD D1 VDD sg13_lv_pmos w=10u l=2u ng=1
Xpair_D2 D1 VDD D1 VDD sg13_lv_pmos w=10u l=2u ng=1
Xlower_in_A D1 D1 VSS VSS sg13_lv_nmos w=0.6u l=100u ng=2
Xlower_in_B U1 D1 VSS VSS sg13_lv_nmos w=0.6u l=100u ng=2
Xlower_in_D1 D1 VSS D1 VSS sg13_lv_nmos w=0.3u l=100u ng=1
Xlower_in_D2 D1 VSS D1 VSS sg13_lv_nmos w=0.3u l=100u ng=1
Xlower_ref_A D2 D2 VSS VSS sg13_lv_nmos w=0.6u l=100u ng=2
Xlower_ref_B U2 D2 VSS VSS sg13_lv_nmos w=0.6u l=100u ng=2
Xlower_ref_D1 D2 VSS D2 VSS sg13_lv_nmos w=0.3u l=100u ng=1
Xlower_ref_D2 D2 VSS D2 VSS sg13_lv_nmos w=0.3u l=100u ng=1
Xupper_A U1 U1 VDD VDD sg13_lv_pmos w=2u l=10u ng=2
Xupper_B U2 U2 VDD VDD sg13_lv_pmos w=2u l=10u ng=2
Xupper_D1 U1 VDD U1 VDD sg13_lv_pmos w=1u l=10u ng=1
Xupper_D2 U1 VDD U1 VDD sg13_lv_pmos w=1u l=10u ng=1
Xdivided_A REF U2 VDD VDD sg13_lv_pmos w=0.6u l=160u ng=2
Xdivided_B R U1 VDD VDD sg13_lv_pmos w=0.6u l=160u ng=2
Xdivided_D1 R VDD R VDD sg13_lv_pmos w=0.3u l=160u ng=1
Xdivided_D2 R VDD R VDD sg13_lv_pmos w=0.3u l=160u ng=1
Xsink_A X G VSS VSS sg13_lv_nmos w=0.6u l=400u ng=2
Xsink_B R2 G VSS VSS sg13_lv_nmos w=0.6u l=400u ng=2
Xsink_D1 X VSS X VSS sg13_lv_nmos w=0.3u l=400u ng=1
Xsink_D2 X VSS X VSS sg13_lv_nmos w=0.3u l=400u ng=1
Xcascode_ref_A REF GC X VSS sg13_lv_nmos w=0.6u l=200u ng=2
Xcascode_ref_D1 X VSS X VSS sg13_lv_nmos w=0.3u l=200u ng=1
Xcascode_ref_D2 X VSS X VSS sg13_lv_nmos w=0.3u l=200u ng=1
Xcascode_replica_A R GC R2 VSS sg13_lv_nmos w=0.6u l=200u ng=2
Xcascode_replica_D1 R2 VSS R2 VSS sg13_lv_nmos w=0.3u l=200u ng=1
Xcascode_replica_D2 R2 VSS R2 VSS sg13_lv_nmos w=0.3u l=200u ng=1
Xloop_A G VR LOOPTAIL VDD sg13_lv_pmos w=4u l=10u ng=2
Xloop_B VSS R LOOPTAIL VDD sg13_lv_pmos w=4u l=10u ng=2
Xloop_D1 G VDD G VDD sg13_lv_pmos w=2u l=10u ng=1
Xloop_D2 G VDD G VDD sg13_lv_pmos w=2u l=10u ng=1
Xdiodes_A G G VSS VSS sg13_lv_nmos w=0.6u l=100u ng=2
Xdiodes_B GC GC VSS VSS sg13_lv_nmos w=0.6u l=100u ng=2
Xdiodes_D1 G VSS G VSS sg13_lv_nmos w=0.3u l=100u ng=1
Xdiodes_D2 G VSS G VSS sg13_lv_nmos w=0.3u l=100u ng=1
Xloop_reference_A VSS VSS VR VDD sg13_lv_pmos w=0.6u l=160u ng=2
Xloop_reference_D1 VR VDD VR VDD sg13_lv_pmos w=0.3u l=160u ng=1
Xloop_reference_D2 VR VDD VR VDD sg13_lv_pmos w=0.3u l=160u ng=1
XCREF REF VSS cap_cmim w=73u l=73u
.ends pmos_pair_filter
