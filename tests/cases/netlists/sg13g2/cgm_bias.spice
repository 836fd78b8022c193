* cgm_bias for sg13g2, written by lougyr through Hdl21 7.0.0 from lougyr/circuits with the sizes of lougyr/sizing.py, size report 1280e78a20957808
.SUBCKT cgm_bias IBIAS FS EN VDD VSS
xmpr1_0 a a VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpr1_1 a a VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpr1_2 a a VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpr1_3 a a VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpr2_0 b a rb rb  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpr2_1 b a rb rb  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpr2_2 b a rb rb  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpr2_3 b a rb rb  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpr2_4 b a rb rb  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpr2_5 b a rb rb  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpr2_6 b a rb rb  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpr2_7 b a rb rb  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpr2_8 b a rb rb  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpr2_9 b a rb rb  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpr2_10 b a rb rb  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpr2_11 b a rb rb  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpr2_12 b a rb rb  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpr2_13 b a rb rb  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpr2_14 b a rb rb  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpr2_15 b a rb rb  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xrb_0 VDD rb_n1 VSS  rppd w='0.5u' l='4.802u'
xrb_1 rb_n1 rb_n2 VSS  rppd w='0.5u' l='4.802u'
xrb_2 rb_n2 rb_n3 VSS  rppd w='0.5u' l='4.802u'
xrb_3 rb_n3 rb_n4 VSS  rppd w='0.5u' l='4.802u'
xrb_4 rb_n4 rb_n5 VSS  rppd w='0.5u' l='4.802u'
xrb_5 rb_n5 rb_n6 VSS  rppd w='0.5u' l='4.802u'
xrb_6 rb_n6 rb_n7 VSS  rppd w='0.5u' l='4.802u'
xrb_7 rb_n7 rb_n8 VSS  rppd w='0.5u' l='4.802u'
xrb_8 rb_n8 rb_n9 VSS  rppd w='0.5u' l='4.802u'
xrb_9 rb_n9 rb_n10 VSS  rppd w='0.5u' l='4.802u'
xrb_10 rb_n10 rb_n11 VSS  rppd w='0.5u' l='4.802u'
xrb_11 rb_n11 rb_n12 VSS  rppd w='0.5u' l='4.802u'
xrb_12 rb_n12 rb_n13 VSS  rppd w='0.5u' l='4.802u'
xrb_13 rb_n13 rb_n14 VSS  rppd w='0.5u' l='4.802u'
xrb_14 rb_n14 rb_n15 VSS  rppd w='0.5u' l='4.802u'
xrb_15 rb_n15 rb_n16 VSS  rppd w='0.5u' l='4.802u'
xrb_16 rb_n16 rb_n17 VSS  rppd w='0.5u' l='4.802u'
xrb_17 rb_n17 rb_n18 VSS  rppd w='0.5u' l='4.802u'
xrb_18 rb_n18 rb_n19 VSS  rppd w='0.5u' l='4.802u'
xrb_19 rb_n19 rb_n20 VSS  rppd w='0.5u' l='4.802u'
xrb_20 rb_n20 rb_n21 VSS  rppd w='0.5u' l='4.802u'
xrb_21 rb_n21 rb_n22 VSS  rppd w='0.5u' l='4.802u'
xrb_22 rb_n22 rb_n23 VSS  rppd w='0.5u' l='4.802u'
xrb_23 rb_n23 rb_n24 VSS  rppd w='0.5u' l='4.802u'
xrb_24 rb_n24 rb VSS  rppd w='0.5u' l='4.802u'
xmnr1_0 a b VSS VSS  sg13_lv_nmos w='1.69u' l='4u' ng='1' m='1'
xmnr2_0 b b VSS VSS  sg13_lv_nmos w='1.69u' l='4u' ng='1' m='1'
xmnr1_1 a b VSS VSS  sg13_lv_nmos w='1.69u' l='4u' ng='1' m='1'
xmnr2_1 b b VSS VSS  sg13_lv_nmos w='1.69u' l='4u' ng='1' m='1'
xmpo_0 IBIAS a VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpo_1 IBIAS a VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpo_2 IBIAS a VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpo_3 IBIAS a VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmspe sp enb VDD VDD  sg13_lv_pmos w='1u' l='0.13u' ng='1' m='1'
xmsp s b sp VDD  sg13_lv_pmos w='0.15u' l='20u' ng='1' m='1'
xmsn s b VSS VSS  sg13_lv_nmos w='4u' l='1u' ng='1' m='1'
xmsi a s b VSS  sg13_lv_nmos w='1u' l='1u' ng='1' m='1'
xmpinv enb EN VDD VDD  sg13_lv_pmos w='1u' l='0.13u' ng='1' m='1'
xmninv enb EN VSS VSS  sg13_lv_nmos w='1u' l='0.13u' ng='1' m='1'
xmpsw_a a EN VDD VDD  sg13_lv_pmos w='1u' l='0.13u' ng='1' m='1'
xmnsw_b b enb VSS VSS  sg13_lv_nmos w='1u' l='0.13u' ng='1' m='1'
xmnsw_s s enb VSS VSS  sg13_lv_nmos w='1u' l='0.13u' ng='1' m='1'
xmtc t a VDD VDD  sg13_lv_pmos w='1u' l='32u' ng='1' m='1'
xctk t VSS  cap_cmim w='9.5u' l='9.5u'
xmtr t enb VSS VSS  sg13_lv_nmos w='1u' l='0.13u' ng='1' m='1'
xmtu uu a VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmts u t uu VDD  sg13_lv_pmos w='1u' l='0.13u' ng='1' m='1'
xmtn u t VSS VSS  sg13_lv_nmos w='0.15u' l='4u' ng='1' m='1'
xmtp u EN VDD VDD  sg13_lv_pmos w='1u' l='0.13u' ng='1' m='1'
xmnap fsb EN VDD VDD  sg13_lv_pmos w='1u' l='0.13u' ng='1' m='1'
xmfss su a VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmnbp fsb u su VDD  sg13_lv_pmos w='1u' l='0.13u' ng='1' m='1'
xmnan fsb EN nd VSS  sg13_lv_nmos w='1u' l='0.13u' ng='1' m='1'
xmnbn nd u VSS VSS  sg13_lv_nmos w='1u' l='0.13u' ng='1' m='1'
xmfsi sf a VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmfsp FS fsb sf VDD  sg13_lv_pmos w='1u' l='0.13u' ng='1' m='1'
xmfsn FS fsb VSS VSS  sg13_lv_nmos w='1u' l='0.13u' ng='1' m='1'
.ENDS
