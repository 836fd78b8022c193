* gyrator_bpf and every cell under it for sky130, written by lougyr through Hdl21 7.0.0 from lougyr/circuits with the sizes of lougyr/sizing.py, size report 7fa1b90c3ac24e31
.SUBCKT vdba P N Z W IBIAS EN FS VDD VSS
xmnb2 vbp IBIAS VSS VSS  sky130_fd_pr__nfet_01v8 w='2.97' l='2' nf='1' ad='0.8613' As='0.8613' pd='6.52' ps='6.52' nrd='0.097643' nrs='0.097643' sa='0' sb='0' sd='0' mult='1' m='1'
xmnb IBIAS IBIAS VSS VSS  sky130_fd_pr__nfet_01v8 w='2.97' l='2' nf='1' ad='0.8613' As='0.8613' pd='6.52' ps='6.52' nrd='0.097643' nrs='0.097643' sa='0' sb='0' sd='0' mult='1' m='1'
xmpb vbp vbp VDD VDD  sky130_fd_pr__pfet_01v8 w='5.83' l='2' nf='1' ad='1.6907' As='1.6907' pd='12.24' ps='12.24' nrd='0.049743' nrs='0.049743' sa='0' sb='0' sd='0' mult='1' m='1'
xmpbn vbnc vbp VDD VDD  sky130_fd_pr__pfet_01v8 w='3.43' l='2' nf='1' ad='0.9947' As='0.9947' pd='7.44' ps='7.44' nrd='0.084548' nrs='0.084548' sa='0' sb='0' sd='0' mult='1' m='1'
xmnbc vbnc vbnc VSS VSS  sky130_fd_pr__nfet_01v8 w='0.45' l='8' nf='1' ad='0.1305' As='0.1305' pd='1.48' ps='1.48' nrd='0.644444' nrs='0.644444' sa='0' sb='0' sd='0' mult='1' m='1'
xmpbc vbpc vbpc VDD VDD  sky130_fd_pr__pfet_01v8 w='0.95' l='8' nf='1' ad='0.2755' As='0.2755' pd='2.48' ps='2.48' nrd='0.305263' nrs='0.305263' sa='0' sb='0' sd='0' mult='1' m='1'
xmnb3 vbpc IBIAS VSS VSS  sky130_fd_pr__nfet_01v8 w='1.75' l='2' nf='1' ad='0.5075' As='0.5075' pd='4.08' ps='4.08' nrd='0.165714' nrs='0.165714' sa='0' sb='0' sd='0' mult='1' m='1'
xmpt tail vbp VDD VDD  sky130_fd_pr__pfet_01v8 w='11.65' l='2' nf='1' ad='3.3785' As='3.3785' pd='23.88' ps='23.88' nrd='0.024893' nrs='0.024893' sa='0' sb='0' sd='0' mult='1' m='1'
xmp1_0 f1 P tail tail  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_0 f2 N tail tail  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmp1_1 f1 P tail tail  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_1 f2 N tail tail  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmp1_2 f1 P tail tail  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_2 f2 N tail tail  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmp1_3 f1 P tail tail  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_3 f2 N tail tail  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpd_0 tail tail tail tail  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpd_1 tail tail tail tail  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmn1 f1 IBIAS VSS VSS  sky130_fd_pr__nfet_01v8 w='4.72' l='2' nf='1' ad='1.3688' As='1.3688' pd='10.02' ps='10.02' nrd='0.061441' nrs='0.061441' sa='0' sb='0' sd='0' mult='1' m='1'
xmn2 f2 IBIAS VSS VSS  sky130_fd_pr__nfet_01v8 w='4.72' l='2' nf='1' ad='1.3688' As='1.3688' pd='10.02' ps='10.02' nrd='0.061441' nrs='0.061441' sa='0' sb='0' sd='0' mult='1' m='1'
xmnc1 d1 vbnc f1 VSS  sky130_fd_pr__nfet_01v8 w='1.75' l='1' nf='1' ad='0.5075' As='0.5075' pd='4.08' ps='4.08' nrd='0.165714' nrs='0.165714' sa='0' sb='0' sd='0' mult='1' m='1'
xmnc2 Z vbnc f2 VSS  sky130_fd_pr__nfet_01v8 w='1.75' l='1' nf='1' ad='0.5075' As='0.5075' pd='4.08' ps='4.08' nrd='0.165714' nrs='0.165714' sa='0' sb='0' sd='0' mult='1' m='1'
xmpm1 k1 d1 VDD VDD  sky130_fd_pr__pfet_01v8 w='3.43' l='2' nf='1' ad='0.9947' As='0.9947' pd='7.44' ps='7.44' nrd='0.084548' nrs='0.084548' sa='0' sb='0' sd='0' mult='1' m='1'
xmpm2 k2 d1 VDD VDD  sky130_fd_pr__pfet_01v8 w='3.43' l='2' nf='1' ad='0.9947' As='0.9947' pd='7.44' ps='7.44' nrd='0.084548' nrs='0.084548' sa='0' sb='0' sd='0' mult='1' m='1'
xmpc1 d1 vbpc k1 VDD  sky130_fd_pr__pfet_01v8 w='3.43' l='1' nf='1' ad='0.9947' As='0.9947' pd='7.44' ps='7.44' nrd='0.084548' nrs='0.084548' sa='0' sb='0' sd='0' mult='1' m='1'
xmpc2 Z vbpc k2 VDD  sky130_fd_pr__pfet_01v8 w='3.43' l='1' nf='1' ad='0.9947' As='0.9947' pd='7.44' ps='7.44' nrd='0.084548' nrs='0.084548' sa='0' sb='0' sd='0' mult='1' m='1'
xmpf x1 vbp VDD VDD  sky130_fd_pr__pfet_01v8 w='15.51' l='2' nf='1' ad='4.4979' As='4.4979' pd='31.6' ps='31.6' nrd='0.018698' nrs='0.018698' sa='0' sb='0' sd='0' mult='1' m='1'
xmnf1 x1 Z W W  sky130_fd_pr__nfet_01v8 w='8.17' l='1' nf='1' ad='2.3693' As='2.3693' pd='16.92' ps='16.92' nrd='0.035496' nrs='0.035496' sa='0' sb='0' sd='0' mult='1' m='1'
xmnf2 W g2 foot VSS  sky130_fd_pr__nfet_01v8 w='4.08' l='2' nf='1' ad='1.1832' As='1.1832' pd='8.74' ps='8.74' nrd='0.071078' nrs='0.071078' sa='0' sb='0' sd='0' mult='1' m='1'
xmnls VDD x1 g2 VSS  sky130_fd_pr__nfet_01v8 w='3.61' l='1' nf='1' ad='1.0469' As='1.0469' pd='7.8' ps='7.8' nrd='0.080332' nrs='0.080332' sa='0' sb='0' sd='0' mult='1' m='1'
xmnlsb g2 IBIAS VSS VSS  sky130_fd_pr__nfet_01v8 w='1.75' l='2' nf='1' ad='0.5075' As='0.5075' pd='4.08' ps='4.08' nrd='0.165714' nrs='0.165714' sa='0' sb='0' sd='0' mult='1' m='1'
xmncc VSS x1 VSS VSS  sky130_fd_pr__nfet_01v8 w='4' l='3.5' nf='1' ad='1.16' As='1.16' pd='8.58' ps='8.58' nrd='0.0725' nrs='0.0725' sa='0' sb='0' sd='0' mult='1' m='1'
xmnfs foot EN VSS VSS  sky130_fd_pr__nfet_01v8 w='4' l='0.15' nf='1' ad='1.16' As='1.16' pd='8.58' ps='8.58' nrd='0.0725' nrs='0.0725' sa='0' sb='0' sd='0' mult='1' m='1'
xmpfsi fsb FS VDD VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmnfsi fsb FS VSS VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmnzs Z FS x1 VSS  sky130_fd_pr__nfet_01v8 w='2' l='0.15' nf='1' ad='0.58' As='0.58' pd='4.58' ps='4.58' nrd='0.145' nrs='0.145' sa='0' sb='0' sd='0' mult='1' m='1'
xmpzs Z fsb x1 VDD  sky130_fd_pr__pfet_01v8 w='2' l='0.15' nf='1' ad='0.58' As='0.58' pd='4.58' ps='4.58' nrd='0.145' nrs='0.145' sa='0' sb='0' sd='0' mult='1' m='1'
xmpfbs yb fsb VDD VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.5' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmpfb xb vbp yb VDD  sky130_fd_pr__pfet_01v8 w='7.75' l='2' nf='1' ad='2.2475' As='2.2475' pd='16.08' ps='16.08' nrd='0.037419' nrs='0.037419' sa='0' sb='0' sd='0' mult='1' m='1'
xmnf1b xb xb W W  sky130_fd_pr__nfet_01v8 w='4.08' l='1' nf='1' ad='1.1832' As='1.1832' pd='8.74' ps='8.74' nrd='0.071078' nrs='0.071078' sa='0' sb='0' sd='0' mult='1' m='1'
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
xr_0 p r_n1 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xr_1 r_n1 r_n2 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xr_2 r_n2 r_n3 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xr_3 r_n3 r_n4 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xr_4 r_n4 r_n5 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xr_5 r_n5 r_n6 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xr_6 r_n6 r_n7 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xr_7 r_n7 VCM VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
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
xmpr1_0 a a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr1_1 a a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr1_2 a a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr1_3 a a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_0 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_1 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_2 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_3 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_4 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_5 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_6 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_7 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_8 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_9 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_10 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_11 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_12 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_13 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_14 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpr2_15 b a rb rb  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xrb_0 VDD rb_n1 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrb_1 rb_n1 rb_n2 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrb_2 rb_n2 rb_n3 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrb_3 rb_n3 rb_n4 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrb_4 rb_n4 rb_n5 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrb_5 rb_n5 rb_n6 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrb_6 rb_n6 rb_n7 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrb_7 rb_n7 rb VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xmnr1 a b VSS VSS  sky130_fd_pr__nfet_01v8 w='2.97' l='2' nf='1' ad='0.8613' As='0.8613' pd='6.52' ps='6.52' nrd='0.097643' nrs='0.097643' sa='0' sb='0' sd='0' mult='1' m='1'
xmnr2 b b VSS VSS  sky130_fd_pr__nfet_01v8 w='2.97' l='2' nf='1' ad='0.8613' As='0.8613' pd='6.52' ps='6.52' nrd='0.097643' nrs='0.097643' sa='0' sb='0' sd='0' mult='1' m='1'
xmpo_0 IBIAS a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpo_1 IBIAS a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpo_2 IBIAS a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmpo_3 IBIAS a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmspe sp enb VDD VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmsp s b sp VDD  sky130_fd_pr__pfet_01v8 w='0.42' l='20' nf='1' ad='0.1218' As='0.1218' pd='1.42' ps='1.42' nrd='0.690476' nrs='0.690476' sa='0' sb='0' sd='0' mult='1' m='1'
xmsn s b VSS VSS  sky130_fd_pr__nfet_01v8 w='0.42' l='2' nf='1' ad='0.1218' As='0.1218' pd='1.42' ps='1.42' nrd='0.690476' nrs='0.690476' sa='0' sb='0' sd='0' mult='1' m='1'
xmsi a s b VSS  sky130_fd_pr__nfet_01v8 w='4' l='1' nf='1' ad='1.16' As='1.16' pd='8.58' ps='8.58' nrd='0.0725' nrs='0.0725' sa='0' sb='0' sd='0' mult='1' m='1'
xmpinv enb EN VDD VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmninv enb EN VSS VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmpsw_a a EN VDD VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmnsw_b b enb VSS VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmnsw_s s enb VSS VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmtc t a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.62' l='8' nf='1' ad='0.4698' As='0.4698' pd='3.82' ps='3.82' nrd='0.179012' nrs='0.179012' sa='0' sb='0' sd='0' mult='1' m='1'
xctk t VSS  sky130_fd_pr__cap_mim_m3_1 w='14.7' l='14.7'
xmtr t enb VSS VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmtu uu a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmts u t uu VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmtn u t VSS VSS  sky130_fd_pr__nfet_01v8 w='1' l='1' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmtp u EN VDD VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmnap fsb EN VDD VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmfss su a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
xmnbp fsb u su VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmnan fsb EN nd VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmnbn nd u VSS VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmfsi sf a VDD VDD  sky130_fd_pr__pfet_01v8 w='1.67' l='2' nf='1' ad='0.4843' As='0.4843' pd='3.92' ps='3.92' nrd='0.173653' nrs='0.173653' sa='0' sb='0' sd='0' mult='1' m='1'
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
xrf_0 m rf_n1 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_1 rf_n1 rf_n2 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_2 rf_n2 rf_n3 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_3 rf_n3 rf_n4 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_4 rf_n4 rf_n5 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_5 rf_n5 rf_n6 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_6 rf_n6 rf_n7 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_7 rf_n7 rf_n8 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_8 rf_n8 rf_n9 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_9 rf_n9 rf_n10 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_10 rf_n10 rf_n11 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_11 rf_n11 rf_n12 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_12 rf_n12 rf_n13 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_13 rf_n13 rf_n14 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_14 rf_n14 rf_n15 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_15 rf_n15 rf_n16 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_16 rf_n16 rf_n17 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_17 rf_n17 rf_n18 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_18 rf_n18 rf_n19 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_19 rf_n19 rf_n20 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_20 rf_n20 rf_n21 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_21 rf_n21 rf_n22 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_22 rf_n22 rf_n23 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_23 rf_n23 rf_n24 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_24 rf_n24 rf_n25 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_25 rf_n25 rf_n26 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xrf_26 rf_n26 OUT VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.16'
xmnms m fs VCM VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.5' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
.ENDS
