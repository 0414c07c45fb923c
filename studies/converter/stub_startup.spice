* Stand-in for keep_startup in the cost study's diagnostic: RST follows CLEAR through an ideal
* controlled source. Hand-written; it only shows what the start-up cell costs a transient and is
* never a cell to sign off.
.subckt keep_startup VDD VSS CLEAR RST
erst RST VSS CLEAR VSS 1
.ends keep_startup
