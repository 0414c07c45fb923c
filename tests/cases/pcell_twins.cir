* Test case in the form of the kit LVS deck's extracted netlists: twins

.SUBCKT twin1_R1
R$1 \$1 \$2 \$3 rppd w=0.5u l=2u ps=0u b=0 m=1
.ENDS twin1_R1

.SUBCKT twin2_C1
C$1 \$3 \$2 cap_cmim w=5u l=4u A=20p P=18u m=1
.ENDS twin2_C1

.SUBCKT twin3_X1_M1
M$1 \$1 \$6 \$2 \$4 sg13_hv_nmos L=0.45u W=1u AS=0.34p AD=0.19p PS=2.68u
+ PD=1.38u rfmode=0
M$2 \$2 \$7 \$3 \$4 sg13_hv_nmos L=0.45u W=1u AS=0.19p AD=0.34p PS=1.38u
+ PD=2.68u rfmode=0
.ENDS twin3_X1_M1

.SUBCKT twin4_X1_DUMMYL \$3
M$1 \$1 \$5 \$2 \$3 sg13_hv_nmos L=0.45u W=1u AS=0.34p AD=0.34p PS=2.68u
+ PD=2.68u rfmode=0
.ENDS twin4_X1_DUMMYL

.SUBCKT twin5_X1_DUMMYR \$3
M$1 \$1 \$5 \$2 \$3 sg13_hv_nmos L=0.45u W=1u AS=0.34p AD=0.34p PS=2.68u
+ PD=2.68u rfmode=0
.ENDS twin5_X1_DUMMYR
