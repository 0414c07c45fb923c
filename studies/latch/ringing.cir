Latch under supply ringing

.include conditions.cir
.include latch.cir

.param delay=100n
.param frequency=50meg
.param damping=2.62e7
.csparam tmax={resolution*0.1n}

vdd vdd 0 sin({supply} {amplitude} {frequency} {delay} {damping})
vss vss 0 0
xlatch vdd vss out va latch
* Extra OUT load for the load study, zero otherwise
cload out vss {load}
.ic v(out)={out_initial} v(va)={va_initial}

.control
set num_threads=1
let tstop = 1.1u
stop after 1000000
tran $&tmax $&tstop 0 $&tmax

meas tran vdd_max max v(vdd)
meas tran vdd_min min v(vdd)
let last = length(time) - 1
let steps = length(time)
let time_end = time[last]
let out_start = v(out)[0]
let va_start = v(va)[0]
let out_end = v(out)[last]
let va_end = v(va)[last]
echo RESULT tstop=$&tstop time_end=$&time_end steps=$&steps out_start=$&out_start va_start=$&va_start out_end=$&out_end va_end=$&va_end vdd_max=$&vdd_max vdd_min=$&vdd_min
.endc

.end
