* rival filter: complementary pairs, sink and replica at a fixed replica voltage VR
.subckt fixed_replica_filter IN REF IBF VDD VSS
Xbias_A IBF IBF VDD VDD sg13_lv_pmos w=2u l=20u ng=4
Xbias_B TAIL IBF VDD VDD sg13_lv_pmos w=2u l=20u ng=4
Xbias_C NBIAS IBF VDD VDD sg13_lv_pmos w=2u l=20u ng=4
Xbias_E LOOPTAIL IBF VDD VDD sg13_lv_pmos w=4u l=20u ng=8
Xbias_D1 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1
Xbias_D2 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1
Xcascode_bias_A GC IBF VDD VDD sg13_lv_pmos w=1u l=100u ng=2
Xcascode_bias_D1 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=100u ng=1
Xcascode_bias_D2 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=100u ng=1
Xstanding_A REF IBF VDD VDD sg13_lv_pmos w=1.2u l=120u ng=4
Xstanding_B R IBF VDD VDD sg13_lv_pmos w=1.2u l=120u ng=4
Xstanding_D1 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=120u ng=1
Xstanding_D2 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=120u ng=1
Xstanding_D3 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=120u ng=1
Xstanding_D4 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=120u ng=1
Xpmos_pair_A D1 IN TAIL VDD sg13_lv_pmos w=0.6u l=12u ng=2
Xpmos_pair_B D2 REF TAIL VDD sg13_lv_pmos w=0.6u l=12u ng=2
Xpmos_pair_D1 D1 VDD D1 VDD sg13_lv_pmos w=0.3u l=12u ng=1
Xpmos_pair_D2 D1 VDD D1 VDD sg13_lv_pmos w=0.3u l=12u ng=1
Xnmos_pair_A U2 IN NTAIL VSS sg13_lv_nmos w=0.6u l=20u ng=2
Xnmos_pair_B U1 REF NTAIL VSS sg13_lv_nmos w=0.6u l=20u ng=2
Xnmos_pair_D1 U2 VSS U2 VSS sg13_lv_nmos w=0.3u l=20u ng=1
Xnmos_pair_D2 U2 VSS U2 VSS sg13_lv_nmos w=0.3u l=20u ng=1
Xnmos_tail_A NBIAS NBIAS VSS VSS sg13_lv_nmos w=1.2u l=100u ng=4
Xnmos_tail_B NTAIL NBIAS VSS VSS sg13_lv_nmos w=1.2u l=100u ng=4
Xnmos_tail_D1 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=100u ng=1
Xnmos_tail_D2 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=100u ng=1
Xlower_in_A D1 D1 VSS VSS sg13_lv_nmos w=0.6u l=100u ng=2
Xlower_in_B U1 D1 VSS VSS sg13_lv_nmos w=0.6u l=100u ng=2
Xlower_in_D1 D1 VSS D1 VSS sg13_lv_nmos w=0.3u l=100u ng=1
Xlower_in_D2 D1 VSS D1 VSS sg13_lv_nmos w=0.3u l=100u ng=1
Xlower_ref_A D2 D2 VSS VSS sg13_lv_nmos w=0.6u l=100u ng=2
Xlower_ref_B U2 D2 VSS VSS sg13_lv_nmos w=0.6u l=100u ng=2
Xlower_ref_D1 D2 VSS D2 VSS sg13_lv_nmos w=0.3u l=100u ng=1
Xlower_ref_D2 D2 VSS D2 VSS sg13_lv_nmos w=0.3u l=100u ng=1
Xupper_A U1 U1 VDD VDD sg13_lv_pmos w=4u l=10u ng=2
Xupper_B U2 U2 VDD VDD sg13_lv_pmos w=4u l=10u ng=2
Xupper_D1 U1 VDD U1 VDD sg13_lv_pmos w=2u l=10u ng=1
Xupper_D2 U1 VDD U1 VDD sg13_lv_pmos w=2u l=10u ng=1
Xdivided_A REF U2 VDD VDD sg13_lv_pmos w=1.2u l=160u ng=4
Xdivided_B R U1 VDD VDD sg13_lv_pmos w=1.2u l=160u ng=4
Xdivided_D1 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=160u ng=1
Xdivided_D2 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=160u ng=1
Xdivided_D3 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=160u ng=1
Xdivided_D4 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=160u ng=1
Xsink_top_A X G S1 VSS sg13_lv_nmos w=0.6u l=200u ng=2
Xsink_top_B S1 G S2 VSS sg13_lv_nmos w=0.6u l=200u ng=2
Xsink_top_D1 X VSS X VSS sg13_lv_nmos w=0.3u l=200u ng=1
Xsink_top_D2 X VSS X VSS sg13_lv_nmos w=0.3u l=200u ng=1
Xsink_bottom_A S2 G S3 VSS sg13_lv_nmos w=0.6u l=200u ng=2
Xsink_bottom_B S3 G VSS VSS sg13_lv_nmos w=0.6u l=200u ng=2
Xsink_bottom_D1 S2 VSS S2 VSS sg13_lv_nmos w=0.3u l=200u ng=1
Xsink_bottom_D2 S2 VSS S2 VSS sg13_lv_nmos w=0.3u l=200u ng=1
Xreplica_top_A R2 G T1 VSS sg13_lv_nmos w=0.6u l=200u ng=2
Xreplica_top_B T1 G T2 VSS sg13_lv_nmos w=0.6u l=200u ng=2
Xreplica_top_D1 R2 VSS R2 VSS sg13_lv_nmos w=0.3u l=200u ng=1
Xreplica_top_D2 R2 VSS R2 VSS sg13_lv_nmos w=0.3u l=200u ng=1
Xreplica_bottom_A T2 G T3 VSS sg13_lv_nmos w=0.6u l=200u ng=2
Xreplica_bottom_B T3 G VSS VSS sg13_lv_nmos w=0.6u l=200u ng=2
Xreplica_bottom_D1 T2 VSS T2 VSS sg13_lv_nmos w=0.3u l=200u ng=1
Xreplica_bottom_D2 T2 VSS T2 VSS sg13_lv_nmos w=0.3u l=200u ng=1
Xcascode_ref_A REF GC X VSS sg13_lv_nmos w=1.5u l=2.5u ng=2
Xcascode_ref_D1 X VSS X VSS sg13_lv_nmos w=0.75u l=2.5u ng=1
Xcascode_ref_D2 X VSS X VSS sg13_lv_nmos w=0.75u l=2.5u ng=1
Xcascode_replica_A R GC R2 VSS sg13_lv_nmos w=1.5u l=2.5u ng=2
Xcascode_replica_D1 R2 VSS R2 VSS sg13_lv_nmos w=0.75u l=2.5u ng=1
Xcascode_replica_D2 R2 VSS R2 VSS sg13_lv_nmos w=0.75u l=2.5u ng=1
Xloop_pmos_A G VR LOOPTAIL VDD sg13_lv_pmos w=0.6u l=8u ng=2
Xloop_pmos_B VSS R LOOPTAIL VDD sg13_lv_pmos w=0.6u l=8u ng=2
Xloop_pmos_D1 G VDD G VDD sg13_lv_pmos w=0.3u l=8u ng=1
Xloop_pmos_D2 G VDD G VDD sg13_lv_pmos w=0.3u l=8u ng=1
Xdiodes_A G G VSS VSS sg13_lv_nmos w=0.6u l=200u ng=2
Xdiodes_B GC GC VSS VSS sg13_lv_nmos w=0.6u l=200u ng=2
Xdiodes_D1 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=200u ng=1
Xdiodes_D2 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=200u ng=1
XCREF REF VSS cap_cmim w=73u l=73u
XCR R VSS cap_cmim w=26u l=26u
Xreference_bias_A VR IBF VDD VDD sg13_lv_pmos w=1u l=20u ng=2
Xloop_reference_A VSS VSS VR VDD sg13_lv_pmos w=0.6u l=160u ng=2
.ends fixed_replica_filter
