* Test case in the form of the kit LVS deck's extracted netlists: --no_simplify
* A chain of four segments whose ends come out in either order, and three units in parallel.

.SUBCKT pc_chain
X$1 VSS A B pc_chain_r
X$2 VSS B pc_chain_c
.ENDS pc_chain

.SUBCKT pc_chain_c MINUS PLUS
C$1 PLUS MINUS cap_cmim w=6u l=5u A=30p P=22u m=1
C$2 PLUS MINUS cap_cmim w=6u l=5u A=30p P=22u m=1
C$3 PLUS MINUS cap_cmim w=6u l=5u A=30p P=22u m=1
.ENDS pc_chain_c

.SUBCKT pc_chain_r \$1 A B
R$1 \$9 \$3 \$1 rppd w=0.5u l=10u ps=0u b=0 m=1
R$2 A \$8 \$1 rppd w=0.5u l=10u ps=0u b=0 m=1
R$3 B \$9 \$1 rppd w=0.5u l=10u ps=0u b=0 m=1
R$4 \$3 \$8 \$1 rppd w=0.5u l=10u ps=0u b=0 m=1
.ENDS pc_chain_r
