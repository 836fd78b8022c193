* centring cell for sg13g2, written by lougyr through Hdl21 7.0.0 from lougyr/centre.py with the sizes of lougyr/sizing.py, size report 1280e78a20957808
.SUBCKT centring A1 A2 CT R1 R2 VDD VSS
xmp1_0 A1 A1 VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp1_1 A1 A1 VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp1_2 A1 A1 VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp1_3 A1 A1 VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp2_0 A2 A2 VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp2_1 A2 A2 VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp2_2 A2 A2 VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp2_3 A2 A2 VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp2_4 A2 A2 VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp2_5 A2 A2 VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp2_6 A2 A2 VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp2_7 A2 A2 VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp2_8 A2 A2 VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp2_9 A2 A2 VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp2_10 A2 A2 VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp2_11 A2 A2 VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp2_12 A2 A2 VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp2_13 A2 A2 VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp2_14 A2 A2 VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xmp2_15 A2 A2 VDD VDD  sg13_lv_pmos w='1.01u' l='2u' ng='1' m='1'
xcu CT VSS  cap_cmim w='18.2u' l='18.2u'
xr1 R1 VSS VSS  rppd w='0.5u' l='4.802u'
xr2 R2 VSS VSS  rppd w='0.5u' l='19.208u'
.ENDS
