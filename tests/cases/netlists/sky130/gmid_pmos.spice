* gm/ID sweep cell of sky130_fd_pr__pfet_01v8 for sky130, written by lougyr through Hdl21 7.0.0 from lougyr/gmid.py with the sizes of lougyr/sizing.py, size report 57830b42e4d556c0
.SUBCKT gmid_sky130_pmos vss d0 g0 d1 g1 d2 g2 d3 g3 d4 g4 d5 g5
xm0 d0 g0 vss vss  sky130_fd_pr__pfet_01v8 w='5' l='0.15' nf='1' ad='1.45' As='1.45' pd='10.58' ps='10.58' nrd='0.058' nrs='0.058' sa='0' sb='0' sd='0' mult='1' m='1'
xm1 d1 g1 vss vss  sky130_fd_pr__pfet_01v8 w='5' l='0.5' nf='1' ad='1.45' As='1.45' pd='10.58' ps='10.58' nrd='0.058' nrs='0.058' sa='0' sb='0' sd='0' mult='1' m='1'
xm2 d2 g2 vss vss  sky130_fd_pr__pfet_01v8 w='5' l='1' nf='1' ad='1.45' As='1.45' pd='10.58' ps='10.58' nrd='0.058' nrs='0.058' sa='0' sb='0' sd='0' mult='1' m='1'
xm3 d3 g3 vss vss  sky130_fd_pr__pfet_01v8 w='5' l='2' nf='1' ad='1.45' As='1.45' pd='10.58' ps='10.58' nrd='0.058' nrs='0.058' sa='0' sb='0' sd='0' mult='1' m='1'
xm4 d4 g4 vss vss  sky130_fd_pr__pfet_01v8 w='5' l='4' nf='1' ad='1.45' As='1.45' pd='10.58' ps='10.58' nrd='0.058' nrs='0.058' sa='0' sb='0' sd='0' mult='1' m='1'
xm5 d5 g5 vss vss  sky130_fd_pr__pfet_01v8 w='5' l='8' nf='1' ad='1.45' As='1.45' pd='10.58' ps='10.58' nrd='0.058' nrs='0.058' sa='0' sb='0' sd='0' mult='1' m='1'
.ENDS
