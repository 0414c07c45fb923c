* Latch pair INV2 and INV3 of keep_bit

.param inv2_pmos_w=1u inv2_pmos_l=0.4u inv2_pmos_ng=1
.param inv2_nmos_w=0.3u inv2_nmos_l=1.5u inv2_nmos_ng=1
.param inv3_pmos_w=0.3u inv3_pmos_l=3u inv3_pmos_ng=1
.param inv3_nmos_w=1u inv3_nmos_l=0.45u inv3_nmos_ng=1

.subckt latch vdd vss out va
xinv2_pmos out va vdd vdd sg13_hv_pmos w={inv2_pmos_w} l={inv2_pmos_l} ng={inv2_pmos_ng}
xinv2_nmos out va vss vss sg13_hv_nmos w={inv2_nmos_w} l={inv2_nmos_l} ng={inv2_nmos_ng}
xinv3_pmos va out vdd vdd sg13_hv_pmos w={inv3_pmos_w} l={inv3_pmos_l} ng={inv3_pmos_ng}
xinv3_nmos va out vss vss sg13_hv_nmos w={inv3_nmos_w} l={inv3_nmos_l} ng={inv3_nmos_ng}
.ends latch
