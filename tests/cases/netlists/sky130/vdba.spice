* vdba for sky130, written by lougyr through Hdl21 7.0.0 from lougyr/circuits with the sizes of lougyr/sizing.py, size report 57830b42e4d556c0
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
