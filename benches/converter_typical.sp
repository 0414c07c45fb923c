* Typical thresholds of keep_converter at tt, |Va| in V, read by benches/thresholds.sp and the datasheet.
* Centres of the bench's own tt run on the extracted converter (the design, section Converter, run thresholds_tt).
.csparam bit1_pos_typical = 1.34956
.csparam bit2_pos_typical = 2.21738
.csparam bit3_pos_typical = 3.64108
.csparam bit4_pos_typical = 5.95957
.csparam bit1_neg_typical = 1.74863
.csparam bit2_neg_typical = 2.9057
.csparam bit3_neg_typical = 4.79634
.csparam bit4_neg_typical = 8.01581
