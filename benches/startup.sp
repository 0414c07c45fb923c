keep_startup: RST over a power-up ramp, CLEAR pulses, line steps, reference rings and a power cycle

* The cell under test, RST loaded by 100 fF (four MR gates and their wiring).
xdut vdd 0 clear rst keep_startup
crst rst 0 100f

* Timeline: VDD ramps from 0 V in ramp from t0; t1 is 40 us after the ramp ends.
.param ramp=1u
.param t0=1u
.param te={t0+ramp}
.param t1={te+40u}
* Positive and negative bit 4 thresholds at tt from the threshold hand calculation
* (python -m keep.sim.threshold --run); the rings are 1.6 times these.
.param t4_pos=5.876 t4_neg=7.965
* The CLEAR pulses, line steps and rings run after a ramp shorter than the hold, where their rows
* are judged; after a slower ramp the deck holds the ramp, the hold and the power cycle only.
.param fast={ramp < 30u ? 1 : 0}

* Supply: the ramp, a -10 % and a +10 % step with 1 us edges, a 1 us fall to 0 V,
* 20 us at 0 V and a second ramp.
vsup sup 0 pwl(0 0 {t0} 0 {te} {vdd}
+ {t1+40u} {vdd} {t1+41u} {(1-0.1*fast)*vdd} {t1+51u} {(1-0.1*fast)*vdd} {t1+52u} {vdd}
+ {t1+62u} {vdd} {t1+63u} {(1+0.1*fast)*vdd} {t1+73u} {(1+0.1*fast)*vdd} {t1+74u} {vdd}
+ {t1+120u} {vdd} {t1+121u} 0 {t1+141u} 0 {t1+141u+ramp} {vdd})
* Reference rings in series with VDD: eq. (1), 50 MHz, Q = 6, positive then negative.
vzp zp sup sin(0 {1.6*t4_pos*fast} 50meg {t1+90u} 2.62e7)
vzn vdd zp sin(0 {-1.6*t4_neg*fast} 50meg {t1+100u} 2.62e7)

* CLEAR: a 100 ns pulse, a 1 us pulse, then 20 us high for the rail drop (5 ns edges).
.param high={vdd*fast}
vclear clear 0 pwl(0 0 {t1+2u} 0 {t1+2.005u} {high} {t1+2.1u} {high} {t1+2.105u} 0
+ {t1+8u} 0 {t1+8.005u} {high} {t1+9u} {high} {t1+9.005u} 0
+ {t1+14u} 0 {t1+14.005u} {high} {t1+34u} {high} {t1+34.005u} 0)

* RX CX and tauF4 at this corner: a 1 V step at 1 us into keep_rc_bit and keep_filter4.
vstep step 0 pwl(0 0 1u 0 1.001u 1)
xrc step vx 0 keep_rc_bit
xfilter step vddk4 0 keep_filter4

* Step ceiling: 1 us on the quiet stretches, finer over each event. PSP gives ngspice no useful
* truncation error, so the step is the ceiling except after a breakpoint, where it restarts at a
* tenth of the time to the next one and doubles. A train of breakpoints s apart therefore holds the
* step to 0.4 s: each mark is a pulse with equal rise, top and fall of s = 2.5 c for a ceiling c,
* and n of them cover 10 c n. A pulse with no top gives no train.
.param ring_c=1n edge_c=5n clear_c=20n rc_c=50n hold_c=40n
* The cell's own edges (the reference's start, the detector's trip, the timer's snap and the
* release) fall inside a ramp at times no train can follow, so each ramp runs at ramp/200 and at
* most at 200 ns: a slow ramp at the 1 us ceiling stopped at the release in 4 of 5 corners, and
* at 500 ns in 1 of 5.
.param ramp_c={min(ramp/200, 200n)}
* marks over an event that this ramp does not run are cut to one
.param hold_n={fast ? 20u/(10*hold_c) : 1}
.param edge_n={fast ? 1u/(10*edge_c) : 1}
.param ring_n={fast ? 200n/(10*ring_c) : 1}
.param clear_n={fast ? 600n/(10*clear_c) : 1}
.param long_n={fast ? 1.6u/(10*clear_c) : 1}
.param hold_edge_n={fast ? 400n/(10*clear_c) : 1}
* the first ramp at ramp_c, and the 20 us after a fast one, where RST is released
vm1 m1 0 pulse(0 1 {t0} {2.5*ramp_c} {2.5*ramp_c} {2.5*ramp_c} {10*ramp_c} {ramp/(10*ramp_c)})
vm2 m2 0 pulse(0 1 {te} {2.5*hold_c} {2.5*hold_c} {2.5*hold_c} {10*hold_c} {hold_n})
* the 1 V steps into keep_rc_bit and keep_filter4
vm3 m3 0 pulse(0 1 1u {2.5*rc_c} {2.5*rc_c} {2.5*rc_c} {10*rc_c} {8u/(10*rc_c)})
* CLEAR edges and the response behind the filter
vm4 m4 0 pulse(0 1 {t1+2u} {2.5*clear_c} {2.5*clear_c} {2.5*clear_c} {10*clear_c} {clear_n})
vm5 m5 0 pulse(0 1 {t1+8u} {2.5*clear_c} {2.5*clear_c} {2.5*clear_c} {10*clear_c} {long_n})
vm6 m6 0 pulse(0 1 {t1+14u} {2.5*clear_c} {2.5*clear_c} {2.5*clear_c} {10*clear_c} {hold_edge_n})
vm7 m7 0 pulse(0 1 {t1+34u} {2.5*clear_c} {2.5*clear_c} {2.5*clear_c} {10*clear_c} {hold_edge_n})
* the four 1 us edges of the line steps and the 1 us fall of the power cycle, each a ramp at 1 us/200
vm8 m8 0 pulse(0 1 {t1+40u} {2.5*edge_c} {2.5*edge_c} {2.5*edge_c} {10*edge_c} {edge_n})
vm9 m9 0 pulse(0 1 {t1+51u} {2.5*edge_c} {2.5*edge_c} {2.5*edge_c} {10*edge_c} {edge_n})
vm10 m10 0 pulse(0 1 {t1+62u} {2.5*edge_c} {2.5*edge_c} {2.5*edge_c} {10*edge_c} {edge_n})
vm11 m11 0 pulse(0 1 {t1+73u} {2.5*edge_c} {2.5*edge_c} {2.5*edge_c} {10*edge_c} {edge_n})
vm12 m12 0 pulse(0 1 {t1+120u} {2.5*edge_c} {2.5*edge_c} {2.5*edge_c} {10*edge_c} {1u/(10*edge_c)})
* the rings over ten periods (200 ns), by which the envelope has fallen to 0.5 %
vm13 m13 0 pulse(0 1 {t1+90u} {2.5*ring_c} {2.5*ring_c} {2.5*ring_c} {10*ring_c} {ring_n})
vm14 m14 0 pulse(0 1 {t1+100u} {2.5*ring_c} {2.5*ring_c} {2.5*ring_c} {10*ring_c} {ring_n})
* the second ramp at ramp_c and the 20 us after a fast one
vm15 m15 0 pulse(0 1 {t1+141u} {2.5*ramp_c} {2.5*ramp_c} {2.5*ramp_c} {10*ramp_c} {ramp/(10*ramp_c)})
vm16 m16 0 pulse(0 1 {t1+141u+ramp} {2.5*hold_c} {2.5*hold_c} {2.5*hold_c} {10*hold_c} {hold_n})
rm1 m1 0 1meg
rm2 m2 0 1meg
rm3 m3 0 1meg
rm4 m4 0 1meg
rm5 m5 0 1meg
rm6 m6 0 1meg
rm7 m7 0 1meg
rm8 m8 0 1meg
rm9 m9 0 1meg
rm10 m10 0 1meg
rm11 m11 0 1meg
rm12 m12 0 1meg
rm13 m13 0 1meg
rm14 m14 0 1meg
rm15 m15 0 1meg
rm16 m16 0 1meg

* the latch study's gmin, 10 fA abstol and the KLU solver: with the trip bench's 0.1 fA, or with the
* default solver, some runs stop at a switching edge, and KLU runs the extracted cell 80 times faster
* (studies/startup, section Bench settings)
.option gmin=1e-15 abstol=1e-14 klu

.csparam supply={vdd}
.csparam ramp={ramp}
.csparam t0={t0}
.csparam te={te}
.csparam t1={t1}
.csparam fast={fast}

.control
set num_threads=1
let stop = t1 + 141u + ramp + 40u
save v(rst) v(xdut.vdds) v(vdd) i(vsup) v(vx) v(vddk4)
tran 1n $&stop 0 1u
let transients = 1
let time_points = length(time)
let t = time
let vs = v(xdut.vdds)
let r = v(rst)
let lo = 0.1 * supply
let half = 0.5 * supply
let fifth = 0.2 * supply

* release: the last time RST was above 10 % of VDD before t1, from the end of the ramp
let w = (t ge t0) * (t le t1)
let last = vecmax(w * (r gt lo) * t)
let rst_release_us = (last - te) * 1e6
if last ge t1 - 1u
  let rst_release_us = 1000
end

* missed: RST never within 10 % of VDDS, once VDDS is above 1 V, during the ramp and its hold
let asserted = vecmax(w * (vs gt 1) * (r - 0.9 * vs))
let rst_missed = 0
if asserted le 0
  let rst_missed = 1
end

* power cycle: RST asserted during the second ramp and released 30 us after its end
let tc = t1 + 141u
let tce = tc + ramp
let w = (t ge tc) * (t le tce + 40u)
let again = vecmax(w * (vs gt 1) * (r - 0.9 * vs))
let w = (t ge tce + 30u) * (t le tce + 40u)
let late = vecmax(w * r)
let cycle_missed = 0
if again le 0
  let cycle_missed = 1
end
if late gt lo
  let cycle_missed = 1
end

* static current with RST released, before the power cycle
let ta = t1 + 112u
let tb = t1 + 118u
meas tran idd avg i(vsup) from=$&ta to=$&tb
let idd_na = -1e9 * idd

* CLEAR, line steps and rings: after a fast ramp only
if fast gt 0
* CLEAR: the 100 ns pulse must not, and the 1 us pulse must, bring RST above half VDD
  let w = (t ge t1 + 2u) * (t le t1 + 6u)
  let clear_short = 0
  if vecmax(w * r) gt half
    let clear_short = 1
  end
  let w = (t ge t1 + 8u) * (t le t1 + 12u)
  let clear_long = 0
  if vecmax(w * r) le half
    let clear_long = 1
  end

* line steps and rings: RST must stay below 20 % of VDD
  let w = (t ge t1 + 40u) * (t le t1 + 85u)
  let step_fired = 0
  if vecmax(w * r) gt fifth
    let step_fired = 1
  end
  let w = (t ge t1 + 90u) * (t le t1 + 115u)
  let zap_fired = 0
  if vecmax(w * r) gt fifth
    let zap_fired = 1
  end

* rail drop: VDD - VDDS with RST held high by CLEAR for 19.5 us, the cell's largest
* static current (the RST pull-down); the largest dip at a switching edge is printed too
  let td = t1 + 33.5u
  let drop_now = v(vdd) - vs
  meas tran rail_drop find drop_now at=$&td
  let rail_drop_mv = 1000 * rail_drop
  let w = (t ge te + 6u) * (t le t1 + 39u)
  let rail_dip_mv = 1000 * vecmax(w * drop_now)
end

* hold against 5 RX CX and 5 tauF4 at this corner: the 1 V steps at 1 us
meas tran rx_tau when v(vx)=0.63212 rise=1
meas tran a4 find v(vddk4) at=1.01u
let f4_level = a4 + 0.63212 * (1 - a4)
meas tran f4_tau when v(vddk4)=$&f4_level rise=1
let rx_cx_us = (rx_tau - 1.001u) * 1e6
let tau_f4_us = (f4_tau - 1.001u) * 1e6
let settle_us = 5 * rx_cx_us
if tau_f4_us gt rx_cx_us
  let settle_us = 5 * tau_f4_us
end
let settle_ratio = rst_release_us / settle_us

echo rst_release_us = $&rst_release_us
echo rst_missed = $&rst_missed
echo cycle_missed = $&cycle_missed
echo idd_na = $&idd_na
if fast gt 0
  echo clear_short = $&clear_short
  echo clear_long = $&clear_long
  echo zap_fired = $&zap_fired
  echo step_fired = $&step_fired
  echo rail_drop_mv = $&rail_drop_mv
  echo rail_dip_mv = $&rail_dip_mv
end
echo rx_cx_us = $&rx_cx_us
echo tau_f4_us = $&tau_f4_us
echo settle_ratio = $&settle_ratio
echo transients = $&transients
echo time_points = $&time_points
quit
.endc
.end
