* an ideal tank at 1 MHz and Q = 2 in place of gyrator_bpf, for the thd bench's own floor
.subckt gyrator x vss
l1 x vss 10u
c1 x vss 2.533029591n
rw x w 1
.ends gyrator
.subckt gyrator_bpf in out vcm en vdd vss
rf in out 125.6637061
xgyrator out vss gyrator
.ends gyrator_bpf
