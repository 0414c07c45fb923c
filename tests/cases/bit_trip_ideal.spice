* Ideal stand-in for keep_bit, for the tests of benches/bit_trip.sp. It sets while VDDK
* rises more than level above the supply, holds, and clears while RST is high.
.subckt keep_bit vddk vdd vss rst q params: level=1 clear_at=1.65 gain=1
bsupply high vss v={vdd}
bdifference rise vss v=v(vddk)-{vdd}
sset high state rise vss setting
shold high state state vss holding
sclear state vss rst vss clearing
cstate state vss 1p
eq q vss state vss {gain}
.model setting sw vt={level} vh=0 ron=1 roff=1e12
.model holding sw vt={vdd/2} vh=0 ron=1k roff=1e12
.model clearing sw vt={clear_at} vh=0 ron=1 roff=1e12
.ends
