* vdba for sg13g2, written by lougyr through Hdl21 7.0.0 from lougyr/circuits with the sizes of lougyr/sizing.py, size report 1280e78a20957808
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
