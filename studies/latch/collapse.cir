Latch supply collapse from the set state

.include conditions.cir
.include latch.cir

.param delay=100n
.param fall_end={delay+fall}
.param rise_start={fall_end+dwell}
.param rise_end={rise_start+rise}
.param hold={max(10*rise, 2u)}
.csparam rise_start={rise_start}
.csparam rise_end={rise_end}
.csparam hold={hold}
.csparam tmax={resolution*min(fall/20, rise/20, 20n)}

vdd vdd 0 pwl(0 {supply} {delay} {supply} {fall_end} {bottom} {rise_start} {bottom} {rise_end} {supply})
vss vss 0 0
xlatch vdd vss out va latch
* Extra OUT load for the load study, zero otherwise
cload out vss {load}
bdifference difference 0 v=v(out)-v(va)
.ic v(out)={supply} v(va)=0

.control
set num_threads=1
let tstop = rise_end + hold
stop after 1000000
tran $&tmax $&tstop 0 $&tmax

meas tran out_bottom find v(out) at=$&rise_start
meas tran va_bottom find v(va) at=$&rise_start
meas tran margin min v(difference) from=$&rise_start to=$&tstop
let last = length(time) - 1
let steps = length(time)
let time_end = time[last]
let out_start = v(out)[0]
let va_start = v(va)[0]
let out_end = v(out)[last]
let va_end = v(va)[last]
echo RESULT tstop=$&tstop time_end=$&time_end steps=$&steps out_start=$&out_start va_start=$&va_start out_bottom=$&out_bottom va_bottom=$&va_bottom out_end=$&out_end va_end=$&va_end margin=$&margin
.endc

.end
