* centring cell for sky130, written by lougyr through Hdl21 7.0.0 from lougyr/centre.py with the sizes of lougyr/sizing.py, size report 57830b42e4d556c0
.SUBCKT centring A1 A2 CT R1 R2 VDD VSS
xmp1_0 A1 A1 VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp1_1 A1 A1 VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp1_2 A1 A1 VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp1_3 A1 A1 VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_0 A2 A2 VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_1 A2 A2 VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_2 A2 A2 VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_3 A2 A2 VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_4 A2 A2 VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_5 A2 A2 VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_6 A2 A2 VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_7 A2 A2 VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_8 A2 A2 VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_9 A2 A2 VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_10 A2 A2 VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_11 A2 A2 VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_12 A2 A2 VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_13 A2 A2 VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_14 A2 A2 VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xmp2_15 A2 A2 VDD VDD  sky130_fd_pr__pfet_01v8 w='1.65' l='2' nf='1' ad='0.4785' As='0.4785' pd='3.88' ps='3.88' nrd='0.175758' nrs='0.175758' sa='0' sb='0' sd='0' mult='1' m='1'
xcu CT VSS  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'
xr1 R1 VSS VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='1.561'
xr2 R2 VSS VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='6.244'
.ENDS
