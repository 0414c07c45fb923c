keep filter ratios: ak of each extracted filter loaded by an extracted keep_bit, by AC at the ring frequency

* Filter k from VDD to VDDKk, and bit k on it.
xfilter1 vdd vddk1 0 keep_filter1
xbit1 vddk1 vdd 0 rst q1 keep_bit
xfilter2 vdd vddk2 0 keep_filter2
xbit2 vddk2 vdd 0 rst q2 keep_bit
xfilter3 vdd vddk3 0 keep_filter3
xbit3 vddk3 vdd 0 rst q3 keep_bit
xfilter4 vdd vddk4 0 keep_filter4
xbit4 vddk4 vdd 0 rst q4 keep_bit

* the same filters unloaded, for the bit's share of the load
xalone1 vdd alone1 0 keep_filter1
xalone2 vdd alone2 0 keep_filter2
xalone3 vdd alone3 0 keep_filter3
xalone4 vdd alone4 0 keep_filter4

vdd vdd 0 dc {vdd} ac 1

* RST as keep_startup gives it at power-up: the supply step lifts it to VDD through CKICK,
* and it falls back to 0 V through RKICK (1 us), so every latch is cleared and then left alone.
* KICK carries no AC, so RST is AC ground behind 10 pF.
vkick kick 0 dc {vdd}
ckick kick rst 10p
rkick rst 0 100k

* the latch study's tolerances, as in the trip bench; Gear integration, because with the
* trapezoidal rule the last point of the operating-point transient still rang at ss_cold_high
.option gmin=1e-15 abstol=1e-16 method=gear

.csparam supply = {vdd}

.control
set num_threads=1

* A plain operating point holds each latch at its balance point, and with RST high it does not
* converge. The operating point is therefore a transient of 20 us from 0 V with every source at
* its final value (ngspice's optran, no Newton attempts first), long after RST has fallen.
optran 0 0 0 100n 20u 0

* state of each bit at the AC point: VDDK on VDD, no current and the latch clear
op
let drop1_mv = 1000 * (v(vdd) - v(vddk1))
let drop2_mv = 1000 * (v(vdd) - v(vddk2))
let drop3_mv = 1000 * (v(vdd) - v(vddk3))
let drop4_mv = 1000 * (v(vdd) - v(vddk4))
let idd_na = -1e9 * i(vdd)
let rst_v = v(rst)
let set1 = v(q1) gt 0.5 * supply
let set2 = v(q2) gt 0.5 * supply
let set3 = v(q3) gt 0.5 * supply
let set4 = v(q4) gt 0.5 * supply
let bits_set = set1 + set2 + set3 + set4
print drop1_mv drop2_mv drop3_mv drop4_mv idd_na rst_v
print set1 set2 set3 set4 bits_set

* ladder ak = 0.9 / 1.65^(k - 1); VDDK per volt on VDD at 50 MHz, where RFk carries
* about 1 % of the current and the low-pass branch moves the magnitude by under 0.03 %
ac lin 1 50meg 50meg
let a1 = mag(v(vddk1))
let a2 = mag(v(vddk2))
let a3 = mag(v(vddk3))
let a4 = mag(v(vddk4))
let a1_dev = 100 * (a1 / 0.9 - 1)
let a2_dev = 100 * (a2 / (0.9 / 1.65) - 1)
let a3_dev = 100 * (a3 / (0.9 / 1.65^2) - 1)
let a4_dev = 100 * (a4 / (0.9 / 1.65^3) - 1)
* per cent by which the bit lowers ak
let bit_load1 = 100 * (mag(v(alone1)) / a1 - 1)
let bit_load2 = 100 * (mag(v(alone2)) / a2 - 1)
let bit_load3 = 100 * (mag(v(alone3)) / a3 - 1)
let bit_load4 = 100 * (mag(v(alone4)) / a4 - 1)
let ratio21 = a1 / a2
let ratio32 = a2 / a3
let ratio43 = a3 / a4
print a1 a2 a3 a4
print a1_dev a2_dev a3_dev a4_dev
print bit_load1 bit_load2 bit_load3 bit_load4
print ratio21 ratio32 ratio43
.endc
.end
