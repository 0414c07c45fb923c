* Test case in the form of the kit LVS deck's extracted netlists: ends part way through a line, as a truncated file would

.SUBCKT pc_demo
X$1 S D G B B B pc_array
R$1 P N B rppd w=0.5u l=2u ps=0u b=0 m=1
C$1 P N cap_cmim w=5u l=4u A=20p P=18u m=1
.ENDS pc_demo

.SUBCKT pc_array S D G B B$1 \$6
M$1 B$1 B$1 B$1 \$6 sg13_hv_nmos L=0.45u W=1u AS=0.34p AD=0.34p PS=2.68u
+ PD=2.68u rfmode=0
M$2 S G D \$6 sg13_hv_nmos L=0.4
