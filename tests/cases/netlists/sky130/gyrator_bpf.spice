* gyrator_bpf and every cell under it for sky130, written by lougyr through Hdl21 7.0.0 from lougyr/circuits with the sizes of lougyr/sizing.py, size report 57830b42e4d556c0
.SUBCKT vdba P N Z W IBIAS EN FS VDD VSS
xmnb2 vbp IBIAS VSS VSS  sky130_fd_pr__nfet_01v8 w='2.95' l='2' nf='1' ad='0.8555' As='0.8555' pd='6.48' ps='6.48' nrd='0.098305' nrs='0.098305' sa='0' sb='0' sd='0' mult='1' m='1'
xmnb IBIAS IBIAS VSS VSS  sky130_fd_pr__nfet_01v8 w='2.95' l='2' nf='1' ad='0.8555' As='0.8555' pd='6.48' ps='6.48' nrd='0.098305' nrs='0.098305' sa='0' sb='0' sd='0' mult='1' m='1'
xmpb vbp vbp VDD VDD  sky130_fd_pr__pfet_01v8 w='5.77' l='2' nf='1' ad='1.6733' As='1.6733' pd='12.12' ps='12.12' nrd='0.05026' nrs='0.05026' sa='0' sb='0' sd='0' mult='1' m='1'
xmpbn vbnc vbp VDD VDD  sky130_fd_pr__pfet_01v8 w='3.39' l='2' nf='1' ad='0.9831' As='0.9831' pd='7.36' ps='7.36' nrd='0.085546' nrs='0.085546' sa='0' sb='0' sd='0' mult='1' m='1'
xmnbc vbnc vbnc VSS VSS  sky130_fd_pr__nfet_01v8 w='0.45' l='8' nf='1' ad='0.1305' As='0.1305' pd='1.48' ps='1.48' nrd='0.644444' nrs='0.644444' sa='0' sb='0' sd='0' mult='1' m='1'
xmpbc vbpc vbpc VDD VDD  sky130_fd_pr__pfet_01v8 w='0.94' l='8' nf='1' ad='0.2726' As='0.2726' pd='2.46' ps='2.46' nrd='0.308511' nrs='0.308511' sa='0' sb='0' sd='0' mult='1' m='1'
xmnb3 vbpc IBIAS VSS VSS  sky130_fd_pr__nfet_01v8 w='1.73' l='2' nf='1' ad='0.5017' As='0.5017' pd='4.04' ps='4.04' nrd='0.16763' nrs='0.16763' sa='0' sb='0' sd='0' mult='1' m='1'
xmpt tail vbp VDD VDD  sky130_fd_pr__pfet_01v8 w='11.54' l='2' nf='1' ad='3.3466' As='3.3466' pd='23.66' ps='23.66' nrd='0.02513' nrs='0.02513' sa='0' sb='0' sd='0' mult='1' m='1'
xmp1_0 f1 P tail tail  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_0 f2 N tail tail  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp1_1 f1 P tail tail  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_1 f2 N tail tail  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp1_2 f1 P tail tail  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_2 f2 N tail tail  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp1_3 f1 P tail tail  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_3 f2 N tail tail  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpd_0 tail tail tail tail  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpd_1 tail tail tail tail  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmn1 f1 IBIAS VSS VSS  sky130_fd_pr__nfet_01v8 w='4.68' l='2' nf='1' ad='1.3572' As='1.3572' pd='9.94' ps='9.94' nrd='0.061966' nrs='0.061966' sa='0' sb='0' sd='0' mult='1' m='1'
xmn2 f2 IBIAS VSS VSS  sky130_fd_pr__nfet_01v8 w='4.68' l='2' nf='1' ad='1.3572' As='1.3572' pd='9.94' ps='9.94' nrd='0.061966' nrs='0.061966' sa='0' sb='0' sd='0' mult='1' m='1'
xmnc1 d1 vbnc f1 VSS  sky130_fd_pr__nfet_01v8 w='1.73' l='1' nf='1' ad='0.5017' As='0.5017' pd='4.04' ps='4.04' nrd='0.16763' nrs='0.16763' sa='0' sb='0' sd='0' mult='1' m='1'
xmnc2 Z vbnc f2 VSS  sky130_fd_pr__nfet_01v8 w='1.73' l='1' nf='1' ad='0.5017' As='0.5017' pd='4.04' ps='4.04' nrd='0.16763' nrs='0.16763' sa='0' sb='0' sd='0' mult='1' m='1'
xmpm1 k1 d1 VDD VDD  sky130_fd_pr__pfet_01v8 w='3.39' l='2' nf='1' ad='0.9831' As='0.9831' pd='7.36' ps='7.36' nrd='0.085546' nrs='0.085546' sa='0' sb='0' sd='0' mult='1' m='1'
xmpm2 k2 d1 VDD VDD  sky130_fd_pr__pfet_01v8 w='3.39' l='2' nf='1' ad='0.9831' As='0.9831' pd='7.36' ps='7.36' nrd='0.085546' nrs='0.085546' sa='0' sb='0' sd='0' mult='1' m='1'
xmpc1 d1 vbpc k1 VDD  sky130_fd_pr__pfet_01v8 w='3.39' l='1' nf='1' ad='0.9831' As='0.9831' pd='7.36' ps='7.36' nrd='0.085546' nrs='0.085546' sa='0' sb='0' sd='0' mult='1' m='1'
xmpc2 Z vbpc k2 VDD  sky130_fd_pr__pfet_01v8 w='3.39' l='1' nf='1' ad='0.9831' As='0.9831' pd='7.36' ps='7.36' nrd='0.085546' nrs='0.085546' sa='0' sb='0' sd='0' mult='1' m='1'
xmpf x1 vbp VDD VDD  sky130_fd_pr__pfet_01v8 w='15.43' l='2' nf='1' ad='4.4747' As='4.4747' pd='31.44' ps='31.44' nrd='0.018795' nrs='0.018795' sa='0' sb='0' sd='0' mult='1' m='1'
xmnf1 x1 Z W W  sky130_fd_pr__nfet_01v8 w='8.13' l='1' nf='1' ad='2.3577' As='2.3577' pd='16.84' ps='16.84' nrd='0.03567' nrs='0.03567' sa='0' sb='0' sd='0' mult='1' m='1'
xmnf2 W g2 foot VSS  sky130_fd_pr__nfet_01v8 w='4.07' l='2' nf='1' ad='1.1803' As='1.1803' pd='8.72' ps='8.72' nrd='0.071253' nrs='0.071253' sa='0' sb='0' sd='0' mult='1' m='1'
xmnls VDD x1 g2 VSS  sky130_fd_pr__nfet_01v8 w='3.58' l='1' nf='1' ad='1.0382' As='1.0382' pd='7.74' ps='7.74' nrd='0.081006' nrs='0.081006' sa='0' sb='0' sd='0' mult='1' m='1'
xmnlsb g2 IBIAS VSS VSS  sky130_fd_pr__nfet_01v8 w='1.73' l='2' nf='1' ad='0.5017' As='0.5017' pd='4.04' ps='4.04' nrd='0.16763' nrs='0.16763' sa='0' sb='0' sd='0' mult='1' m='1'
xmncc VSS x1 VSS VSS  sky130_fd_pr__nfet_01v8 w='4' l='3.5' nf='1' ad='1.16' As='1.16' pd='8.58' ps='8.58' nrd='0.0725' nrs='0.0725' sa='0' sb='0' sd='0' mult='1' m='1'
xmnfs foot EN VSS VSS  sky130_fd_pr__nfet_01v8 w='4' l='0.15' nf='1' ad='1.16' As='1.16' pd='8.58' ps='8.58' nrd='0.0725' nrs='0.0725' sa='0' sb='0' sd='0' mult='1' m='1'
xmpfsi fsb FS VDD VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmnfsi fsb FS VSS VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmnzs Z FS x1 VSS  sky130_fd_pr__nfet_01v8 w='2' l='0.15' nf='1' ad='0.58' As='0.58' pd='4.58' ps='4.58' nrd='0.145' nrs='0.145' sa='0' sb='0' sd='0' mult='1' m='1'
xmpzs Z fsb x1 VDD  sky130_fd_pr__pfet_01v8 w='2' l='0.15' nf='1' ad='0.58' As='0.58' pd='4.58' ps='4.58' nrd='0.145' nrs='0.145' sa='0' sb='0' sd='0' mult='1' m='1'
xmpfbs yb fsb VDD VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.5' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmpfb xb vbp yb VDD  sky130_fd_pr__pfet_01v8 w='7.72' l='2' nf='1' ad='2.2388' As='2.2388' pd='16.02' ps='16.02' nrd='0.037565' nrs='0.037565' sa='0' sb='0' sd='0' mult='1' m='1'
xmnf1b xb xb W W  sky130_fd_pr__nfet_01v8 w='4.07' l='1' nf='1' ad='1.1803' As='1.1803' pd='8.72' ps='8.72' nrd='0.071253' nrs='0.071253' sa='0' sb='0' sd='0' mult='1' m='1'
xmnxb x1 FS xb VSS  sky130_fd_pr__nfet_01v8 w='2' l='0.15' nf='1' ad='0.58' As='0.58' pd='4.58' ps='4.58' nrd='0.145' nrs='0.145' sa='0' sb='0' sd='0' mult='1' m='1'
xmpxb x1 fsb xb VDD  sky130_fd_pr__pfet_01v8 w='2' l='0.15' nf='1' ad='0.58' As='0.58' pd='4.58' ps='4.58' nrd='0.145' nrs='0.145' sa='0' sb='0' sd='0' mult='1' m='1'
xmpinv enb EN VDD VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmninv enb EN VSS VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmnsw_vbn IBIAS enb VSS VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmnsw_vbnc vbnc enb VSS VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmpsw_vbp vbp EN VDD VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmpsw_vbpc vbpc EN VDD VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
.ENDS
.SUBCKT gyrator X VCM IBIAS EN FS VDD VSS
xvdba p X z w IBIAS EN FS VDD VSS  vdba

xmnxs X FS VCM VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.5' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmnws w FS VCM VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xc1_0 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xc1_1 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xc1_2 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xc1_3 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xc1_4 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xc1_5 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xc1_6 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xc1_7 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xc1_8 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xc1_9 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xc2_0 z X  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xc2_1 z X  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xc2_2 z X  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xc2_3 z X  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xc2_4 z X  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xc2_5 z X  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xc2_6 z X  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xc2_7 z X  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xc2_8 z X  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xc2_9 z X  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xr_0 p r_n1 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xr_1 r_n1 r_n2 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xr_2 r_n2 r_n3 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xr_3 r_n3 r_n4 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xr_4 r_n4 r_n5 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xr_5 r_n5 r_n6 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xr_6 r_n6 r_n7 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xr_7 r_n7 r_n8 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xr_8 r_n8 r_n9 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xr_9 r_n9 r_n10 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xr_10 r_n10 VCM VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrdc_0 w rdc_n1 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.126'
xrdc_1 rdc_n1 rdc_n2 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.126'
xrdc_2 rdc_n2 rdc_n3 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.126'
xrdc_3 rdc_n3 rdc_n4 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.126'
xrdc_4 rdc_n4 rdc_n5 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.126'
xrdc_5 rdc_n5 rdc_n6 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.126'
xrdc_6 rdc_n6 rdc_n7 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.126'
xrdc_7 rdc_n7 rdc_n8 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.126'
xrdc_8 rdc_n8 rdc_n9 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.126'
xrdc_9 rdc_n9 rdc_n10 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.126'
xrdc_10 rdc_n10 rdc_n11 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.126'
xrdc_11 rdc_n11 rdc_n12 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.126'
xrdc_12 rdc_n12 rdc_n13 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.126'
xrdc_13 rdc_n13 rdc_n14 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.126'
xrdc_14 rdc_n14 rdc_n15 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.126'
xrdc_15 rdc_n15 X VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.126'
.ENDS
.SUBCKT cgm_bias IBIAS FS EN VDD VSS
xmpr1_0 a a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr1_1 a a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr1_2 a a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr1_3 a a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_0 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_1 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_2 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_3 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_4 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_5 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_6 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_7 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_8 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_9 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_10 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_11 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_12 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_13 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_14 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_15 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xrb0_0 VDD rb0_n1 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_1 rb0_n1 rb0_n2 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_2 rb0_n2 rb0_n3 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_3 rb0_n3 rb0_n4 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_4 rb0_n4 rb0_n5 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_5 rb0_n5 rb0_n6 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_6 rb0_n6 rb0_n7 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_7 rb0_n7 rb0_n8 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_8 rb0_n8 rb0_n9 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_9 rb0_n9 rb0_n10 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_10 rb0_n10 rb0_n11 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_11 rb0_n11 rb0_n12 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_12 rb0_n12 rb0_n13 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_13 rb0_n13 rb0_n14 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_14 rb0_n14 rb0_n15 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_15 rb0_n15 rb0_n16 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_16 rb0_n16 rb0_n17 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_17 rb0_n17 rb0_n18 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_18 rb0_n18 rb0_n19 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_19 rb0_n19 rb0_n20 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_20 rb0_n20 rb0_n21 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb0_21 rb0_n21 rb VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_0 VDD rb1_n1 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_1 rb1_n1 rb1_n2 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_2 rb1_n2 rb1_n3 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_3 rb1_n3 rb1_n4 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_4 rb1_n4 rb1_n5 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_5 rb1_n5 rb1_n6 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_6 rb1_n6 rb1_n7 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_7 rb1_n7 rb1_n8 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_8 rb1_n8 rb1_n9 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_9 rb1_n9 rb1_n10 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_10 rb1_n10 rb1_n11 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_11 rb1_n11 rb1_n12 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_12 rb1_n12 rb1_n13 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_13 rb1_n13 rb1_n14 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_14 rb1_n14 rb1_n15 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_15 rb1_n15 rb1_n16 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_16 rb1_n16 rb1_n17 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_17 rb1_n17 rb1_n18 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_18 rb1_n18 rb1_n19 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_19 rb1_n19 rb1_n20 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_20 rb1_n20 rb1_n21 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrb1_21 rb1_n21 rb VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xmnr1_0 a b VSS VSS  sky130_fd_pr__nfet_01v8 w='1.52' l='20' nf='1' ad='0.4408' As='0.4408' pd='3.62' ps='3.62' nrd='0.190789' nrs='0.190789' sa='0' sb='0' sd='0' mult='1' m='1'
xmnr2_0 b b VSS VSS  sky130_fd_pr__nfet_01v8 w='1.52' l='20' nf='1' ad='0.4408' As='0.4408' pd='3.62' ps='3.62' nrd='0.190789' nrs='0.190789' sa='0' sb='0' sd='0' mult='1' m='1'
xmnr1_1 a b VSS VSS  sky130_fd_pr__nfet_01v8 w='1.52' l='20' nf='1' ad='0.4408' As='0.4408' pd='3.62' ps='3.62' nrd='0.190789' nrs='0.190789' sa='0' sb='0' sd='0' mult='1' m='1'
xmnr2_1 b b VSS VSS  sky130_fd_pr__nfet_01v8 w='1.52' l='20' nf='1' ad='0.4408' As='0.4408' pd='3.62' ps='3.62' nrd='0.190789' nrs='0.190789' sa='0' sb='0' sd='0' mult='1' m='1'
xmpo_0 IBIAS a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpo_1 IBIAS a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpo_2 IBIAS a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmpo_3 IBIAS a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmspe sp enb VDD VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmsp s b sp VDD  sky130_fd_pr__pfet_01v8 w='0.42' l='2' nf='1' ad='0.1218' As='0.1218' pd='1.42' ps='1.42' nrd='0.690476' nrs='0.690476' sa='0' sb='0' sd='0' mult='1' m='1'
xmsn s b VSS VSS  sky130_fd_pr__nfet_01v8 w='0.42' l='2' nf='1' ad='0.1218' As='0.1218' pd='1.42' ps='1.42' nrd='0.690476' nrs='0.690476' sa='0' sb='0' sd='0' mult='1' m='1'
xmsi a s b VSS  sky130_fd_pr__nfet_01v8 w='4' l='1' nf='1' ad='1.16' As='1.16' pd='8.58' ps='8.58' nrd='0.0725' nrs='0.0725' sa='0' sb='0' sd='0' mult='1' m='1'
xmpinv enb EN VDD VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmninv enb EN VSS VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmpsw_a a EN VDD VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmnsw_b b enb VSS VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmnsw_s s enb VSS VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmtc t a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.62' l='8' nf='1' ad='0.4698' As='0.4698' pd='3.82' ps='3.82' nrd='0.179012' nrs='0.179012' sa='0' sb='0' sd='0' mult='1' m='1'
xctk t VSS  sky130_fd_pr__cap_mim_m3_1 w='14.0' l='14.0'
xmtr t enb VSS VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmtu uu a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmts u t uu VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmtn u t VSS VSS  sky130_fd_pr__nfet_01v8 w='1' l='1' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmtp u EN VDD VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmnap fsb EN VDD VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmfss su a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmnbp fsb u su VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmnan fsb EN nd VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmnbn nd u VSS VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmfsi sf a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmfsp FS fsb sf VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmfsn FS fsb VSS VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
.ENDS
.SUBCKT gyrator_bpf IN OUT VCM EN VDD VSS
xgyrator OUT VCM ibias EN fs VDD VSS  gyrator

xbias ibias fs EN VDD VSS  cgm_bias

xcf_0 OUT VSS  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xcf_1 OUT VSS  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xcf_2 OUT VSS  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xcc_0 m IN  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xcc_1 m IN  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xcc_2 m IN  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xcc_3 m IN  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xcc_4 m IN  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xcc_5 m IN  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xcc_6 m IN  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xcc_7 m IN  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xcc_8 m IN  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xcc_9 m IN  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xcc_10 m IN  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xcc_11 m IN  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xcc_12 m IN  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xcc_13 m IN  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xcc_14 m IN  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xcc_15 m IN  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xcc_16 m IN  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xrf_0 m rf_n1 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_1 rf_n1 rf_n2 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_2 rf_n2 rf_n3 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_3 rf_n3 rf_n4 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_4 rf_n4 rf_n5 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_5 rf_n5 rf_n6 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_6 rf_n6 rf_n7 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_7 rf_n7 rf_n8 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_8 rf_n8 rf_n9 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_9 rf_n9 rf_n10 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_10 rf_n10 rf_n11 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_11 rf_n11 rf_n12 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_12 rf_n12 rf_n13 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_13 rf_n13 rf_n14 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_14 rf_n14 rf_n15 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_15 rf_n15 rf_n16 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_16 rf_n16 rf_n17 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_17 rf_n17 rf_n18 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_18 rf_n18 rf_n19 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_19 rf_n19 rf_n20 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_20 rf_n20 rf_n21 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_21 rf_n21 rf_n22 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_22 rf_n22 rf_n23 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_23 rf_n23 rf_n24 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_24 rf_n24 rf_n25 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_25 rf_n25 rf_n26 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_26 rf_n26 rf_n27 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_27 rf_n27 rf_n28 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_28 rf_n28 rf_n29 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_29 rf_n29 rf_n30 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_30 rf_n30 rf_n31 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_31 rf_n31 rf_n32 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_32 rf_n32 rf_n33 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_33 rf_n33 rf_n34 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_34 rf_n34 rf_n35 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_35 rf_n35 rf_n36 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_36 rf_n36 rf_n37 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xrf_37 rf_n37 OUT VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xmnms m fs VCM VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.5' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
.ENDS
