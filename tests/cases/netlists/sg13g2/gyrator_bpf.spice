* gyrator_bpf and every cell under it for sg13g2, written by lougyr through Hdl21 7.0.0 from lougyr/circuits with the sizes of lougyr/sizing.py, size report 1280e78a20957808
.SUBCKT vdba P N Z W IBIAS EN FS VDD VSS
xmnbx IBIAS IBIAS vbn VSS  sg13_lv_nmos w='3.57u' l='8u' ng='1' m='1'
xmnb2 b2 vbn VSS VSS  sg13_lv_nmos w='3.38u' l='4u' ng='2' m='1'
xmnb2c vbp IBIAS b2 VSS  sg13_lv_nmos w='3.57u' l='8u' ng='1' m='1'
xmnb vbn vbn VSS VSS  sg13_lv_nmos w='3.38u' l='4u' ng='2' m='1'
xmpb vbp vbp VDD VDD  sg13_lv_pmos w='14.73u' l='4u' ng='3' m='1'
xmpbc vbpc vbpc VDD VDD  sg13_lv_pmos w='0.36u' l='3.72u' ng='1' m='1'
xmnb3 vbpc vbn VSS VSS  sg13_lv_nmos w='1.69u' l='4u' ng='1' m='1'
xmpt tail vbp VDD VDD  sg13_lv_pmos w='29.46u' l='4u' ng='6' m='1'
xmp1_0 f1 P tail tail  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp2_0 f2 N tail tail  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp1_1 f1 P tail tail  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp2_1 f2 N tail tail  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp1_2 f1 P tail tail  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp2_2 f2 N tail tail  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp1_3 f1 P tail tail  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp2_3 f2 N tail tail  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpd_0 tail tail tail tail  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmpd_1 tail tail tail tail  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmn1 f1 vbn VSS VSS  sg13_lv_nmos w='5.07u' l='4u' ng='3' m='1'
xmn2 f2 vbn VSS VSS  sg13_lv_nmos w='5.07u' l='4u' ng='3' m='1'
xmpbt1 t1 vbp VDD VDD  sg13_lv_pmos w='4.91u' l='4u' ng='1' m='1'
xmpba1 vg1 f1 t1 VDD  sg13_lv_pmos w='0.5u' l='2u' ng='1' m='1'
xmpbb1 m1 vbn t1 VDD  sg13_lv_pmos w='0.7u' l='2u' ng='1' m='1'
xmnbd1 m1 m1 VSS VSS  sg13_lv_nmos w='0.3u' l='4u' ng='1' m='1'
xmnbo1 vg1 m1 VSS VSS  sg13_lv_nmos w='0.3u' l='4u' ng='1' m='1'
xmpbk1 VDD vg1 VDD VDD  sg13_lv_pmos w='1.1u' l='2u' ng='1' m='1'
xmpbt2 t2 vbp VDD VDD  sg13_lv_pmos w='4.91u' l='4u' ng='1' m='1'
xmpba2 vg2 f2 t2 VDD  sg13_lv_pmos w='0.5u' l='2u' ng='1' m='1'
xmpbb2 m2 vbn t2 VDD  sg13_lv_pmos w='0.7u' l='2u' ng='1' m='1'
xmnbd2 m2 m2 VSS VSS  sg13_lv_nmos w='0.3u' l='4u' ng='1' m='1'
xmnbo2 vg2 m2 VSS VSS  sg13_lv_nmos w='0.3u' l='4u' ng='1' m='1'
xmpbk2 VDD vg2 VDD VDD  sg13_lv_pmos w='1.1u' l='2u' ng='1' m='1'
xmnc1 d1 vg1 f1 VSS  sg13_lv_nmos w='7.13u' l='1u' ng='2' m='1'
xmnc2 Z vg2 f2 VSS  sg13_lv_nmos w='7.13u' l='1u' ng='2' m='1'
xmpm1 k1 d1 VDD VDD  sg13_lv_pmos w='0.94u' l='4u' ng='1' m='1'
xmpm2 k2 d1 VDD VDD  sg13_lv_pmos w='0.94u' l='4u' ng='1' m='1'
xmpc1 d1 vbpc k1 VDD  sg13_lv_pmos w='7.13u' l='2u' ng='2' m='1'
xmpc2 Z vbpc k2 VDD  sg13_lv_pmos w='7.13u' l='2u' ng='2' m='1'
xmpf x1 vbp VDD VDD  sg13_lv_pmos w='31.13u' l='2u' ng='7' m='1'
xmnf1 fd Z W W  sg13_lv_nmos w='34.25u' l='1u' ng='7' m='1'
xmnfc x1 bs fd W  sg13_lv_nmos w='49.81u' l='1u' ng='10' m='1'
xmpbs VSS W bs bs  sg13_lv_pmos w='1.5u' l='1u' ng='1' m='1'
xmpbsi bs vbp VDD VDD  sg13_lv_pmos w='4.91u' l='4u' ng='1' m='1'
xmnf2 W g2 foot VSS  sg13_lv_nmos w='4.15u' l='1u' ng='1' m='1'
xmnls VDD x1 g2 VSS  sg13_lv_nmos w='0.45u' l='8u' ng='1' m='1'
xmnlsb g2 vbn VSS VSS  sg13_lv_nmos w='1.69u' l='4u' ng='1' m='1'
xmncc VSS x1 VSS VSS  sg13_lv_nmos w='3u' l='3u' ng='1' m='1'
xmnfs foot EN VSS VSS  sg13_lv_nmos w='4u' l='0.13u' ng='1' m='1'
xmpfsi fsb FS VDD VDD  sg13_lv_pmos w='1u' l='0.13u' ng='1' m='1'
xmnfsi fsb FS VSS VSS  sg13_lv_nmos w='1u' l='0.13u' ng='1' m='1'
xmnzs Z FS x1 VSS  sg13_lv_nmos w='1u' l='0.13u' ng='1' m='1'
xmpzs Z fsb x1 VDD  sg13_lv_pmos w='1u' l='0.13u' ng='1' m='1'
xmpinv enb EN VDD VDD  sg13_lv_pmos w='1u' l='0.13u' ng='1' m='1'
xmninv enb EN VSS VSS  sg13_lv_nmos w='1u' l='0.13u' ng='1' m='1'
xmnsw_vbn vbn enb VSS VSS  sg13_lv_nmos w='1u' l='0.13u' ng='1' m='1'
xmnsw_vg1 vg1 enb VSS VSS  sg13_lv_nmos w='1u' l='0.13u' ng='1' m='1'
xmnsw_vg2 vg2 enb VSS VSS  sg13_lv_nmos w='1u' l='0.13u' ng='1' m='1'
xmpsw_vbp vbp EN VDD VDD  sg13_lv_pmos w='1u' l='0.13u' ng='1' m='1'
xmpsw_vbpc vbpc EN VDD VDD  sg13_lv_pmos w='1u' l='0.13u' ng='1' m='1'
.ENDS
.SUBCKT gyrator X VCM IBIAS EN FS VDD VSS
xvdba p X z w IBIAS EN FS VDD VSS  vdba

xmnxs X FS VCM VSS  sg13_lv_nmos w='1u' l='0.5u' ng='1' m='1'
xmnws w FS VCM VSS  sg13_lv_nmos w='1u' l='0.13u' ng='1' m='1'
xc1_0 p w  cap_cmim w='18.2u' l='18.2u'
xc1_1 p w  cap_cmim w='18.2u' l='18.2u'
xc1_2 p w  cap_cmim w='18.2u' l='18.2u'
xc1_3 p w  cap_cmim w='18.2u' l='18.2u'
xc1_4 p w  cap_cmim w='18.2u' l='18.2u'
xc1_5 p w  cap_cmim w='18.2u' l='18.2u'
xc1_6 p w  cap_cmim w='18.2u' l='18.2u'
xc1_7 p w  cap_cmim w='18.2u' l='18.2u'
xc1_8 p w  cap_cmim w='18.2u' l='18.2u'
xc1_9 p w  cap_cmim w='18.2u' l='18.2u'
xc2_0 z X  cap_cmim w='18.2u' l='18.2u'
xc2_1 z X  cap_cmim w='18.2u' l='18.2u'
xc2_2 z X  cap_cmim w='18.2u' l='18.2u'
xc2_3 z X  cap_cmim w='18.2u' l='18.2u'
xc2_4 z X  cap_cmim w='18.2u' l='18.2u'
xc2_5 z X  cap_cmim w='18.2u' l='18.2u'
xc2_6 z X  cap_cmim w='18.2u' l='18.2u'
xc2_7 z X  cap_cmim w='18.2u' l='18.2u'
xc2_8 z X  cap_cmim w='18.2u' l='18.2u'
xc2_9 z X  cap_cmim w='18.2u' l='18.2u'
xr_0 p r_n1 VSS  rppd w='0.5u' l='4.802u'
xr_1 r_n1 r_n2 VSS  rppd w='0.5u' l='4.802u'
xr_2 r_n2 r_n3 VSS  rppd w='0.5u' l='4.802u'
xr_3 r_n3 r_n4 VSS  rppd w='0.5u' l='4.802u'
xr_4 r_n4 r_n5 VSS  rppd w='0.5u' l='4.802u'
xr_5 r_n5 r_n6 VSS  rppd w='0.5u' l='4.802u'
xr_6 r_n6 r_n7 VSS  rppd w='0.5u' l='4.802u'
xr_7 r_n7 r_n8 VSS  rppd w='0.5u' l='4.802u'
xr_8 r_n8 r_n9 VSS  rppd w='0.5u' l='4.802u'
xr_9 r_n9 r_n10 VSS  rppd w='0.5u' l='4.802u'
xr_10 r_n10 r_n11 VSS  rppd w='0.5u' l='4.802u'
xr_11 r_n11 r_n12 VSS  rppd w='0.5u' l='4.802u'
xr_12 r_n12 r_n13 VSS  rppd w='0.5u' l='4.802u'
xr_13 r_n13 r_n14 VSS  rppd w='0.5u' l='4.802u'
xr_14 r_n14 r_n15 VSS  rppd w='0.5u' l='4.802u'
xr_15 r_n15 r_n16 VSS  rppd w='0.5u' l='4.802u'
xr_16 r_n16 r_n17 VSS  rppd w='0.5u' l='4.802u'
xr_17 r_n17 r_n18 VSS  rppd w='0.5u' l='4.802u'
xr_18 r_n18 r_n19 VSS  rppd w='0.5u' l='4.802u'
xr_19 r_n19 VCM VSS  rppd w='0.5u' l='4.802u'
xrdc_0 w rdc_n1 VSS  rppd w='0.5u' l='196.648u'
xrdc_1 rdc_n1 rdc_n2 VSS  rppd w='0.5u' l='196.648u'
xrdc_2 rdc_n2 rdc_n3 VSS  rppd w='0.5u' l='196.648u'
xrdc_3 rdc_n3 rdc_n4 VSS  rppd w='0.5u' l='196.648u'
xrdc_4 rdc_n4 rdc_n5 VSS  rppd w='0.5u' l='196.648u'
xrdc_5 rdc_n5 rdc_n6 VSS  rppd w='0.5u' l='196.648u'
xrdc_6 rdc_n6 rdc_n7 VSS  rppd w='0.5u' l='196.648u'
xrdc_7 rdc_n7 rdc_n8 VSS  rppd w='0.5u' l='196.648u'
xrdc_8 rdc_n8 rdc_n9 VSS  rppd w='0.5u' l='196.648u'
xrdc_9 rdc_n9 rdc_n10 VSS  rppd w='0.5u' l='196.648u'
xrdc_10 rdc_n10 rdc_n11 VSS  rppd w='0.5u' l='196.648u'
xrdc_11 rdc_n11 rdc_n12 VSS  rppd w='0.5u' l='196.648u'
xrdc_12 rdc_n12 rdc_n13 VSS  rppd w='0.5u' l='196.648u'
xrdc_13 rdc_n13 rdc_n14 VSS  rppd w='0.5u' l='196.648u'
xrdc_14 rdc_n14 rdc_n15 VSS  rppd w='0.5u' l='196.648u'
xrdc_15 rdc_n15 rdc_n16 VSS  rppd w='0.5u' l='196.648u'
xrdc_16 rdc_n16 rdc_n17 VSS  rppd w='0.5u' l='196.648u'
xrdc_17 rdc_n17 rdc_n18 VSS  rppd w='0.5u' l='196.648u'
xrdc_18 rdc_n18 rdc_n19 VSS  rppd w='0.5u' l='196.648u'
xrdc_19 rdc_n19 rdc_n20 VSS  rppd w='0.5u' l='196.648u'
xrdc_20 rdc_n20 rdc_n21 VSS  rppd w='0.5u' l='196.648u'
xrdc_21 rdc_n21 rdc_n22 VSS  rppd w='0.5u' l='196.648u'
xrdc_22 rdc_n22 rdc_n23 VSS  rppd w='0.5u' l='196.648u'
xrdc_23 rdc_n23 rdc_n24 VSS  rppd w='0.5u' l='196.648u'
xrdc_24 rdc_n24 rdc_n25 VSS  rppd w='0.5u' l='196.648u'
xrdc_25 rdc_n25 rdc_n26 VSS  rppd w='0.5u' l='196.648u'
xrdc_26 rdc_n26 rdc_n27 VSS  rppd w='0.5u' l='196.648u'
xrdc_27 rdc_n27 rdc_n28 VSS  rppd w='0.5u' l='196.648u'
xrdc_28 rdc_n28 rdc_n29 VSS  rppd w='0.5u' l='196.648u'
xrdc_29 rdc_n29 rdc_n30 VSS  rppd w='0.5u' l='196.648u'
xrdc_30 rdc_n30 rdc_n31 VSS  rppd w='0.5u' l='196.648u'
xrdc_31 rdc_n31 rdc_n32 VSS  rppd w='0.5u' l='196.648u'
xrdc_32 rdc_n32 rdc_n33 VSS  rppd w='0.5u' l='196.648u'
xrdc_33 rdc_n33 rdc_n34 VSS  rppd w='0.5u' l='196.648u'
xrdc_34 rdc_n34 rdc_n35 VSS  rppd w='0.5u' l='196.648u'
xrdc_35 rdc_n35 rdc_n36 VSS  rppd w='0.5u' l='196.648u'
xrdc_36 rdc_n36 rdc_n37 VSS  rppd w='0.5u' l='196.648u'
xrdc_37 rdc_n37 X VSS  rppd w='0.5u' l='196.648u'
.ENDS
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
.SUBCKT gyrator_bpf IN OUT VCM EN VDD VSS
xgyrator OUT VCM ibias EN fs VDD VSS  gyrator

xbias ibias fs EN VDD VSS  cgm_bias

xcf_0 OUT VSS  cap_cmim w='18.2u' l='18.2u'
xcf_1 OUT VSS  cap_cmim w='18.2u' l='18.2u'
xcf_2 OUT VSS  cap_cmim w='18.2u' l='18.2u'
xcc_0 m IN  cap_cmim w='18.2u' l='18.2u'
xcc_1 m IN  cap_cmim w='18.2u' l='18.2u'
xcc_2 m IN  cap_cmim w='18.2u' l='18.2u'
xcc_3 m IN  cap_cmim w='18.2u' l='18.2u'
xcc_4 m IN  cap_cmim w='18.2u' l='18.2u'
xcc_5 m IN  cap_cmim w='18.2u' l='18.2u'
xcc_6 m IN  cap_cmim w='18.2u' l='18.2u'
xcc_7 m IN  cap_cmim w='18.2u' l='18.2u'
xcc_8 m IN  cap_cmim w='18.2u' l='18.2u'
xcc_9 m IN  cap_cmim w='18.2u' l='18.2u'
xcc_10 m IN  cap_cmim w='18.2u' l='18.2u'
xcc_11 m IN  cap_cmim w='18.2u' l='18.2u'
xcc_12 m IN  cap_cmim w='18.2u' l='18.2u'
xcc_13 m IN  cap_cmim w='18.2u' l='18.2u'
xcc_14 m IN  cap_cmim w='18.2u' l='18.2u'
xcc_15 m IN  cap_cmim w='18.2u' l='18.2u'
xcc_16 m IN  cap_cmim w='18.2u' l='18.2u'
xcc_17 m IN  cap_cmim w='18.2u' l='18.2u'
xrf_0 m rf_n1 VSS  rppd w='0.5u' l='4.802u'
xrf_1 rf_n1 rf_n2 VSS  rppd w='0.5u' l='4.802u'
xrf_2 rf_n2 rf_n3 VSS  rppd w='0.5u' l='4.802u'
xrf_3 rf_n3 rf_n4 VSS  rppd w='0.5u' l='4.802u'
xrf_4 rf_n4 rf_n5 VSS  rppd w='0.5u' l='4.802u'
xrf_5 rf_n5 rf_n6 VSS  rppd w='0.5u' l='4.802u'
xrf_6 rf_n6 rf_n7 VSS  rppd w='0.5u' l='4.802u'
xrf_7 rf_n7 rf_n8 VSS  rppd w='0.5u' l='4.802u'
xrf_8 rf_n8 rf_n9 VSS  rppd w='0.5u' l='4.802u'
xrf_9 rf_n9 rf_n10 VSS  rppd w='0.5u' l='4.802u'
xrf_10 rf_n10 rf_n11 VSS  rppd w='0.5u' l='4.802u'
xrf_11 rf_n11 rf_n12 VSS  rppd w='0.5u' l='4.802u'
xrf_12 rf_n12 rf_n13 VSS  rppd w='0.5u' l='4.802u'
xrf_13 rf_n13 rf_n14 VSS  rppd w='0.5u' l='4.802u'
xrf_14 rf_n14 rf_n15 VSS  rppd w='0.5u' l='4.802u'
xrf_15 rf_n15 rf_n16 VSS  rppd w='0.5u' l='4.802u'
xrf_16 rf_n16 rf_n17 VSS  rppd w='0.5u' l='4.802u'
xrf_17 rf_n17 rf_n18 VSS  rppd w='0.5u' l='4.802u'
xrf_18 rf_n18 rf_n19 VSS  rppd w='0.5u' l='4.802u'
xrf_19 rf_n19 rf_n20 VSS  rppd w='0.5u' l='4.802u'
xrf_20 rf_n20 rf_n21 VSS  rppd w='0.5u' l='4.802u'
xrf_21 rf_n21 rf_n22 VSS  rppd w='0.5u' l='4.802u'
xrf_22 rf_n22 rf_n23 VSS  rppd w='0.5u' l='4.802u'
xrf_23 rf_n23 rf_n24 VSS  rppd w='0.5u' l='4.802u'
xrf_24 rf_n24 rf_n25 VSS  rppd w='0.5u' l='4.802u'
xrf_25 rf_n25 rf_n26 VSS  rppd w='0.5u' l='4.802u'
xrf_26 rf_n26 rf_n27 VSS  rppd w='0.5u' l='4.802u'
xrf_27 rf_n27 rf_n28 VSS  rppd w='0.5u' l='4.802u'
xrf_28 rf_n28 rf_n29 VSS  rppd w='0.5u' l='4.802u'
xrf_29 rf_n29 rf_n30 VSS  rppd w='0.5u' l='4.802u'
xrf_30 rf_n30 rf_n31 VSS  rppd w='0.5u' l='4.802u'
xrf_31 rf_n31 rf_n32 VSS  rppd w='0.5u' l='4.802u'
xrf_32 rf_n32 rf_n33 VSS  rppd w='0.5u' l='4.802u'
xrf_33 rf_n33 rf_n34 VSS  rppd w='0.5u' l='4.802u'
xrf_34 rf_n34 rf_n35 VSS  rppd w='0.5u' l='4.802u'
xrf_35 rf_n35 rf_n36 VSS  rppd w='0.5u' l='4.802u'
xrf_36 rf_n36 rf_n37 VSS  rppd w='0.5u' l='4.802u'
xrf_37 rf_n37 rf_n38 VSS  rppd w='0.5u' l='4.802u'
xrf_38 rf_n38 rf_n39 VSS  rppd w='0.5u' l='4.802u'
xrf_39 rf_n39 rf_n40 VSS  rppd w='0.5u' l='4.802u'
xrf_40 rf_n40 rf_n41 VSS  rppd w='0.5u' l='4.802u'
xrf_41 rf_n41 rf_n42 VSS  rppd w='0.5u' l='4.802u'
xrf_42 rf_n42 rf_n43 VSS  rppd w='0.5u' l='4.802u'
xrf_43 rf_n43 rf_n44 VSS  rppd w='0.5u' l='4.802u'
xrf_44 rf_n44 rf_n45 VSS  rppd w='0.5u' l='4.802u'
xrf_45 rf_n45 rf_n46 VSS  rppd w='0.5u' l='4.802u'
xrf_46 rf_n46 rf_n47 VSS  rppd w='0.5u' l='4.802u'
xrf_47 rf_n47 rf_n48 VSS  rppd w='0.5u' l='4.802u'
xrf_48 rf_n48 rf_n49 VSS  rppd w='0.5u' l='4.802u'
xrf_49 rf_n49 rf_n50 VSS  rppd w='0.5u' l='4.802u'
xrf_50 rf_n50 rf_n51 VSS  rppd w='0.5u' l='4.802u'
xrf_51 rf_n51 rf_n52 VSS  rppd w='0.5u' l='4.802u'
xrf_52 rf_n52 rf_n53 VSS  rppd w='0.5u' l='4.802u'
xrf_53 rf_n53 rf_n54 VSS  rppd w='0.5u' l='4.802u'
xrf_54 rf_n54 rf_n55 VSS  rppd w='0.5u' l='4.802u'
xrf_55 rf_n55 rf_n56 VSS  rppd w='0.5u' l='4.802u'
xrf_56 rf_n56 rf_n57 VSS  rppd w='0.5u' l='4.802u'
xrf_57 rf_n57 rf_n58 VSS  rppd w='0.5u' l='4.802u'
xrf_58 rf_n58 rf_n59 VSS  rppd w='0.5u' l='4.802u'
xrf_59 rf_n59 rf_n60 VSS  rppd w='0.5u' l='4.802u'
xrf_60 rf_n60 rf_n61 VSS  rppd w='0.5u' l='4.802u'
xrf_61 rf_n61 rf_n62 VSS  rppd w='0.5u' l='4.802u'
xrf_62 rf_n62 rf_n63 VSS  rppd w='0.5u' l='4.802u'
xrf_63 rf_n63 rf_n64 VSS  rppd w='0.5u' l='4.802u'
xrf_64 rf_n64 rf_n65 VSS  rppd w='0.5u' l='4.802u'
xrf_65 rf_n65 rf_n66 VSS  rppd w='0.5u' l='4.802u'
xrf_66 rf_n66 rf_n67 VSS  rppd w='0.5u' l='4.802u'
xrf_67 rf_n67 rf_n68 VSS  rppd w='0.5u' l='4.802u'
xrf_68 rf_n68 OUT VSS  rppd w='0.5u' l='4.802u'
xmnms m fs VCM VSS  sg13_lv_nmos w='1u' l='0.5u' ng='1' m='1'
.ENDS
