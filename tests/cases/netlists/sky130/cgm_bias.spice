* cgm_bias for sky130, written by lougyr through Hdl21 7.0.0 from lougyr/circuits with the sizes of lougyr/sizing.py, size report 7fa1b90c3ac24e31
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
