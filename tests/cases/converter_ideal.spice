* Ideal stand-in for keep_converter, for the tests of benches/thresholds.sp. Bit k sets while
* VDD rises more than level / ak above the supply, holds, and clears while CLEAR is high.
.subckt keep_converter vdd vss clear out1 out2 out3 out4 params: level=1 clear_at=1.65 gain=1
+ a1=0.9 a2=0.54545 a3=0.33058 a4=0.20035
xbit1 vdd vss clear out1 ideal_bit params: level={level} attenuation={a1} clear_at={clear_at} gain={gain}
xbit2 vdd vss clear out2 ideal_bit params: level={level} attenuation={a2} clear_at={clear_at} gain={gain}
xbit3 vdd vss clear out3 ideal_bit params: level={level} attenuation={a3} clear_at={clear_at} gain={gain}
xbit4 vdd vss clear out4 ideal_bit params: level={level} attenuation={a4} clear_at={clear_at} gain={gain}
.ends

.subckt ideal_bit vdd vss clear out params: level=1 attenuation=1 clear_at=1.65 gain=1
bsupply high vss v={vdd}
bdifference rise vss v={attenuation}*(v(vdd)-{vdd})
sset high state rise vss setting
shold high state state vss holding
sclear state vss clear vss clearing
cstate state vss 1p
eq out vss state vss {gain}
.model setting sw vt={level} vh=0 ron=1 roff=1e12
.model holding sw vt={vdd/2} vh=0 ron=1k roff=1e12
.model clearing sw vt={clear_at} vh=0 ron=1 roff=1e12
.ends
