Latch supply step

.include conditions.cir
.include latch.cir

.param delay=1u
.param high_start={delay+edge}
.param high_end={high_start+dwell}
.param back_end={high_end+edge}
.param stepped={supply*(1+step)}
.csparam back_end={back_end}
.csparam tmax={resolution*min(edge/50, 20n)}

vdd vdd 0 pwl(0 {supply} {delay} {supply} {high_start} {stepped} {high_end} {stepped} {back_end} {supply})
vss vss 0 0
xlatch vdd vss out va latch
.ic v(out)={out_initial} v(va)={va_initial}

.control
set num_threads=1
let tstop = back_end + 5u
stop after 1000000
tran $&tmax $&tstop 0 $&tmax

meas tran out_min min v(out)
meas tran out_max max v(out)
meas tran va_min min v(va)
meas tran va_max max v(va)
let last = length(time) - 1
let steps = length(time)
let time_end = time[last]
let out_start = v(out)[0]
let va_start = v(va)[0]
let out_end = v(out)[last]
let va_end = v(va)[last]
echo RESULT tstop=$&tstop time_end=$&time_end steps=$&steps out_start=$&out_start va_start=$&va_start out_end=$&out_end va_end=$&va_end out_min=$&out_min out_max=$&out_max va_min=$&va_min va_max=$&va_max
.endc

.end
