keep_bit trip: log bisection of the ringing amplitude that sets the bit, per polarity

* The bit under test, with VDDK on VDD.
xbit ring ring 0 rst q keep_bit

* Reference stimulus in series with VDD: eq. (1), f = 50 MHz, Q = 6.
.param va = 1
.param ring_start = 3u
vring ring 0 sin({vdd} {va} 50meg {ring_start} 2.62e7)

* RST high from t = 0 and released 2 us before the ring; a 1 us clearing pulse after the late read.
vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 18.5u 0 18.51u {vdd} 19.5u {vdd} 19.51u 0)

* Step marks over the first two periods of the ring (38.4 ns), where a bit inside the
* bracket sets. PSP gives ngspice no useful truncation error, so the step is forced by
* breakpoints, one every 0.8 ns with four steps between two. The rest runs at tmax 500 ns.
vmark mark 0 pulse(0 1 {ring_start} 0.8n 0.8n 0.8n 3.2n 12)
rmark mark 0 1meg

* the latch study's tolerances: the default gmin passes more current than the latch at -40 C
.option gmin=1e-15 abstol=1e-16

.csparam supply = {vdd}
.include $ROOT/benches/bit_typical.sp

.control
set num_threads=1

* reads: the ring start (clear), 15 us after it, and 2 us after the clearing pulse (clear)
let bisection_steps = 7
let set_level = 0.8 * supply
let clear_level = 0.2 * supply
let codes_wrong = 0
let transients = 0
let time_points = 0
save v(q)

foreach sign 1 -1
  if $sign > 0
    let typical = trip_pos_typical
  else
    let typical = trip_neg_typical
  end
  let lo = 0.6 * typical
  let hi = 1.6 * typical
  let sets = 0
  let clears = 0
  let outside = 0
  let step = 0
  while step < bisection_steps + 1
    * the last pass simulates a bracket end, only when every bisection step went one way
    if step < bisection_steps
      let amplitude = sqrt(lo * hi)
    else
      if sets eq bisection_steps
        let amplitude = lo
      else
        if clears eq bisection_steps
          let amplitude = hi
        else
          break
        end
      end
    end
    let va_now = $sign * amplitude
    alterparam va = $&va_now
    reset
    tran 0.1n 21.5u 0 500n
    let transients = transients + 1
    meas tran q_start find v(q) at=3u
    meas tran q_late find v(q) at=18u
    meas tran q_final find v(q) at=21.5u
    * back to the constant plot, where the search's vectors live
    set run_plot = $curplot
    setplot const
    let q_start = {$run_plot}.q_start
    let q_late = {$run_plot}.q_late
    let q_final = {$run_plot}.q_final
    let time_points = time_points + length({$run_plot}.time)
    destroy $run_plot
    if q_start gt clear_level
      let codes_wrong = codes_wrong + 1
    end
    if q_final gt clear_level
      let codes_wrong = codes_wrong + 1
    end
    let is_set = 0
    if q_late gt set_level
      let is_set = 1
    else
      if q_late gt clear_level
        let codes_wrong = codes_wrong + 1
      end
    end
    if step < bisection_steps
      if is_set eq 1
        let hi = amplitude
        let sets = sets + 1
      else
        let lo = amplitude
        let clears = clears + 1
      end
    else
      if sets eq bisection_steps
        if is_set eq 1
          let outside = -1
        end
      else
        if is_set eq 0
          let outside = 1
        end
      end
    end
    let step = step + 1
  end
  * a bit set at the lower end prints half that end, a bit clear at the upper end twice it
  let trip = sqrt(lo * hi)
  if outside eq -1
    let trip = lo / 2
    let lo = trip
    let hi = trip
  end
  if outside eq 1
    let trip = hi * 2
    let lo = trip
    let hi = trip
  end
  let dev = 100 * (trip / typical - 1)
  if $sign > 0
    let trip_pos = trip
    let trip_pos_lo = lo
    let trip_pos_hi = hi
    let trip_pos_dev = dev
  else
    let trip_neg = trip
    let trip_neg_lo = lo
    let trip_neg_hi = hi
    let trip_neg_dev = dev
  end
end

echo trip_pos = $&trip_pos
echo trip_pos_lo = $&trip_pos_lo
echo trip_pos_hi = $&trip_pos_hi
echo trip_pos_dev = $&trip_pos_dev
echo trip_neg = $&trip_neg
echo trip_neg_lo = $&trip_neg_lo
echo trip_neg_hi = $&trip_neg_hi
echo trip_neg_dev = $&trip_neg_dev
echo codes_wrong = $&codes_wrong
echo transients = $&transients
echo time_points = $&time_points
quit
.endc
.end
