* cgm_bias for sky130, written by lougyr through Hdl21 7.0.0 from lougyr/circuits with the sizes of lougyr/sizing.py, size report 57830b42e4d556c0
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
