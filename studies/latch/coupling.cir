Latch capacitive coupling to VDD at VDD = 0

.include conditions.cir
.include latch.cir

vdd vdd 0 dc 0 ac 1
vss vss 0 0
xlatch vdd vss out va latch

.control
set num_threads=1
op
ac lin 1 10meg 10meg
let out_share = mag(v(out))
let va_share = mag(v(va))
echo RESULT out_share=$&out_share va_share=$&va_share
.endc

.end
