* vdba for sky130, written by lougyr through Hdl21 7.0.0 from lougyr/circuits with the sizes of lougyr/sizing.py, size report 7fa1b90c3ac24e31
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
