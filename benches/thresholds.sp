keep_converter thresholds: per polarity, each bit's ringing amplitude bisected in log steps, and the codes read between

* The converter, each OUT loaded as the pin allows.
xdut vdd 0 clear out1 out2 out3 out4 keep_converter
cout1 out1 0 100f
cout2 out2 0 100f
cout3 out3 0 100f
cout4 out4 0 100f

* Reference stimulus in series with VDD: eq. (1), f = 50 MHz, Q = 6, from 3 us. The control
* block sets the amplitude with alter.
vsup sup 0 dc {vdd}
vring vdd sup sin(0 1 50meg 3u 2.62e7)

* CLEAR high from t = 0 and released 2 us before the ring; a 1 us pulse after the late read
vclear clear 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 19u 0 19.005u {vdd} 20u {vdd} 20.005u 0)

* Step trains. The start-up cell's RST edges follow CLEAR's by 0.1 to 0.4 us, and a coarse step
* across them stops ngspice with 'timestep too small', so each CLEAR edge gets 800 ns of pulses
* with 50 ns edges and tops (steps of about 20 ns). The first two ring periods get marks every
* 0.8 ns (steps of 0.2 ns). The quiet stretches run at tmax 500 ns.
vmrelease mrelease 0 pulse(0 1 1u 50n 50n 50n 200n 4)
rmrelease mrelease 0 1meg
vmpulse mpulse 0 pulse(0 1 19u 50n 50n 50n 200n 4)
rmpulse mpulse 0 1meg
vmend mend 0 pulse(0 1 20u 50n 50n 50n 200n 4)
rmend mend 0 1meg
vmring mring 0 pulse(0 1 3u 0.8n 0.8n 0.8n 3.2n 12)
rmring mring 0 1meg

* Guesses for the operating point with CLEAR high: the start-up cell settled (reference running,
* supply good, hold over, RST high from CLEAR) and every latch clear. From ngspice's own start
* the latches and the reference's loop need gmin stepping or worse. The reference's nodes take
* their -40 C values, from which Newton converges directly at all five corners; from the 27 C
* values it needs gmin stepping at -40 C, and at ss_cold_high it lands with the hold still running.
.nodeset v(xdut.xsu.vdds)={vdd} v(xdut.xsu.pg)={vdd} v(xdut.xsu.td)={vdd} v(xdut.xsu.m)={vdd}
.nodeset v(xdut.xsu.clr)={vdd} v(xdut.xsu.cf)={vdd} v(xdut.rst)={vdd}
.nodeset v(xdut.xsu.su)=0 v(xdut.xsu.pgb)=0 v(xdut.xsu.tr)=0 v(xdut.xsu.vt)=0 v(xdut.xsu.tdb)=0
.nodeset v(xdut.xsu.cfb)=0 v(xdut.xsu.x2)=0
.nodeset v(xdut.xsu.x)=0.67 v(xdut.xsu.y)={vdd-0.87} v(xdut.xsu.rs)={vdd-0.15} v(xdut.xsu.a)={vdd-1.04}
.nodeset v(xdut.xsu.det)={vdd-1.04}
.nodeset v(xdut.xb1.vx)={vdd} v(xdut.xb1.va)={vdd} v(xdut.xb1.outb)={vdd}
.nodeset v(xdut.xb1.vg)=0 v(xdut.xb1.out)=0 v(out1)=0
.nodeset v(xdut.xb2.vx)={vdd} v(xdut.xb2.va)={vdd} v(xdut.xb2.outb)={vdd}
.nodeset v(xdut.xb2.vg)=0 v(xdut.xb2.out)=0 v(out2)=0
.nodeset v(xdut.xb3.vx)={vdd} v(xdut.xb3.va)={vdd} v(xdut.xb3.outb)={vdd}
.nodeset v(xdut.xb3.vg)=0 v(xdut.xb3.out)=0 v(out3)=0
.nodeset v(xdut.xb4.vx)={vdd} v(xdut.xb4.va)={vdd} v(xdut.xb4.outb)={vdd}
.nodeset v(xdut.xb4.vg)=0 v(xdut.xb4.out)=0 v(out4)=0

* abstol at 1 pA: at 10 fA every operating-point fallback fails on this deck (studies/converter).
* KLU keeps the pivots of a transient's first step, whose size follows the print step. A print
* step of 500 ns gives pivots that suit the quiet stretches; at 0.1 ns the extracted converter
* needs about 25 times the Newton iterations there. trtol at 20 coarsens only the ring's tail,
* after the marks, where no bit decides.
.option gmin=1e-15 abstol=1e-12 klu trtol=20

.csparam supply = {vdd}
.include $ROOT/benches/converter_typical.sp

.control
set num_threads=1

let bisection_steps = 7
let set_level = 0.8 * supply
let clear_level = 0.2 * supply
let typical_pos = vector(4)
let typical_neg = vector(4)
let typical_pos[0] = bit1_pos_typical
let typical_pos[1] = bit2_pos_typical
let typical_pos[2] = bit3_pos_typical
let typical_pos[3] = bit4_pos_typical
let typical_neg[0] = bit1_neg_typical
let typical_neg[1] = bit2_neg_typical
let typical_neg[2] = bit3_neg_typical
let typical_neg[3] = bit4_neg_typical

* bisected trips and the ends of their last intervals, by bit
let trip_pos = vector(4)
let trip_neg = vector(4)
let lo_pos = vector(4)
let hi_pos = vector(4)
let lo_neg = vector(4)
let hi_neg = vector(4)
let code_lo_pos = vector(4)
let code_hi_pos = vector(4)
let code_lo_neg = vector(4)
let code_hi_neg = vector(4)

* every transient's signed amplitude and its reads, four bits a transient: the ring start,
* 15 us after it, and 2 us after the closing CLEAR pulse
let most = 64
let record_va = vector(most)
let record_start = vector(4 * most)
let record_late = vector(4 * most)
let record_final = vector(4 * most)
let transients = 0
let time_points = 0
save v(out1) v(out2) v(out3) v(out4)

foreach sign 1 -1
  let bit = 0
  while bit < 4
    if $sign > 0
      let typical = typical_pos[bit]
    else
      let typical = typical_neg[bit]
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
      alter @vring[sin] = [ 0 $&va_now 50meg 3u 2.62e7 ]

      tran 500n 22.5u 0 500n
      meas tran start1 find v(out1) at=3u
      meas tran start2 find v(out2) at=3u
      meas tran start3 find v(out3) at=3u
      meas tran start4 find v(out4) at=3u
      meas tran late1 find v(out1) at=18u
      meas tran late2 find v(out2) at=18u
      meas tran late3 find v(out3) at=18u
      meas tran late4 find v(out4) at=18u
      meas tran final1 find v(out1) at=22u
      meas tran final2 find v(out2) at=22u
      meas tran final3 find v(out3) at=22u
      meas tran final4 find v(out4) at=22u
      * back to the constant plot, where the search's vectors live
      set run_plot = $curplot
      setplot const
      let n = transients
      let record_va[n] = va_now
      let record_start[4 * n] = {$run_plot}.start1
      let record_start[4 * n + 1] = {$run_plot}.start2
      let record_start[4 * n + 2] = {$run_plot}.start3
      let record_start[4 * n + 3] = {$run_plot}.start4
      let record_late[4 * n] = {$run_plot}.late1
      let record_late[4 * n + 1] = {$run_plot}.late2
      let record_late[4 * n + 2] = {$run_plot}.late3
      let record_late[4 * n + 3] = {$run_plot}.late4
      let record_final[4 * n] = {$run_plot}.final1
      let record_final[4 * n + 1] = {$run_plot}.final2
      let record_final[4 * n + 2] = {$run_plot}.final3
      let record_final[4 * n + 3] = {$run_plot}.final4
      let time_points = time_points + length({$run_plot}.time)
      destroy $run_plot
      let transients = transients + 1

      * this bit's late read moves the bracket
      let is_set = 0
      if record_late[4 * n + bit] gt set_level
        let is_set = 1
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

    * A bit set at the lower end prints half that end, a bit clear at the upper end twice it.
    * Its codes are then compared only below the lowest amplitude that set it or above the
    * highest that left it clear.
    let trip = sqrt(lo * hi)
    let code_lo = lo
    let code_hi = hi
    if outside eq -1
      let code_lo = 0
      let code_hi = lo
      let trip = lo / 2
      let lo = trip
      let hi = trip
    end
    if outside eq 1
      let code_lo = hi
      let code_hi = 1e30
      let trip = hi * 2
      let lo = trip
      let hi = trip
    end
    if $sign > 0
      let trip_pos[bit] = trip
      let lo_pos[bit] = lo
      let hi_pos[bit] = hi
      let code_lo_pos[bit] = code_lo
      let code_hi_pos[bit] = code_hi
    else
      let trip_neg[bit] = trip
      let lo_neg[bit] = lo
      let hi_neg[bit] = hi
      let code_lo_neg[bit] = code_lo
      let code_hi_neg[bit] = code_hi
    end
    let bit = bit + 1
  end
end

* Codes against this run's thresholds, bit by bit: clear at the ring start and after the closing
* pulse; 15 us after the ring, clear at or below a bit's last interval and set at or above it.
* A bit whose last interval holds the amplitude is not compared.
let codes_wrong = 0
let n = 0
while n < transients
  let size = abs(record_va[n])
  let bit = 0
  while bit < 4
    let index = 4 * n + bit
    if record_start[index] gt clear_level
      let codes_wrong = codes_wrong + 1
    end
    if record_final[index] gt clear_level
      let codes_wrong = codes_wrong + 1
    end
    if record_va[n] > 0
      let lo = code_lo_pos[bit]
      let hi = code_hi_pos[bit]
    else
      let lo = code_lo_neg[bit]
      let hi = code_hi_neg[bit]
    end
    if size le lo
      if record_late[index] gt clear_level
        let codes_wrong = codes_wrong + 1
      end
    end
    if size ge hi
      if record_late[index] lt set_level
        let codes_wrong = codes_wrong + 1
      end
    end
    let bit = bit + 1
  end
  let n = n + 1
end

let bit1_pos = trip_pos[0]
let bit2_pos = trip_pos[1]
let bit3_pos = trip_pos[2]
let bit4_pos = trip_pos[3]
let bit1_neg = trip_neg[0]
let bit2_neg = trip_neg[1]
let bit3_neg = trip_neg[2]
let bit4_neg = trip_neg[3]
let bit1_pos_lo = lo_pos[0]
let bit2_pos_lo = lo_pos[1]
let bit3_pos_lo = lo_pos[2]
let bit4_pos_lo = lo_pos[3]
let bit1_pos_hi = hi_pos[0]
let bit2_pos_hi = hi_pos[1]
let bit3_pos_hi = hi_pos[2]
let bit4_pos_hi = hi_pos[3]
let bit1_neg_lo = lo_neg[0]
let bit2_neg_lo = lo_neg[1]
let bit3_neg_lo = lo_neg[2]
let bit4_neg_lo = lo_neg[3]
let bit1_neg_hi = hi_neg[0]
let bit2_neg_hi = hi_neg[1]
let bit3_neg_hi = hi_neg[2]
let bit4_neg_hi = hi_neg[3]
let bit1_pos_dev = 100 * (bit1_pos / bit1_pos_typical - 1)
let bit2_pos_dev = 100 * (bit2_pos / bit2_pos_typical - 1)
let bit3_pos_dev = 100 * (bit3_pos / bit3_pos_typical - 1)
let bit4_pos_dev = 100 * (bit4_pos / bit4_pos_typical - 1)
let bit1_neg_dev = 100 * (bit1_neg / bit1_neg_typical - 1)
let bit2_neg_dev = 100 * (bit2_neg / bit2_neg_typical - 1)
let bit3_neg_dev = 100 * (bit3_neg / bit3_neg_typical - 1)
let bit4_neg_dev = 100 * (bit4_neg / bit4_neg_typical - 1)
let ratio21_pos = bit2_pos / bit1_pos
let ratio32_pos = bit3_pos / bit2_pos
let ratio43_pos = bit4_pos / bit3_pos
let span_pos = bit4_pos / bit1_pos
let ratio21_neg = bit2_neg / bit1_neg
let ratio32_neg = bit3_neg / bit2_neg
let ratio43_neg = bit4_neg / bit3_neg
let span_neg = bit4_neg / bit1_neg
let bit1_posneg = bit1_pos / bit1_neg
let bit2_posneg = bit2_pos / bit2_neg
let bit3_posneg = bit3_pos / bit3_neg
let bit4_posneg = bit4_pos / bit4_neg

echo bit1_pos = $&bit1_pos
echo bit1_pos_lo = $&bit1_pos_lo
echo bit1_pos_hi = $&bit1_pos_hi
echo bit1_pos_dev = $&bit1_pos_dev
echo bit2_pos = $&bit2_pos
echo bit2_pos_lo = $&bit2_pos_lo
echo bit2_pos_hi = $&bit2_pos_hi
echo bit2_pos_dev = $&bit2_pos_dev
echo bit3_pos = $&bit3_pos
echo bit3_pos_lo = $&bit3_pos_lo
echo bit3_pos_hi = $&bit3_pos_hi
echo bit3_pos_dev = $&bit3_pos_dev
echo bit4_pos = $&bit4_pos
echo bit4_pos_lo = $&bit4_pos_lo
echo bit4_pos_hi = $&bit4_pos_hi
echo bit4_pos_dev = $&bit4_pos_dev
echo bit1_neg = $&bit1_neg
echo bit1_neg_lo = $&bit1_neg_lo
echo bit1_neg_hi = $&bit1_neg_hi
echo bit1_neg_dev = $&bit1_neg_dev
echo bit2_neg = $&bit2_neg
echo bit2_neg_lo = $&bit2_neg_lo
echo bit2_neg_hi = $&bit2_neg_hi
echo bit2_neg_dev = $&bit2_neg_dev
echo bit3_neg = $&bit3_neg
echo bit3_neg_lo = $&bit3_neg_lo
echo bit3_neg_hi = $&bit3_neg_hi
echo bit3_neg_dev = $&bit3_neg_dev
echo bit4_neg = $&bit4_neg
echo bit4_neg_lo = $&bit4_neg_lo
echo bit4_neg_hi = $&bit4_neg_hi
echo bit4_neg_dev = $&bit4_neg_dev
echo ratio21_pos = $&ratio21_pos
echo ratio32_pos = $&ratio32_pos
echo ratio43_pos = $&ratio43_pos
echo span_pos = $&span_pos
echo ratio21_neg = $&ratio21_neg
echo ratio32_neg = $&ratio32_neg
echo ratio43_neg = $&ratio43_neg
echo span_neg = $&span_neg
echo bit1_posneg = $&bit1_posneg
echo bit2_posneg = $&bit2_posneg
echo bit3_posneg = $&bit3_posneg
echo bit4_posneg = $&bit4_posneg
echo codes_wrong = $&codes_wrong
echo transients = $&transients
echo time_points = $&time_points
quit
.endc
.end
