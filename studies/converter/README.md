# Cost of a thresholds transient

keep_converter's thresholds bench runs 56 transients a run, and the plan gives each 1 s at tt on one thread (architecture, section Budgets). `cost.py` writes one such transient on signoff's extracted cells (`signoff extract signoff/converter.toml`, the four filters, keep_bit and keep_startup) wired as keep_converter will be: each filter from VDD to its VDDK, each bit on its VDDK and VDD with OUT on 100 fF, the start-up cell's RST on all four bits. The stimulus is the reference ring in series with VDD. CLEAR is high from the start and released at 6 us, the ring starts at 8 us, and the code is read at the ring start, 15 us later, and 2 us after a final 1 us CLEAR pulse; the transient ends at 27.5 us. Two amplitudes are run, one between the hand thresholds of bits 2 and 3 (+2.802 V, code 0011) and one between bits 3 and 4 (-6.161 V, code 0111). Every ngspice run uses signoff's .spiceinit (its OSDI load order) and one thread.

`tolerance.py` runs the trip bench on the extracted keep_bit with the bench's settings, with abstol at 1 pA and with coarser steps over the ring, to show what each does to the bisected trips.

## Settings

| Setting | Initial state | Options | Quiet ceiling | Ring step | CLEAR edges |
|---|---|---|---|---|---|
| op_100n | operating point | gmin 1 fS, abstol 10 fA, KLU | 100 ns | 0.2 ns | 20 ns |
| op_500n | operating point | the same | 500 ns | 0.2 ns | 20 ns |
| op_plain_500n | operating point | gmin 1 fS, abstol 1 pA, KLU | 500 ns | 0.2 ns | 20 ns |
| nodeset_fine_500n | operating point from nodesets | abstol 10 fA | 500 ns | 0.2 ns | 20 ns |
| nodeset_500n | operating point from nodesets | abstol 1 pA | 500 ns | 0.2 ns | 20 ns |
| nodeset_1u | the same | abstol 1 pA | 1 us | 0.2 ns | 20 ns |
| nodeset_1u_bare | the same | abstol 1 pA | 1 us | 0.2 ns | no train |
| nodeset_1u_clear50n | the same | abstol 1 pA | 1 us | 0.2 ns | 50 ns |
| nodeset_1u_ring0.5n_clear50n, _ring1n, _ring1n_clear50n | the same | abstol 1 pA | 1 us | 0.5 or 1 ns | 50 or 20 ns |
| uic_500n | 0 V, a 1 us ramp (at 5 ns) and the start-up cell's own hold; CLEAR released at 22 us | abstol 1 pA | 500 ns | 0.2 ns | 20 ns |

A step train is a pulse source with equal rise, top and fall of 2.5 c, which holds the step to about c (studies/startup, section Bench settings). The CLEAR trains cover 800 ns from each CLEAR edge, where the RST edge behind the filter falls; the ring train covers the first two ring periods, as in the trip bench. The nodesets put the start-up cell in its settled state (reference running, supply good, hold over, VDDS, PG and TD at the supply, TDB and X2 at 0 V, RST high from CLEAR) and every latch clear (VX, VA and OUTB high, VG and OUT low). The reference's nodes X, Y, RS, A and DET are set from a table at -40, 27 and 125 C, read off an operating point of the earlier cell that ngspice found with its fallbacks, and taken at the temperature nearest the corner.

## Results

Run `before`: `python studies/converter/cost.py --name before --startup <old>/build/extracted/keep_startup.spice`, where `<old>` is a worktree of commit b857aaf (the start-up cell with 406 rppd) after `make all` and `signoff extract signoff/converter.toml keep_startup`. Run `after`: the same on this version. Both at tt, four runs at a time on 8 cores (load average 1.0 to 3.1). Analysis is ngspice's CPU time for the transient, wall includes loading the netlist and the operating point.

| Setting | Start-up cell | Wall (s) | Analysis (s) | Points | Newton iterations | Operating-point iterations | Fallbacks |
|---|---|---|---|---|---|---|---|
| op_100n | before | 9.6 to 13.1 | 4.00 to 5.05 | 859 to 879 | 2817 to 2877 | 4275 | all four |
| op_100n | after | 6.3 to 6.4 | 2.20 to 2.22 | 869 to 885 | 2926 to 3041 | 5465 | all four |
| op_500n | before | 10.2 to 14.8 | 4.28 to 6.77 | 722 to 754 | 3041 to 4522 | 4275 | all four |
| op_500n | after | stopped at 0.72 us | | | | | all four |
| op_plain_500n | before | 5.0 to 6.1 | 3.51 to 4.39 | 690 to 691 | 2391 to 2399 | 917 | dynamic gmin stepping |
| op_plain_500n | after | 2.7 | 1.67 to 1.68 | 677 to 692 | 2380 to 2386 | 1131 | dynamic gmin stepping |
| nodeset_fine_500n | after | 5.3 to 6.1 | 1.98 to 2.85 | 708 to 742 | 2852 to 4200 | 4668 | all four |
| nodeset_500n | before | 3.6 to 4.4 | 3.24 to 3.97 | 671 to 691 | 2316 to 2390 | 16 | none |
| nodeset_500n | after | 1.8 to 2.0 | 1.54 to 1.70 | 671 to 692 | 2194 to 2384 | 16 | none |
| nodeset_1u | after | 1.9 | 1.64 | 659 to 674 | 2348 to 2369 | 16 | none |
| nodeset_1u_ring1n_clear50n | after | 1.4 to 1.5 | 1.11 to 1.24 | 385 to 408 | 1668 to 1836 | 16 | none |
| uic_500n | before | 6.0 to 6.3 | 5.61 to 5.84 | 1112 to 1127 | 4017 to 4028 | 0 | none |
| uic_500n | after | 2.8 to 2.9 | 2.62 to 2.64 | 1118 to 1122 | 3870 to 3981 | 0 | none |

"All four" is ngspice's dynamic gmin stepping, true gmin stepping and source stepping, each failing, and then the transient operating point. Every run that reached its end read the expected codes. results.md in each run folder holds every row, both amplitudes apart.

### Initial state

The operating point fails in `op` for two reasons, and each needs its own repair:

- At abstol 10 fA (the start-up and filter benches' value) every fallback fails and ngspice finds the state only in its transient operating point, with nodesets or without (op_100n, nodeset_fine_500n: 4275 to 5465 iterations). At 1 pA, the default, the same deck needs only dynamic gmin stepping (op_plain_500n).
- From ngspice's own start the latches and the start-up cell's loops leave Newton no way to the solution without gmin stepping. With nodesets near the settled state it converges in 15 or 16 iterations at every corner, with no fallback, in all 500 transients of the nodeset settings in runs before, after and sweep_tt to sweep_ff_hot_low (section Step ceiling).

abstol at 1 pA leaves the trip bench's bisection unchanged at tt, ss_cold and ff_hot, in both polarities (run `tolerance`, `python studies/converter/tolerance.py`): every trip equals the bench's own at 0.1 fA to four digits.

The extraction writes each rppd body as a floating net with its capacitance (406 nets in the earlier start-up cell, 40 now, 31 in each bit, 7 in each filter). They are what signoff's extraction writes, and no setting of ours removes them. With abstol at 1 pA they no longer keep the operating point from converging, so no 'tool:' row is listed for them; their cost is one equation each.

uic from 0 V with a power-up ramp needs no operating point, but it runs the start-up cell's whole hold in each transient and costs 60 % more than the nodesets (uic_500n).

### Step ceiling

A 500 ns or 1 us ceiling stops with 'timestep too small' only where an edge of the start-up cell falls inside a quiet stretch: the RST edges that follow the CLEAR edges by 0.1 to 0.4 us (stops at 6.27 us, 24.13 to 24.29 us and 25.34 to 25.41 us; once, without the CLEAR trains, in the first ring period at 8.01 us), or, in the start-up bench, the timer's snap and the release during a slow ramp. Over the sweeps below, at five corners and 24 amplitudes each:

| Setting | Stopped | Transients |
|---|---|---|
| nodeset_500n | 0 | 120 |
| nodeset_1u | 0 | 120 |
| nodeset_1u_clear50n | 2 | 120 |
| nodeset_1u_bare | 22 | 120 |
| nodeset_1u_bare, every rppd of keep_startup an ideal resistor (run sweep_ideal_tt, tt only) | 4 | 24 |

Runs sweep_tt to sweep_ff_hot_low: `python studies/converter/cost.py --name sweep_<corner> --corner <corner> --sweep --settings nodeset_500n,nodeset_1u,nodeset_1u_clear50n,nodeset_1u_bare --parallel 8`. The sweep takes each bit's hand threshold in both polarities at 0.6, 1 and 1.6 times, and reads within 5 % of a threshold are not judged; every other read was right.

The message names a node between two rppd segments, of keep_filter1 in this deck and of RREF in the start-up cell alone, but that is not where the step fails: the same node is named when every rppd of the start-up cell is an ideal resistor (run sweep_ideal_tt), and the edges that fail are in the start-up cell. ngspice seems to name the first node in its order that has not converged. Probes on the start-up bench's failing decks, made outside these scripts and not kept, tried itl4, abstol, reltol, vntol, chgtol, trtol, xmu, Gear, the default solver, pivtol and pivrel: each left stops in some runs. rshunt removed them only at 1 nS or more, and at 1 nS the release after the 1 ms ramp at tt moved from -403 us to -790 us and the power cycle failed. The repair is in the bench: every edge of the start-up cell lies under a train of 20 ns (50 ns is not enough), and the quiet stretches hold no edge. In the start-up bench the ramps now run at ramp/200 and at most 200 ns, because the cell's own edges fall inside a slow ramp at times that no train can follow (studies/startup, section Bench settings).

A 27.5 us transient at 500 ns on the quiet stretches, with the ring at 0.2 ns, reaches its end with the right codes at every corner (nodeset_500n). A 1 ns ring step would cut the transient by about a quarter, but it moves the bisected trips up by one interval at tt and by up to two at ss_cold and ff_hot (run `tolerance`); 0.5 ns moves one trip by one interval, at ss_cold. The thresholds bench should keep the trip bench's 0.2 ns.

### Resistor devices

The start-up cell now holds 40 rppd segments in place of 406 (studies/startup). That halves the transient (nodeset_500n: 3.24 to 3.97 s before, 1.54 to 1.70 s after) and removes 366 floating body nets.

### Budget

Not met. One thresholds transient at the robust setting (nodeset_500n) takes 1.54 to 1.70 s of analysis at tt on one thread, against 1 s, and 56 of them about 90 s against the 60 s of a thresholds run. Two diagnostics show where the rest goes:

| Run | Change | Analysis, nodeset_500n (s) | Analysis, nodeset_1u (s) |
|---|---|---|---|
| after | none | 1.54 to 1.70 | 1.64 |
| ideal_bits | every rppd of the bits and filters an ideal resistor (`--ideal`) | 1.20 to 1.29 | 1.11 to 1.32 |
| stub_startup | keep_startup replaced by RST = CLEAR through a controlled source (`--startup studies/converter/stub_startup.spice`) | 0.80 to 0.81 | 0.76 to 0.86 |

Both diagnostics hold ideal elements and are never cells to sign off. The bits' and filters' 152 rppd segments cost about 0.35 s a transient, and the start-up cell's 38 MOS and 40 rppd about 0.8 s. The change that would close the budget is the bits' RX and pull-down and the filters' RF drawn in long segments, as keep_startup's are now (about -0.35 s), together with about 0.3 s less in the start-up cell, whose cost is now in its MOS and their Newton iterations: ideal resistors for its 40 rppd change the transient by 0.17 s or less, within the spread between runs (run ideal_startup, 1.52 to 1.59 s). The row stays listed (keep:study:converter_timing).

## Runs

| Run | Command |
|---|---|
| before | `python studies/converter/cost.py --name before --startup <old>/build/extracted/keep_startup.spice --parallel 4` |
| after | `python studies/converter/cost.py --name after --parallel 4` |
| ideal_bits | `python studies/converter/cost.py --name ideal_bits --ideal keep_filter1,keep_filter2,keep_filter3,keep_filter4,keep_bit --settings nodeset_500n,nodeset_1u --parallel 4` |
| ideal_startup | `python studies/converter/cost.py --name ideal_startup --ideal keep_startup --settings nodeset_500n,nodeset_1u --parallel 4` |
| stub_startup | `python studies/converter/cost.py --name stub_startup --startup studies/converter/stub_startup.spice --settings nodeset_500n,nodeset_1u --parallel 4` |
| sweep_&lt;corner&gt; | see section Step ceiling |
| sweep_ideal_tt | `python studies/converter/cost.py --name sweep_ideal_tt --sweep --ideal keep_startup --settings nodeset_1u_bare --parallel 8` |
| tolerance | `python studies/converter/tolerance.py --parallel 8` |

Each run folder holds results.md, results.json, the netlists it ran and every deck and log. Tests: `python -m pytest studies/converter`.

Not run: the budget at other corners than tt (the sweeps ran at 8 runs at a time, 1.5 to 2.0 s a transient, and are no timing); a whole thresholds run of 56 transients in one ngspice run, which is issue work for keep_converter's bench.

## Thresholds bench

keep_converter's thresholds bench, `benches/thresholds.sp`, runs outside CI from its own configuration, `thresholds.toml` in this folder, which includes the locked specification and lists keep_converter, the bench and the two circuit faults:

    signoff sim studies/converter/thresholds.toml thresholds --samples 0
    signoff run studies/converter/thresholds.toml --only spec,faults

The design page gives the bench, its settings and the results by corner (section Converter). About 2 % of its transients stop with 'timestep too small' at the start-up cell's node RS, which voids a signoff run, so it is not in CI (keep:bench:thresholds_stops).

| Run | What | Command |
|---|---|---|
| thresholds_hand | the bench at five corners, with the typical file holding the hand thresholds | `signoff sim` of the bench on a probe configuration equal to thresholds.toml, `--samples 0` |
| thresholds_plain | an earlier deck (CLEAR released at 6 us, ring at 8 us, trtol at its default) with the default solver and alterparam and reset, at tt, against the same deck with KLU and alter | the same, `--corner tt` |
| thresholds_plain2 | the committed deck with the default solver and alterparam and reset, at tt | the same, `--corner tt` |
| full1 | a whole `signoff run signoff/converter.toml` with the bench and the faults listed there | `signoff run signoff/converter.toml` |
| faults_sim | each fault patch applied to a clone, built, and the bench run at ss_cold and ff_hot | `signoff sim studies/converter/thresholds.toml thresholds --samples 0 --corner ss_cold` in the clone, and `--corner ff_hot` |
| stop sweeps | single transients at 24 amplitudes (each threshold at 0.7, 1.0 and 1.5 times, both polarities) at five corners, 120 a setting, with and without the CLEAR trains and with each change of the table in the design page | probe scripts, not kept |

The probe configuration, the sweep scripts and their run folders are not committed.
