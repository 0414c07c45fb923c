Latch power-up from 0 V

.include conditions.cir
.include latch.cir

.param hold={max(0.2*ramp, 1u)}
.csparam supply={supply}
.csparam ramp={ramp}
.csparam hold={hold}
.csparam tmax={resolution*min(ramp/200, 20n)}

vdd vdd 0 pwl(0 0 {ramp} {supply})
vss vss 0 0
xlatch vdd vss out va latch
* Extra OUT load for the load study, zero otherwise
cload out vss {load}
bdifference difference 0 v=v(out)-v(va)
.ic v(out)=0 v(va)=0

.control
set num_threads=1
let tstop = ramp + hold
stop after 1000000
tran $&tmax $&tstop 0 $&tmax

meas tran out_ramp find v(out) at=$&ramp
meas tran va_ramp find v(va) at=$&ramp
meas tran vdd_resolved find v(vdd) when v(difference)=0.5 cross=1
meas tran margin min v(difference)
let last = length(time) - 1
let steps = length(time)
let time_end = time[last]
let out_start = v(out)[0]
let va_start = v(va)[0]
let out_end = v(out)[last]
let va_end = v(va)[last]
echo RESULT tstop=$&tstop time_end=$&time_end steps=$&steps out_start=$&out_start va_start=$&va_start out_ramp=$&out_ramp va_ramp=$&va_ramp out_end=$&out_end va_end=$&va_end margin=$&margin vdd_resolved=$&vdd_resolved
.endc

.end
