* Typical trips of keep_bit at tt, |Va| in V, read by benches/bit_trip.sp.
* Centres of the bench's own tt run on the extracted bit (studies/bit/README.md, run typical).
.csparam trip_pos_typical = 1.1985
.csparam trip_neg_typical = 1.5499
