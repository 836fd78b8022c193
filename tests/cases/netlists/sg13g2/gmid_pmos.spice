* gm/ID sweep cell of sg13_lv_pmos for sg13g2, written by lougyr through Hdl21 7.0.0 from lougyr/gmid.py with the sizes of lougyr/sizing.py, size report 1280e78a20957808
.SUBCKT gmid_sg13g2_pmos vss d0 g0 d1 g1 d2 g2 d3 g3 d4 g4 d5 g5
xm0 d0 g0 vss vss  sg13_lv_pmos w='5u' l='0.13u' ng='1' m='1'
xm1 d1 g1 vss vss  sg13_lv_pmos w='5u' l='0.5u' ng='1' m='1'
xm2 d2 g2 vss vss  sg13_lv_pmos w='5u' l='1u' ng='1' m='1'
xm3 d3 g3 vss vss  sg13_lv_pmos w='5u' l='2u' ng='1' m='1'
xm4 d4 g4 vss vss  sg13_lv_pmos w='5u' l='4u' ng='1' m='1'
xm5 d5 g5 vss vss  sg13_lv_pmos w='5u' l='8u' ng='1' m='1'
.ENDS
