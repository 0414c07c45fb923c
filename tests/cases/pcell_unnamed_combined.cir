* Test case in the form of the kit LVS deck's extracted netlists: default simplification
* The same layout as pcell_unnamed_fingers.cir, its unnamed nets numbered the other way round

.SUBCKT pc_pair
X$1 S G B pc_pair_array
.ENDS pc_pair

.SUBCKT pc_pair_array S G B
M$1 \$7 G S B sg13_hv_nmos L=0.45u W=2u AS=0.53p AD=0.53p PS=4.06u PD=4.06u
+ rfmode=0
M$3 \$6 G S B sg13_hv_nmos L=0.45u W=3u AS=0.9p AD=0.9p PS=6.6u PD=6.6u
+ rfmode=0
.ENDS pc_pair_array
