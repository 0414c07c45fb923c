Design review
=============

This table keeps the result of the design review of the keep_converter plan. Each row gives a case that breaks the plan as first written, how severe it is, the fix now in the plan or the reason for none, and the test or run that covers it.

Rows R1 to R8 and the minor findings come from the design review of the converter plan, under the same headings. Rows R9 to R12 come from the review of the changed plan, which read the requirements, the changed plan, this design page and the latch generator. Row L1 is the latch skew of the architecture, section The bit. Rows S1 to S3 are the cases of the second review, each checked by hand against the plan. All three hold, and their rules are placed in the design, sections Start-up cell, Filter networks and the rail clamp, and Benches.

So far the project builds the tech module, the MOS finger arrays with dummies, the p+ and n-well guard rings, the latch pair INV2/INV3, the serpentine resistors, the MIM arrays, the RC networks, the filter cells keep_filter1 to keep_filter4 with the threshold hand calculation, our own layout checks (guard rings, LU.b and wide-metal spacing), the detector bit keep_bit and its trip bench, the start-up cell keep_startup and its bench, and keep_converter with its thresholds bench, which runs outside CI. The trip bench covers R2, R8 and the bracket ends of R7 on the bit, with part of R6 and R11, and gives the timing that R5 and R9 ask for, which does not yet meet the bar. Each row names the run that covers it or the later step of the work order that brings its test. The start-up bench covers the start-up parts of R10, R12, S1 and the CLEAR rejection. The last three rows are the corrections after the filter cells and keep_startup landed: the filter bench's operating point, the start-up bench's ceiling and the converter's simulation cost. The cases S1 to S3 stand as pending rows until their tests exist.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1, filter low-pass branch
     - With tauF4 at 100 ns the first lobe's net area passes RF4 at gain 1 and pulls bit 4's positive-to-negative ratio down to 0.44 at tt, below the limit of 0.5.
     - high
     - tauFk is sized so that the low-pass term stays below 5 %, the threshold formula includes that term, and the RST hold grows to at least 10 us (the architecture, section Filter networks).
     - The formula with its low-pass term: keep/sim/threshold.py against an ngspice run of each filter loaded by RX and CX, within 0.8 % in both polarities (the design, section Threshold hand calculation); a wrong sign of the term is caught at bits 2 to 4 only, a listed miss at bit 1. The tauF term of the drawn filters, 0.08 % to 1.85 % (the design, section Filter cells). The posneg, ratio and span rows hold at five corners on the extracted converter, outside CI: positive-to-negative ratios 0.732 to 0.784 (the design, section Converter, run thresholds_hand). The RST hold is covered by R12.
   * - R2, INV1 skewed the wrong way
     - A wide NMOS on VX, which sits at VDDk with 2.6 V of overdrive, pushes Vtrip to 4 V to 6 V and T4 to 35 V to 105 V.
     - high
     - A wide PMOS against a weak long-channel NMOS, and MPD sized against the latch PMOS at VDDk + Vtrip (the architecture, section The bit).
     - The trip: keep_bit's trip bench (benches/bit_trip.sp) on the extracted bit at five corners, within -14.3 % and +10.3 % of 1.1985 V (positive) and 1.5499 V (negative), in the signoff run of studies/bit, section Trip bench. The MPD current ratio is not printed by the bench. The trip study gives it at the rail peak of the trip, 32 to 54 at seven corners (studies/bit, run schematic).
   * - R3, start-up cell on the raw rail
     - A negative hit near bit 2's threshold takes raw VDD to -0.7 V, the cell's hold node empties through the p+ junctions in a raw-VDD n-well, and the restarted hold lets MR clear the code just written.
     - high
     - keep_startup runs from its own filtered rail, its state nodes have no junction to the raw rail, and a second device holds RST low beside its driver: first a resistor, now MNPD, a copy of the reference current, which costs the simulation less (row Converter simulation cost). The thresholds bench reads the code 15 us after the ring, and the glitch bench starts from each code.
     - The thresholds bench reads every bit 15 us after the ring and after the closing CLEAR pulse, and codes_wrong is 0 at five corners with rings up to 1.6 times the bit 4 typical of -14.2 V (the design, section Converter, run thresholds_hand, outside CI). Later: glitch_hold and glitch_bubbles, not built yet.
   * - R4, spread budget and combined spread
     - A corner at +22 % and a 3-sigma spread of 4 % pass their rows apart but reach 26 % together, and the first budget already summed to 25 % without the low-pass term or the bisection.
     - high
     - ss_cold_high and ff_hot_low join the corners, the budget is restated under 23 % (the architecture, section Budgets), and our own check after signoff adds the tt 3 sigma to each corner's deviation.
     - Later: the spread rows at five corners with keep_converter, and the combined spread check with its tests when the corners are closed, not built yet. The five corners are already in the locked specification.
   * - R5, CI time
     - About 60 transients a run at 1.2 s to 1.6 s each make 35 runs take 22 to 35 minutes on 2 cores, and faults that re-ran Monte Carlo added about 50 minutes.
     - medium
     - The code read-back uses the bisection transients, each fault names one row, and a thresholds run must take at most 60 s on the extracted keep_bit before the converter is built.
     - The timing of the extracted keep_bit: 14 transients in about 3 s on one thread, and four bits on one ring at about 1 s a transient (studies/bit, run timing_final). A transient of the extracted filters, bits and start-up cell wired as the converter takes 1.54 s to 1.70 s at tt on one thread, so a run of 56 comes to about 90 s and misses the 60 s bar (studies/converter, run after; keep:study:converter_timing). On the extracted keep_converter one thresholds run took 175 s at tt on one thread, with two other runs beside it (the design, section Converter, Timing), and the bench is held outside CI because about 2 % of its transients stop (keep:bench:thresholds_stops).
   * - R6, bisection resolution
     - Six halvings gave 1.56 % intervals that could not reproduce a typical within 1 %, and a 24-point sweep landed inside the last interval only about 9 % of the time.
     - medium
     - Seven log steps from 0.6 to 1.6 times typical with both interval ends printed, the typical check after signoff on this run's tt brackets with one interval of tolerance, and a sweep check that accepts any overlapping grid interval.
     - keep_bit's trip bench prints both ends of 0.77 % intervals, and the amplitude sweep of studies/bit (sweep.py) accepts any grid interval that overlaps the bench's, with tests a hair off on each side (run sweep). Later: the typical check and the converter's sweep check, with cases one interval and one grid step off in each direction, when the corners are closed, not built yet.
   * - R7, fault outside the bracket
     - A shorted RF3 puts T3 at about 0.22 of its typical, below the bracket, and the failed measure voids the run, which signoff counts as no catch.
     - medium
     - Both bracket ends are tested first. A bit set at the lower end prints half that end, and a bit clear at the upper end prints twice it.
     - The bench's bracket ends: tests/test_bit_trip.py runs the bench on an ideal stand-in with trips just past and far past both ends, in both polarities, and each prints half or twice its end. The thresholds bench on an ideal stand-in of the converter prints half or twice the end for a bit outside its bracket in each polarity, with no code counted wrong (tests/test_thresholds_bench.py). The faults narrowed_pulldown and shorted_filter_resistor are patches to the converter's generator in both views, listed in studies/converter/thresholds.toml and run outside CI: both patched converters pass signoff's drc and lvs, and through the bench at ss_cold each fails its one row, spread_bit1_pos at +52.2 % and ratio_32_pos at 0.446 (the design, section Converter, Faults, run faults_sim).
   * - R8, no starting state in the thresholds bench
     - With RST low each latch has three DC solutions at the operating point, and a sample that starts set reads set at each bisection step.
     - medium
     - CLEAR is high at t = 0 and released 2 us before the ring.
     - keep_bit's trip bench, which holds RST high from t = 0 and releases it 2 us before the ring, and counts a bit set at the ring start in codes_wrong (0 at five corners and in 30 samples, signoff run of studies/bit). tests/test_bit_trip.py plants a bit that starts set and one left set after the clearing pulse, and both are counted.
   * - R9, CI time with the reads and the re-arm ring
     - Testing both bracket ends before the 7 steps makes 72 transients a run. At 1.2 s each the 35 runs take 25 minutes on 2 cores, the whole run reaches 62 to 73 minutes, and a 1 ms powerup ramp at a 0.1 ns step is about 10 million steps.
     - high
     - A bracket end is simulated only when all 7 steps went the same way (56 transients). The fine step is forced only over the ring, and ramps and tails run at ramp/200 or 20 ns.
     - The timed keep_bit bench (studies/bit, runs steps_fine and timing_final). The fine step is forced only over the ring, 0.8 ns marks for 38.4 ns with tmax 500 ns, within 0.07 % of 0.2 ns marks. A 1 ms power-up of four bits with the ring takes 494 time points and about 1 s at tmax = ramp / 200. A converter transient with the start-up cell takes 1.54 s to 1.70 s at tt, over the 1 s of the budget (studies/converter; keep:study:converter_timing). The thresholds bench on the extracted converter: 56 transients and 33,932 time points at tt, 175 s on one thread with two other runs beside it; the quiet stretches run at 500 ns, the CLEAR edges under 20 ns trains and the ring at 0.2 ns for two periods (the design, section Converter). Whole signoff run full1 with the bench: 44 of 1,960 transients stopped and 13 of 35 runs were voided, so the bench is held outside CI (keep:bench:thresholds_stops).
   * - R10, start-up rail droop below VPOR
     - A 1.5 pF rail fed through 600 kohm at bcs and drawing 1.5 uA at 125 C sits 0.9 V below VDD. At ff_hot_low with a -10 % step that is 1.77 V, below a 2.0 V VPOR, so RST fires and MR clears every set bit.
     - high
     - The VPOR margin is counted on the cell's own rail. The largest cell current, RST pull-down included, times the rail resistor at bcs and 125 C must stay under 0.2 V.
     - The startup bench on the extracted keep_startup at five corners (signoff sim of the startup bench, studies/startup, section Bench): the rail drop with RST held high is 17.4 mV to 30.5 mV (row keep_startup_rail_drop, under 200 mV), the -10 % and +10 % line steps leave RST below 20 % of VDD (keep_startup_step), and the rising trip is at most 2.17 V (ss_cold), 0.50 V under 2.67 V (studies/startup, run candidates). Later: line_step_hold at ff_hot_low, with keep_converter, not built yet.
   * - R11, narrowed pull-down fault that cannot fail
     - A minimum NMOS (0.3/0.45 um) still carries 10 to 16 times the current of MP3 at every corner, so a narrowed MPD sets bit 1 within a few per cent of T1 and spread_bit1_pos passes.
     - medium
     - The planted MPD is 0.3/6 um, about 15 times below a minimum device in W/L, so it loses to MP3 near the peak of VDD1. The drawn MPD stays as the design needs it.
     - keep_bit's trip bench on the schematic bit with MPD at 0.3/6 um reads +31.6 % to +45.4 % at the five corners, past 25 % and inside the bracket (studies/bit, run narrowed). The fault narrowed_pulldown on the converter: a patch to the converter's generator in both views (bit 1 drawn as keep_bit_narrowed), which passes signoff's drc and lvs and is listed in studies/converter/thresholds.toml; through the bench it misses spread_bit1_pos at +52.2 % (ss_cold) and +47.6 % (ff_hot), outside CI (the design, section Converter, Faults, run faults_sim).
   * - R12, start-up hold between 10 us and 30 us
     - A 10 us hold at the fast end becomes 29.9 us at ss_cold, and the cell's own rail adds 0.9 to 1.3 us on a 1 us ramp, so RST falls 31 us after the ramp, past the 30 us rule.
     - medium
     - The hold tracks the RC corner, 5 RX CX and 5 tauF4 at that corner, about 9 us nominal and 5 to 17 us over corners.
     - The startup bench on the extracted keep_startup: RST falls 7.07 us to 15.66 us after a 1 us ramp and before the end of a 1 ms ramp at five corners (keep_startup_release, at most 30 us), and the release over the larger of 5 RX CX and 5 tauF4 measured in the same deck is 1.61 to 2.48 (keep_startup_settle, at least 1). The timer is RT and CT, the same rppd and cap_cmim as RX and CX. Later: the powerup row with four bits, with keep_converter, not built yet.
   * - Minor, CLEAR rejection
     - An RC of 200 ns into a gate at VDD/2 lets pulses of 112 ns to 139 ns clear, too close to the 100 ns that the pin must ignore.
     - low
     - CLEAR passes through an RC and a Schmitt trigger, and the hold bench applies a 100 ns pulse that must leave every bit set.
     - The startup bench: a 100 ns CLEAR pulse leaves RST below half VDD and a 1 us pulse brings it above, at five corners (keep_startup_clear_short and _clear_long). Later: the hold and clear rows with four bits, with keep_converter, not built yet.
   * - Minor, device stress
     - The stimulus puts 3.3 V + 0.88 Va across all devices on the raw rail, far above the 3.6 V stretch row at the bit 4 threshold.
     - low
     - None, because the row is out of reach by construction. It is measured and printed, and the datasheet states that the chip's rail clamp must limit VDD. S2 shows what that clamp does to the code.
     - Later: the stress bench with keep_converter, and the datasheet, not built yet.
   * - Minor, area
     - The MIM needs about 17,000 um2 with enclosure instead of 14,000 um2, and the start-up cell adds about 6,000 um2.
     - low
     - The area budget is restated. The 50,000 um2 stretch still closes if the MIM covers devices.
     - Later: the area stretch row on keep_converter, not built yet.
   * - Minor, glitch from 0000
     - An RC detector cannot record a pure undershoot from a clear state, so a glitch from 0000 measures nothing.
     - low
     - The glitch bench starts from each of the codes 0000, 0001, 0011, 0111 and 1111.
     - Later: glitch_bubbles and glitch_hold, with keep_converter, not built yet.
   * - L1, latch state after a supply collapse
     - A glitch that collapses VDDk leaves a balanced latch in either state when the supply returns, so a set bit can come back clear.
     - medium
     - INV2 and INV3 are skewed so that the latch comes back set. A collapse then reads as a hit, and power-up still ends clear because RST is released only after the supply is valid (see S1).
     - Study outside CI (ngspice on INV2/INV3, studies/latch), on the schematic and on the extracted keep_latch at five corners and sf and fs. Later: glitch_hold and glitch_bubbles on the extracted converter, with keep_converter, not built yet.
   * - S1, reset that never releases
     - A level detector whose trips at ss_cold are 3.0 V rising and 2.4 V falling holds RST high for good after a ramp to 2.97 V, and no row fails.
     - high
     - Holds for the plan. It bounds VPOR below 2.67 V without saying which trip, nothing measures either trip, and the hold has only a minimum. powerup and powercycle count only set bits, and the other benches start from an operating point that can land in the released state.

       Both trips must stay below the VPOR bound and RST must fall within a stated maximum after the ramp. powerup and powercycle then read the bits, apply a ring well above the bit 4 threshold and count each bit that fails to set (the design, sections Start-up cell and Benches). Not built yet, and pending.
     - The start-up part: both trips of keep_startup's detector lie below 2.67 V (1.39 V to 2.17 V rising, 1.15 V to 1.58 V falling, studies/startup, run candidates), RST falls within 30 us of a 1 us or 1 ms ramp, and after 20 us at 0 V a new ramp asserts RST and releases it (keep_startup_cycle), at five corners on the extracted cell (startup bench). Later: the powerup and powercycle rows, which count the bits, with keep_converter, not built yet.
   * - S2, top bits unreachable behind a rail clamp
     - With the prototype's trip and the plan's ladder, bit 4 sets only where the raw rail goes far past the budget's 12 V, so behind an 8 V clamp a positive hit reads at most 0011.
     - high
     - Holds for the plan (hand check below). No row sees it because the benches drive VDD from an ideal source.

       The ladder is lowered as far as the ratio and span rows allow, the datasheet gives a minimum clamp voltage per bit, and all codes are checked once with that clamp (the design, section Filter networks and the rail clamp). With the prototype's trip, the earlier figure, bits 3 and 4 still could not set behind an 8 V clamp. With the landed bit (1.1985 V) bit 3 needs a clamp of at least 7.6 V and bit 4 one of 10.1 V, so behind 8 V only bit 4 stays out of reach (the design, section Filter networks and the rail clamp). Not built yet, and pending.
     - The ladder: the filter cells, ak within 0.62 % of 0.9 / 1.65^(k - 1) at every corner after extraction (the design, section Filter cells), and the ratio and span rows on the extracted converter at five corners, outside CI: adjacent ratios 1.624 to 1.684 and spans 4.349 to 4.655 (the design, section Converter, run thresholds_hand). Later: the clamped check once outside CI with the stimulus study, and the clamp table in the datasheet, not built yet.
   * - S3, wrong codes that are thermometer codes
     - At ss_cold a ring of 0.9 T4 sets bits 1 to 3 and a later lobe or a spurious RST clears some of them, leaving 0011 or 0000, which codes_wrong accepts as thermometer codes.
     - medium
     - Holds for the plan. codes_wrong checks only the form of the code, and bit 3's bisection stops at 1.6 T3 = 0.86 T4 (0.97 T4 with the ladder of S2). The sweep at three corners leaves 16 of the 40 corner thresholds unconfirmed, and no read follows a CLEAR.

       Each code is compared with the code expected from that run's bisected thresholds. Each differing bit counts, and so does a bit left after a final CLEAR. The code is also read at the start of the ring, and the coarse sweep runs at all five corners (the design, section Benches). Not built yet, and pending.
     - codes_wrong in the thresholds bench compares every read bit by bit with the run's own bisected thresholds, with reads at the ring start and 2 us after a closing 1 us CLEAR pulse: 0 at five corners on the extracted converter, outside CI (the design, section Converter, run thresholds_hand). tests/test_thresholds_bench.py shows a bit left set after the pulse, a bit set before the ring and an output between the levels counted. Later: the five-corner sweep, not built yet.
   * - Cpk, parasitic load on each VDDk (correction after the first primitives landed)
     - Cpk was budgeted at about 2 % of ak. At a1 = 0.9 the C2 of bit 1 is small, and a few tenths of a picofarad on VDD1 would pull a1 down by several per cent.
     - medium
     - Measured on the extracted filters loaded by extracted bits at tt: 48.5, 49.8, 54.4 and 56.1 fF for bits 1 to 4, of which about 20 to 25 fF is the bit. That is 17.1 %, 3.1 %, 1.8 % and 1.4 % of C21 to C24. Each C2k was cut by its Cpk, so ak sits within 0.02 % of its target at tt. Cpk grows at ff_hot while the MIM falls by 10 %, and the first sizing read ak up to 1.14 % low there, so every filter was grown to 3.3 to 5 pF (the design, section Filter cells).
     - The filter_ratio bench on the extracted cells in every signoff run, held by stretch rows within 1 % at all five corners. Worst -0.62 % (a1 at ff_hot) and adjacent ratios 1.649 to 1.651, in the sizing run of studies/filter.
   * - Filter bench state (correction after the filter cells and keep_startup landed)
     - The filter bench tied each bit's RST to 0 and took its AC point at a bare operating point, where every latch sat at its balance point (VDDK 2.27 V and 8.5 uA a bit at tt). The attenuation rows held, but on a state the bit never holds.
     - medium
     - The bench takes its AC point from a 20 us transient from 0 V in which RST follows the supply step and falls back, as keep_startup holds it, so every latch is cleared and left with RST low. Binding rows read VDD - VDDK of each bit and the bits set at five corners, and the bench current at tt (the design, section Extracted ratios). In the clear state ak reads 0.2 % to 0.6 % low, because the bit loads VDDK more than at its balance point.
     - The filter_ratio bench in every signoff run: VDD - VDDK at most 118 uV, no bit set, 0.12 nA at tt. The planted RST patch (fault filter_rst_tied) fails the bits-set row. It does not fail the VDD - VDDK row of bit 2, because the undriven latch powers up set, a listed miss (keep:fault:filter_rst_tied_rail).
   * - Start-up bench ceiling (correction after the filter cells and keep_startup landed)
     - The start-up bench ran its 1 ms ramp at a 20 ns ceiling, 277 s at tt on one thread and most of the spec stage. Its breakpoint marks had no top and set no breakpoints, so the ceiling did all the work.
     - low
     - The quiet stretches run at 1 us, and breakpoint trains with a top hold each event to its own ceiling: ramps at ramp/200 and at most 200 ns, the hold after a fast ramp at 40 ns, the CLEAR edges at 20 ns, the 1 us edges at 5 ns and the rings at 1 ns. The CLEAR, line-step and ring events run after the 1 us ramp only, where their rows are judged. A slow ramp holds the cell's own edges at times no train can follow, and at a 1 us ceiling over it 4 of 5 slow decks of the present cell stopped at the release (studies/startup, section Bench settings).
     - The startup bench in every signoff run: all eleven rows hold at five corners, 4.6 s and 12.1 s a deck at tt on one thread with the present cell (studies/startup, section Timing).
   * - Converter simulation cost (correction after the filter cells and keep_startup landed)
     - A thresholds transient of the extracted filters, bits and start-up cell took 4 s to 5 s of analysis and 9 s to 13 s in all at tt: its operating point failed in every fallback and was found by ngspice's transient operating point, a 500 ns ceiling stopped at the start-up cell's edges, and the cell held 406 rppd segments.
     - high
     - The operating point converges in 15 or 16 Newton iterations at every corner, with no fallback, from nodesets near the settled state and abstol of 1 pA, which leaves the trip bench's bisection unchanged. Every edge of the start-up cell lies under a 20 ns train and the quiet stretches run at 500 ns. The cell holds 40 rppd segments: MNPD in place of RPD, keepers in place of RF and long segments (the design, section Simulation cost of the converter).
     - studies/converter, runs before, after, sweep_tt to sweep_ff_hot_low and tolerance: 1.54 s to 1.70 s a transient at tt against 3.2 s to 4.0 s with the earlier cell at the same settings, no stop in 240 transients at five corners with the 20 ns trains, 22 stops in 120 without them. The 1 s budget is not met (keep:study:converter_timing).

Hand check of S2
----------------

The threshold of bit k is Tk = Vtrip / ak with ak = a1 / r^(k-1). The reference stimulus peaks at 0.88 Va on its first lobe, so the raw rail peaks at 3.3 V + 0.88 Va, and a clamp at Vc passes Va only up to (Vc - 3.3 V) / 0.88. The first three rows are the record of the review, with the plan's r = 1.85 and the prototype's trip of 2.23 V, the earlier figure. The last row is the landed design: keep_bit's positive typical trip after extraction, 1.1985 V (benches/bit_typical.sp, held at five corners by the signoff run of studies/bit, section Trip bench), with r = 1.65.

.. list-table::
   :header-rows: 1

   * - Vtrip (V)
     - a1
     - T1 (V)
     - T2 (V)
     - T3 (V)
     - T4 (V)
     - Rail peak at T4 (V)
   * - 2.23
     - 0.9
     - 2.48
     - 4.58
     - 8.48
     - 15.7
     - 17.1
   * - 2.23
     - 0.6
     - 3.72
     - 6.88
     - 12.7
     - 23.5
     - 24.0
   * - 1.5
     - 0.9
     - 1.67
     - 3.08
     - 5.70
     - 10.6
     - 12.6
   * - 1.1985 (landed)
     - 0.9
     - 1.33
     - 2.20
     - 3.63
     - 5.98
     - 8.6

The prototype's trip gives 17.1 V to 24.0 V at the bit 4 threshold. The budget's figure of about 12 V appears only at the lowest trip that the plan aims at, together with its highest a1. A clamp at 8 V passes Va up to 5.3 V, which lies between T2 and T3 of the first row. The landed bit with r = 1.65 puts T4 at 5.98 V by this rule and the rail at 8.6 V. The threshold hand calculation on the sized filters, which adds the low-pass term, gives 5.88 V (the design, section Threshold hand calculation, ``python -m keep.sim.threshold --run``), and the minimum clamp voltage per bit is in the design, section Filter networks and the rail clamp.
