* comparator reduced to its input stage and latch
.subckt comparator IN REF R OUT IBC VDD VSS
Xcomparator_bias_B CTAIL IBC VDD VDD sg13_lv_pmos w=1.2u l=10u ng=4
Xcomparator_pmos_pair_A LIN IN CTAIL VDD sg13_lv_pmos w=1.2u l=12u ng=4
Xcomparator_pmos_pair_B LREF REF CTAIL VDD sg13_lv_pmos w=1.2u l=12u ng=4
Xcomparator_pmos_pair_D1 CTAIL VDD CTAIL VDD sg13_lv_pmos w=0.3u l=12u ng=1
Xcomparator_partner_bias_A CTAILR IBC VDD VDD sg13_lv_pmos w=0.6u l=10u ng=2
Xcomparator_pmos_partner_A LR R CTAILR VDD sg13_lv_pmos w=1.2u l=12u ng=4
Xcomparator_nmos_bias_B CNTAIL CBIAS VSS VSS sg13_lv_nmos w=1.2u l=200u ng=4
Xcomparator_nmos_pair_A HIN IN CNTAIL VSS sg13_lv_nmos w=1.2u l=20u ng=4
Xcomparator_nmos_pair_B HREF REF CNTAIL VSS sg13_lv_nmos w=1.2u l=20u ng=4
Xcomparator_latch_A PLUS PLUS VDD VDD sg13_lv_pmos w=0.6u l=12u ng=2
Xcomparator_latch_B MINUS MINUS VDD VDD sg13_lv_pmos w=0.6u l=12u ng=2
Xcomparator_feedback_A MINUS PLUS VDD VDD sg13_lv_pmos w=0.6u l=10u ng=2
Xcomparator_feedback_B PLUS MINUS VDD VDD sg13_lv_pmos w=0.6u l=10u ng=2
.ends comparator
