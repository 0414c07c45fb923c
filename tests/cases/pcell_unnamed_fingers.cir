* Test case in the form of the kit LVS deck's extracted netlists: --no_simplify
* Two MOS that differ only in an unnamed drain net, one of them in two fingers

.SUBCKT pc_pair
X$1 S G B pc_pair_array
.ENDS pc_pair

.SUBCKT pc_pair_array S G B
M$1 \$6 G S B sg13_hv_nmos L=0.45u W=1u AS=0.34p AD=0.19p PS=2.68u PD=1.38u
+ rfmode=0
M$2 S G \$6 B sg13_hv_nmos L=0.45u W=1u AS=0.19p AD=0.34p PS=1.38u PD=2.68u
+ rfmode=0
M$3 \$7 G S B sg13_hv_nmos L=0.45u W=3u AS=0.9p AD=0.9p PS=6.6u PD=6.6u
+ rfmode=0
.ENDS pc_pair_array
