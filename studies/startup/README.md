# Start-up cell

`keep_startup` (`keep/blocks/startup.py`, floorplan in `keep/blocks/startup_layout.py`) makes RST for the four bits. It runs from its own rail VDDS, fed from VDD through RS (rppd, 97.9 kohm) and held by CS (cap_cmim, 9.1 pF), 0.90 us at tt. On that rail:

- a reference current of 50 nA at tt from a beta multiplier in weak inversion (MN1, MN2, MP1, MP2 with four times MP1's width, and RREF, 1.47 Mohm), started by MCK and MS1 when VDDS rises;
- the level detector: a long PMOS diode (MPD1, 0.3/10 um) and a short one (MPD2, 2/0.4 um) into MN3, which sinks a copy of the reference. DET rises once VDDS carries both diode drops at that current. MN4 against the mirrored load MP4 turns this into PGB, and MP5 and MN5 into PG, high when the supply is good. MPH shorts MPD2 while PG is high, so the falling trip lies one short diode drop below the rising one;
- the hold timer: while PG is low, MP6 charges CT (6.15 pF) to VDDS; once PG is high, MN6 lets CT discharge through RT (2.06 Mohm). INV7 (MP7, MN7, both 0.3/10 um) turns TD high when VT crosses its threshold, and MNF pulls VT down from TD, so the edge snaps;
- the CLEAR filter: RC (255 kohm) and CC (1.35 pF) into INV8 (MP8, MN8) and INV9, whose output CLR switches two keepers on CFB: MPK (0.3/10 um) from VDDS while CLR is low, MNK (0.3/10 um) to VSS while it is high. This is a Schmitt trigger: the keeper that holds CFB moves INV8's trip away from CF's level, so the 100 ns pulse stays below the upper level and the 1 us pulse passes it. Each keeper is at most a fifth of the input device it works against, in W/L and the mobility ratio;
- RST = TDB or CLR: a NOR into the driver MP12 and MN12, with MNPD (1/2 um), a copy of the reference current with its gate on X, holding RST low beside the driver.

Every bulk sits on its source. The PMOS wells are on VDDS or, in the stacks, on the inner nets A, RS and M. No device has a junction to the raw VDD, which reaches only RS. The sizes are those of `DEVICES`, `NETWORKS` and `RESISTORS` in `keep/blocks/startup.py`.

## Detector

Three candidates were run on the schematic (`candidates.py`, run `candidates`). Each sees its supply rise from 0 V in 1 ms, hold for 100 us and fall in 1 ms. The rising trip is the highest VDDS with PG low on the way up, the falling trip the highest VDDS with PG low on the way down, and the static current is the mean over the last 50 us of the hold.

- A: a long and a short PMOS diode into a long-channel NMOS sink (0.3/10 um) with its gate on VDDS, then two inverters.
- B: a PMOS-threshold detector with feedback: a long PMOS diode against a sink that PGB switches on through 2 Mohm, so that no current flows once the supply is good.
- C: the drawn cell, its rail and PG probed.

| Candidate | Corner | Rising trip (V) | Falling trip (V) | Static current (nA) |
|---|---|---|---|---|
| A | tt | never | - | 1471.7 |
| A | ss_cold | never | - | 1056.2 |
| A | ff_hot | never | - | 1752.1 |
| A | ss_cold_high | never | - | 1997.5 |
| A | ff_hot_low | never | - | 1069.8 |
| B | tt | 2.00 | 0.00 | 0.4 |
| B | ss_cold | 2.16 | 0.00 | 0.3 |
| B | ff_hot | 1.72 | 0.00 | 1.1 |
| B | ss_cold_high | 2.16 | 0.00 | 0.3 |
| B | ff_hot_low | 1.72 | 0.00 | 1.0 |
| C | tt | 1.83 | 1.38 | 165.2 |
| C | ss_cold | 2.17 | 1.58 | 118.7 |
| C | ff_hot | 1.39 | 1.15 | 246.3 |
| C | ss_cold_high | 2.17 | 1.58 | 131.0 |
| C | ff_hot_low | 1.39 | 1.17 | 230.7 |

A never trips: its sink carries 1 to 2 uA at the supply, and a stack that could carry it would put the trip above the supply. Any sink whose gate sits on the supply draws microamperes in these devices (0.3/10 um: 10 uA at 3.3 V, tt), and an rppd limit of 300 nA would need over 10 Mohm. B draws no current once good and its rising trip lies well below 2.67 V, but its falling trip is 0 V: once good, nothing pulls DET down, so a supply that sags slowly never asserts RST. In an earlier form of B with short PMOS diodes, the 1 ms ramp left the cell in the good state from the start. C won because it is the only one with both trips defined: the sink is a copy of a reference current that does not grow with the supply, so the trips follow the diode drops at about 50 nA, and the long PMOS diode's drop at that current moves little with temperature. Its static current, 119 to 246 nA, is the reference's two branches and the detector's two copies of it, under the budgets of 300 nA at tt and 2 uA at ff_hot. Its price is a start-up circuit, and a weak point: a reference that stops while the supply stays up leaves the sink off, and the detector then reads good until the next power-up. Nothing in the benches stops it, and no run here saw it stop once MCK and MS1 took over the start. Two earlier forms, not kept, did: a kick capacitor from VDDS to X, through which a supply dip pulled X below VSS and stopped the reference, and one from Y to VSS, which after the +10 % step left the reference at a lower current at -40 C.

Both trips lie below 2.67 V, the low supply after a -10 % step. The least margin is at ss_cold, 0.50 V on the rising trip, of which the rail drop takes 0.10 V at that corner (section Bench). Both lie above the lowest supply at which the bit's latch keeps its state (`retention.py`, run `retention`): a set and a clear keep_latch whose supply dips for 20 us and returns keep their state down to a dip of 0.2 V at tt, ss_cold and ss_cold_high, and 0.3 V (clear) at ff_hot and ff_hot_low. The lowest dip tried was 0.2 V.

| Corner | Lowest dip a set latch survives (V) | Lowest dip a clear latch survives (V) |
|---|---|---|
| tt | 0.2 | 0.2 |
| ss_cold | 0.2 | 0.2 |
| ff_hot | 0.2 | 0.3 |
| ss_cold_high | 0.2 | 0.2 |
| ff_hot_low | 0.2 | 0.3 |

## Sizing notes

- Slow edges into strong inverters on a 98 kohm rail pull the rail down: in an early form, INV7 at 0.6/4 um held VDDS 0.35 V low for several microseconds while VT crossed its threshold, and a relaxation between the rail and the detector followed. INV7 is now 0.3/10 um with MNF's feedback, and the NOR and driver are 0.3 um wide.
- CT sits on VSS. With CT on VDDS, VT started high at power-up, but the discharge current of CT came from the rail and added 0.6 uA to the rail drop during the hold.
- RT discharges through MN6 to VSS. In an earlier form it went to PGB, and after a power cycle the charge on CT held PGB low through RT, so the detector stayed in its good state and RST was never asserted (1 ms ramp, tt).
- RST's pull-down beside the driver was RPD, an rppd of 3.07 Mohm in 156 segments, and the Schmitt trigger's feedback RF, 1.02 Mohm in 52 segments. The extraction gives each segment a device of its own and a floating body net, and with 406 segments the cell cost more simulation than the four bits (studies/converter). MNPD, a copy of the reference current, now holds RST low: about 50 nA while RST is high, where RPD drew 1.2 uA at 3.63 V, and a triode resistance of some hundreds of kohm while it is low. The rail drop with RST high fell from 97 to 124 mV to 17 to 31 mV (section Bench). MNPD holds RST only while the reference runs; while it starts, the driver holds RST high anyway.
- The keepers MPK and MNK replace RF. A first form at 0.3/4 um held the trigger in its set state at ss_cold: with CF at 0 V, MNK held CFB at 0.68 V against MP8, CLR stayed high and RST with it, and the +10 % line step fired (step_fired = 1 on the schematic). At 0.3/10 um each keeper is at most a fifth of the device it works against.
- The remaining serpentines are drawn with segments of 192.5 um (166.85 um in the CLEAR filter) in place of 38.5 um: RAIL 1 segment, TIMER 21, FILTER 3 and RREF 15, 40 in all against 406. Each resistance changes only by the heads left out (RT 2.056 Mohm against 2.068).

## Bench

`benches/startup.sp` runs on the extracted cell at the five corners with the VDD ramp as a parameter. After the 1 us ramp one transient holds: the ramp from 0 V; a 100 ns and a 1 us CLEAR pulse; CLEAR held high for 20 us; a -10 % and a +10 % line step with 1 us edges; the reference ring at 1.6 times the bit 4 thresholds of the threshold hand calculation at tt (5.876 V and 7.965 V, so 9.40 V positive and 12.74 V negative); a 1 us fall to 0 V, 20 us at 0 V and a second ramp. After the 1 ms ramp the transient holds the ramp, the hold and the power cycle only, because the CLEAR, line-step and ring rows are judged after the 1 us ramp (section Bench settings). A step of 1 V into keep_rc_bit and keep_filter4 in the same deck measures RX CX and tauF4 at the corner. The figures are those of the issue, and settle_ratio, the release after the 1 us ramp over the larger of 5 RX CX and 5 tauF4.

Run: `signoff sim signoff/converter.toml startup --samples 0 --at ramp=1u,1m,10u,100u` on this version (extracted netlists); `signoff run` runs the 1 us and 1 ms ramps. rst_release_us is the 1 us ramp; on the 1 ms ramp RST falls before the ramp ends.

| Corner | Release, 1 us (us) | Release, 1 ms (us) | settle_ratio | RX CX (us) | tauF4 (us) | idd (nA) | Rail drop (mV) | Largest dip (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 10.82 | -403.1 | 2.05 | 1.056 | 0.694 | 165.2 | 22.3 | 339.6 |
| ss_cold | 15.66 | -207.0 | 2.48 | 1.261 | 0.828 | 118.7 | 17.4 | 254.4 |
| ff_hot | 7.07 | -586.3 | 1.61 | 0.876 | 0.576 | 246.2 | 30.5 | 426.1 |
| ss_cold_high | 12.91 | -346.4 | 2.05 | 1.261 | 0.828 | 131.0 | 19.4 | 394.5 |
| ff_hot_low | 8.62 | -494.4 | 1.97 | 0.876 | 0.576 | 230.7 | 28.4 | 289.3 |

rst_missed and cycle_missed are 0 at every corner and both ramps, and clear_short, clear_long, zap_fired and step_fired are 0 at every corner after the 1 us ramp. All eleven rows of our own hold (keep_startup_release, _settle, _missed, _clear_short, _clear_long, _zap, _step, _cycle, _idd_typical, _idd_fast_hot and _rail_drop, stretch rows with cell = "keep_startup" in signoff/converter.toml). The rail drop is VDD - VDDS after CLEAR has held RST high for 19.5 us, the cell's largest static current. The largest dip is VDD - VDDS at its worst from 6 us after the ramp through the CLEAR tests: a switching edge of the driver or the NOR draws charge from CS for a few hundred nanoseconds. No row holds it. Its worst, 0.43 V at ff_hot, leaves VDDS 2.0 V above the falling trip.

Against the cell before this change (RPD and RF, 406 segments; the table of that run in this file's history), the releases moved by -0.12 to -0.30 us after the 1 us ramp and by -9 to -21 us after the 1 ms ramp, idd by under 1 %, and the rail drop fell from 97 to 124 mV to 17 to 31 mV. settle_ratio stays 1.61 or more.

### Other ramps

Ramps of 10 us and 100 us run once outside CI, in the run above:

| Corner | Release, 10 us (us) | Release, 100 us (us) |
|---|---|---|
| tt | 6.30 | -29.72 |
| ss_cold | 12.59 | -9.92 |
| ff_hot | 0.47 | -48.72 |
| ss_cold_high | 9.11 | -24.05 |
| ff_hot_low | 1.87 | -39.43 |

rst_missed and cycle_missed are 0 at both ramps and every corner, and after the 10 us ramp the other flags, idd and the rail drop equal those of the 1 us run. The 100 us ramp is slower than the hold, so its deck holds no CLEAR, line-step or ring events. settle_ratio is defined for the 1 us ramp only. On the 10 us ramp at ff_hot RST falls 0.47 us after the ramp ends, because the hold counts from the rising trip, 1.39 V (candidate C), passed about 6 us before the end. VX then lags VDDk by about the ramp slope times RX CX, 0.36 V/us x 0.88 us, decayed over the 0.47 us to about 0.19 V (by hand), against the bit's trip of 1.03 V at that corner.

### Bench settings

PSP gives ngspice no useful truncation error, so the step is the bench's ceiling except after a breakpoint. There ngspice restarts at a tenth of the time to the next breakpoint and doubles the step, so a train of breakpoints s apart holds the step to about 0.4 s at about 4.4 points per breakpoint. Each event has its own train, a pulse source with equal rise, top and fall: the ramps at ramp/200 and at most 200 ns, the 20 us after a 1 us ramp (where RST is released) at 40 ns, the RC steps at 50 ns, the CLEAR edges at 20 ns, the 1 us line-step and power-down edges at 5 ns (1 us/200) and the rings at 1 ns over ten periods. The quiet stretches run at the 1 us ceiling. A pulse with no top, as the earlier marks had, gives no train: at a 1 us ceiling, 150 such pulses 200 ns apart leave 40 time points in their 30 us, where 75 pulses with a rise, top and fall of 100 ns leave 1315 (tests/test_startup_bench.py). The earlier bench therefore ran at its 20 ns ceiling throughout.

With the kit's default solver, a ceiling of 200 ns, 50 ns and in some runs 20 ns, and abstol of 0.1 fA (the trip bench's), transients of this cell stopped at a switching edge with 'timestep too small' in 1 to 4 of 5 corners. The failing node was always the first node behind the supply, and in those runs replacing every rppd by an ideal resistor removed the stops; with KLU at 1 us and 500 ns ceilings it does not (next paragraph). Gear integration, backward Euler and tighter or looser tolerances did not remove them. With KLU and 10 fA abstol all ten runs pass. KLU also runs the extracted cell about 80 times faster than the default solver (5.5 s against 7 min 49 s for the five corners at a 200 ns ceiling). keep.sim.spice treats a transient that stopped early as an error (tests/test_spice.py), so the studies here never read partial vectors.

The cell's own edges inside a ramp (the reference's start, the detector's trip, the timer's snap and the release) fall at times that no train can follow. At a 1 us ceiling over the 1 ms ramp, 4 of the 5 slow decks of this cell (in its first floorplan) stopped with 'timestep too small' at the release. With the ramp's train at 500 ns, 1 of 5 stopped in the bench and none in copies of signoff's decks with the train edited by hand, which shows how thin that margin is. At 200 ns and 100 ns in the copies, and at 200 ns in the bench, all five reached their end, with the releases within 0.5 us of each other. The copies were run by hand and not kept. The ramps therefore run at ramp/200 and at most 200 ns, and all twenty decks of the run above reach their end. The node named in the message (a node of the RREF serpentine, or the rail) is not where the step fails: in the converter's cost study the same kind of name comes up with every rppd of the cell an ideal resistor, and the failing edges are the cell's (studies/converter, section Step ceiling). The CLEAR, line-step and ring events still run after the 1 us ramp only, where their rows are judged.

### Timing

Each deck at tt on one thread, on the extracted cell (ngspice alone, load average 1.1 to 1.5):

| Deck | 20 ns ceiling, earlier cell | Ceiling tied to the events, earlier cell | This cell, ramps at most 200 ns |
|---|---|---|---|
| 1 us ramp | 25.5 s, 11461 points (222 us) | 16.1 s, 5929 points | 4.6 s, 5927 points |
| 1 ms ramp | 277.3 s, 111350 points (2.2 ms) | 9.1 s, 3739 points | 12.1 s, 19004 points |

The 1 us deck takes a third of its earlier time with the same points, because the cell holds 40 rppd segments in place of 406; the 1 ms deck holds five times the points over its two ramps. The converter's powerup bench will run the slow ramp with four bits beside the cell.

## Hold by hand

`hold.py` gives the release after a 1 us ramp at tt as the time the rail takes after the ramp to reach the rising trip (RS CS = 0.890 us, to 1.83 V: 0.27 us) plus the hold, RT CT ln(VDDS / (VDDS / 2)) = 12.65 us x 0.693 = 8.77 us, with RT, CT, RS and CS from the hand formulas of the serpentine and the MIM array. It gives 9.04 us against the bench's 10.82 us (+19.7 %, within the 25 % that still fails a factor of 2 either way; tests in `test_hold.py`). The schematic cell released at 8.76 us (`signoff sim signoff/converter.toml startup --samples 0 --schematic`). A run of the earlier extracted deck with PG, TD and VT saved showed where the rest goes: the hold from PG to TD was 8.86 us, within 0.5 % of the hand value then, and on the fast ramp the extracted detector trips at VDDS = 2.40 V, 2.2 us after the ramp, not at 1.83 V.

## Runs

| Run | Command | What it gives |
|---|---|---|
| candidates | `python candidates.py --run runs/candidates` | the detector table; results.md kept |
| retention | `python retention.py --run runs/retention` | the latch retention table; results.md kept |
| startup bench | `signoff run signoff/converter.toml`, or `signoff sim signoff/converter.toml startup --samples 0` | the bench table |
| hold | `python hold.py` after the bench | the hand comparison |

Not run: the crossings (sf, fs and the mixed RC corners), mismatch samples of the cell, and the falling trip on the extracted cell.
