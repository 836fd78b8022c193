* gyrator and its vdba for sky130, written by lougyr through Hdl21 7.0.0 from lougyr/circuits with the sizes of lougyr/sizing.py, size report 9f845ae71a590327
.SUBCKT vdba P N Z W IBIAS EN FS VDD VSS
xmnb2 vbp IBIAS VSS VSS  sky130_fd_pr__nfet_01v8 w='2.89' l='2' nf='1' ad='0.8381' As='0.8381' pd='6.36' ps='6.36' nrd='0.100346' nrs='0.100346' sa='0' sb='0' sd='0' mult='1' m='1'
xmnb IBIAS IBIAS VSS VSS  sky130_fd_pr__nfet_01v8 w='2.89' l='2' nf='1' ad='0.8381' As='0.8381' pd='6.36' ps='6.36' nrd='0.100346' nrs='0.100346' sa='0' sb='0' sd='0' mult='1' m='1'
xmpb vbp vbp VDD VDD  sky130_fd_pr__pfet_01v8 w='5.65' l='2' nf='1' ad='1.6385' As='1.6385' pd='11.88' ps='11.88' nrd='0.051327' nrs='0.051327' sa='0' sb='0' sd='0' mult='1' m='1'
xmpbn vbnc vbp VDD VDD  sky130_fd_pr__pfet_01v8 w='3.33' l='2' nf='1' ad='0.9657' As='0.9657' pd='7.24' ps='7.24' nrd='0.087087' nrs='0.087087' sa='0' sb='0' sd='0' mult='1' m='1'
xmnbc vbnc vbnc VSS VSS  sky130_fd_pr__nfet_01v8 w='0.44' l='8' nf='1' ad='0.1276' As='0.1276' pd='1.46' ps='1.46' nrd='0.659091' nrs='0.659091' sa='0' sb='0' sd='0' mult='1' m='1'
xmpbc vbpc vbpc VDD VDD  sky130_fd_pr__pfet_01v8 w='0.92' l='8' nf='1' ad='0.2668' As='0.2668' pd='2.42' ps='2.42' nrd='0.315217' nrs='0.315217' sa='0' sb='0' sd='0' mult='1' m='1'
xmnb3 vbpc IBIAS VSS VSS  sky130_fd_pr__nfet_01v8 w='1.7' l='2' nf='1' ad='0.493' As='0.493' pd='3.98' ps='3.98' nrd='0.170588' nrs='0.170588' sa='0' sb='0' sd='0' mult='1' m='1'
xmpt tail vbp VDD VDD  sky130_fd_pr__pfet_01v8 w='11.31' l='2' nf='1' ad='3.2799' As='3.2799' pd='23.2' ps='23.2' nrd='0.025641' nrs='0.025641' sa='0' sb='0' sd='0' mult='1' m='1'
xmp1_0 f1 P tail tail  sky130_fd_pr__pfet_01v8 w='1.62' l='2' nf='1' ad='0.4698' As='0.4698' pd='3.82' ps='3.82' nrd='0.179012' nrs='0.179012' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_0 f2 N tail tail  sky130_fd_pr__pfet_01v8 w='1.62' l='2' nf='1' ad='0.4698' As='0.4698' pd='3.82' ps='3.82' nrd='0.179012' nrs='0.179012' sa='0' sb='0' sd='0' mult='1' m='1'
xmp1_1 f1 P tail tail  sky130_fd_pr__pfet_01v8 w='1.62' l='2' nf='1' ad='0.4698' As='0.4698' pd='3.82' ps='3.82' nrd='0.179012' nrs='0.179012' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_1 f2 N tail tail  sky130_fd_pr__pfet_01v8 w='1.62' l='2' nf='1' ad='0.4698' As='0.4698' pd='3.82' ps='3.82' nrd='0.179012' nrs='0.179012' sa='0' sb='0' sd='0' mult='1' m='1'
xmp1_2 f1 P tail tail  sky130_fd_pr__pfet_01v8 w='1.62' l='2' nf='1' ad='0.4698' As='0.4698' pd='3.82' ps='3.82' nrd='0.179012' nrs='0.179012' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_2 f2 N tail tail  sky130_fd_pr__pfet_01v8 w='1.62' l='2' nf='1' ad='0.4698' As='0.4698' pd='3.82' ps='3.82' nrd='0.179012' nrs='0.179012' sa='0' sb='0' sd='0' mult='1' m='1'
xmp1_3 f1 P tail tail  sky130_fd_pr__pfet_01v8 w='1.62' l='2' nf='1' ad='0.4698' As='0.4698' pd='3.82' ps='3.82' nrd='0.179012' nrs='0.179012' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_3 f2 N tail tail  sky130_fd_pr__pfet_01v8 w='1.62' l='2' nf='1' ad='0.4698' As='0.4698' pd='3.82' ps='3.82' nrd='0.179012' nrs='0.179012' sa='0' sb='0' sd='0' mult='1' m='1'
xmpd_0 tail tail tail tail  sky130_fd_pr__pfet_01v8 w='1.62' l='2' nf='1' ad='0.4698' As='0.4698' pd='3.82' ps='3.82' nrd='0.179012' nrs='0.179012' sa='0' sb='0' sd='0' mult='1' m='1'
xmpd_1 tail tail tail tail  sky130_fd_pr__pfet_01v8 w='1.62' l='2' nf='1' ad='0.4698' As='0.4698' pd='3.82' ps='3.82' nrd='0.179012' nrs='0.179012' sa='0' sb='0' sd='0' mult='1' m='1'
xmn1 f1 IBIAS VSS VSS  sky130_fd_pr__nfet_01v8 w='4.58' l='2' nf='1' ad='1.3282' As='1.3282' pd='9.74' ps='9.74' nrd='0.063319' nrs='0.063319' sa='0' sb='0' sd='0' mult='1' m='1'
xmn2 f2 IBIAS VSS VSS  sky130_fd_pr__nfet_01v8 w='4.58' l='2' nf='1' ad='1.3282' As='1.3282' pd='9.74' ps='9.74' nrd='0.063319' nrs='0.063319' sa='0' sb='0' sd='0' mult='1' m='1'
xmnc1 d1 vbnc f1 VSS  sky130_fd_pr__nfet_01v8 w='1.7' l='1' nf='1' ad='0.493' As='0.493' pd='3.98' ps='3.98' nrd='0.170588' nrs='0.170588' sa='0' sb='0' sd='0' mult='1' m='1'
xmnc2 Z vbnc f2 VSS  sky130_fd_pr__nfet_01v8 w='1.7' l='1' nf='1' ad='0.493' As='0.493' pd='3.98' ps='3.98' nrd='0.170588' nrs='0.170588' sa='0' sb='0' sd='0' mult='1' m='1'
xmpm1 k1 d1 VDD VDD  sky130_fd_pr__pfet_01v8 w='3.33' l='2' nf='1' ad='0.9657' As='0.9657' pd='7.24' ps='7.24' nrd='0.087087' nrs='0.087087' sa='0' sb='0' sd='0' mult='1' m='1'
xmpm2 k2 d1 VDD VDD  sky130_fd_pr__pfet_01v8 w='3.33' l='2' nf='1' ad='0.9657' As='0.9657' pd='7.24' ps='7.24' nrd='0.087087' nrs='0.087087' sa='0' sb='0' sd='0' mult='1' m='1'
xmpc1 d1 vbpc k1 VDD  sky130_fd_pr__pfet_01v8 w='3.33' l='1' nf='1' ad='0.9657' As='0.9657' pd='7.24' ps='7.24' nrd='0.087087' nrs='0.087087' sa='0' sb='0' sd='0' mult='1' m='1'
xmpc2 Z vbpc k2 VDD  sky130_fd_pr__pfet_01v8 w='3.33' l='1' nf='1' ad='0.9657' As='0.9657' pd='7.24' ps='7.24' nrd='0.087087' nrs='0.087087' sa='0' sb='0' sd='0' mult='1' m='1'
xmpf x1 vbp VDD VDD  sky130_fd_pr__pfet_01v8 w='15.27' l='2' nf='1' ad='4.4283' As='4.4283' pd='31.12' ps='31.12' nrd='0.018991' nrs='0.018991' sa='0' sb='0' sd='0' mult='1' m='1'
xmnf1 x1 Z W W  sky130_fd_pr__nfet_01v8 w='8.05' l='1' nf='1' ad='2.3345' As='2.3345' pd='16.68' ps='16.68' nrd='0.036025' nrs='0.036025' sa='0' sb='0' sd='0' mult='1' m='1'
xmnf2 W g2 foot VSS  sky130_fd_pr__nfet_01v8 w='4.02' l='2' nf='1' ad='1.1658' As='1.1658' pd='8.62' ps='8.62' nrd='0.072139' nrs='0.072139' sa='0' sb='0' sd='0' mult='1' m='1'
xmnls VDD x1 g2 VSS  sky130_fd_pr__nfet_01v8 w='3.5' l='1' nf='1' ad='1.015' As='1.015' pd='7.58' ps='7.58' nrd='0.082857' nrs='0.082857' sa='0' sb='0' sd='0' mult='1' m='1'
xmnlsb g2 IBIAS VSS VSS  sky130_fd_pr__nfet_01v8 w='1.7' l='2' nf='1' ad='0.493' As='0.493' pd='3.98' ps='3.98' nrd='0.170588' nrs='0.170588' sa='0' sb='0' sd='0' mult='1' m='1'
xmncc VSS x1 VSS VSS  sky130_fd_pr__nfet_01v8 w='4' l='3.5' nf='1' ad='1.16' As='1.16' pd='8.58' ps='8.58' nrd='0.0725' nrs='0.0725' sa='0' sb='0' sd='0' mult='1' m='1'
xmnfs foot EN VSS VSS  sky130_fd_pr__nfet_01v8 w='4' l='0.15' nf='1' ad='1.16' As='1.16' pd='8.58' ps='8.58' nrd='0.0725' nrs='0.0725' sa='0' sb='0' sd='0' mult='1' m='1'
xmpfsi fsb FS VDD VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmnfsi fsb FS VSS VSS  sky130_fd_pr__nfet_01v8 w='1' l='0.15' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmnzs Z FS x1 VSS  sky130_fd_pr__nfet_01v8 w='2' l='0.15' nf='1' ad='0.58' As='0.58' pd='4.58' ps='4.58' nrd='0.145' nrs='0.145' sa='0' sb='0' sd='0' mult='1' m='1'
xmpzs Z fsb x1 VDD  sky130_fd_pr__pfet_01v8 w='2' l='0.15' nf='1' ad='0.58' As='0.58' pd='4.58' ps='4.58' nrd='0.145' nrs='0.145' sa='0' sb='0' sd='0' mult='1' m='1'
xmpfbs yb fsb VDD VDD  sky130_fd_pr__pfet_01v8 w='1' l='0.5' nf='1' ad='0.29' As='0.29' pd='2.58' ps='2.58' nrd='0.29' nrs='0.29' sa='0' sb='0' sd='0' mult='1' m='1'
xmpfb xb vbp yb VDD  sky130_fd_pr__pfet_01v8 w='7.64' l='2' nf='1' ad='2.2156' As='2.2156' pd='15.86' ps='15.86' nrd='0.037958' nrs='0.037958' sa='0' sb='0' sd='0' mult='1' m='1'
xmnf1b xb xb W W  sky130_fd_pr__nfet_01v8 w='4.03' l='1' nf='1' ad='1.1687' As='1.1687' pd='8.64' ps='8.64' nrd='0.07196' nrs='0.07196' sa='0' sb='0' sd='0' mult='1' m='1'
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
xr_0 p r_n1 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.214'
xr_1 r_n1 r_n2 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.214'
xr_2 r_n2 r_n3 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.214'
xr_3 r_n3 r_n4 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.214'
xr_4 r_n4 r_n5 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.214'
xr_5 r_n5 r_n6 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.214'
xr_6 r_n6 r_n7 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.214'
xr_7 r_n7 VCM VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='2.214'
xrdc_0 w rdc_n1 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.127'
xrdc_1 rdc_n1 rdc_n2 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.127'
xrdc_2 rdc_n2 rdc_n3 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.127'
xrdc_3 rdc_n3 rdc_n4 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.127'
xrdc_4 rdc_n4 rdc_n5 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.127'
xrdc_5 rdc_n5 rdc_n6 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.127'
xrdc_6 rdc_n6 rdc_n7 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.127'
xrdc_7 rdc_n7 rdc_n8 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.127'
xrdc_8 rdc_n8 rdc_n9 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.127'
xrdc_9 rdc_n9 rdc_n10 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.127'
xrdc_10 rdc_n10 rdc_n11 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.127'
xrdc_11 rdc_n11 rdc_n12 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.127'
xrdc_12 rdc_n12 rdc_n13 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.127'
xrdc_13 rdc_n13 rdc_n14 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.127'
xrdc_14 rdc_n14 rdc_n15 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.127'
xrdc_15 rdc_n15 X VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='198.127'
.ENDS
