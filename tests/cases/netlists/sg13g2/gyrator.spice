* gyrator and its vdba for sg13g2, written by lougyr through Hdl21 7.0.0 from lougyr/circuits with the sizes of lougyr/sizing.py, size report 1280e78a20957808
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
