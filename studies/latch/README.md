# Latch pair INV2 and INV3

The latch of `keep_bit` is two thick-oxide inverters on the bit's filtered rail VDDk (called VDD in the decks) and VSS. INV2 drives OUT from VA and INV3 drives VA from OUT, so the set state is OUT high and VA low. MPD sets the latch by pulling VA low, and MR clears it by pulling OUT low. We skew the pair so that it comes back set whenever its supply collapses and recovers, while a clear latch still holds through supply steps and through ringing of the size that trips INV1.

## Sizes

| Device | Type | W per finger (um) | Fingers | L (um) |
|---|---|---|---|---|
| INV2 PMOS (xinv2_pmos) | sg13_hv_pmos | 1.00 | 1 | 0.40 |
| INV2 NMOS (xinv2_nmos) | sg13_hv_nmos | 0.30 | 1 | 1.50 |
| INV3 PMOS (xinv3_pmos) | sg13_hv_pmos | 0.30 | 1 | 3.00 |
| INV3 NMOS (xinv3_nmos) | sg13_hv_nmos | 1.00 | 1 | 0.45 |

The PMOS bulks are on VDD and the NMOS bulks on VSS. All sizes are on the 5 nm grid and at or above the kit minimums. The sizes are those of `SIZES` in `keep/blocks/latch.py`, which draws the layout. `latch.cir` repeats them as parameters for the schematic decks, and a test in tests/test_latch.py fails when the two differ.

## Why the set state wins

On a ramp from 0 V both gates start at VSS, so both NMOS are off and both PMOS see the whole of VDD as Vsg. INV2's PMOS has 25 times the W/L of INV3's PMOS (251 uA against 10.3 uA at 3.3 V, tt), so OUT follows VDD while VA stays behind. As soon as OUT passes the NMOS threshold, INV3's NMOS (11 times the W/L of INV2's NMOS) holds VA at VSS. The 100 us and 1 ms ramps, on which the nodes follow the subthreshold currents, end set as well.

Before any device conducts, the two nodes follow VDD through their capacitances, and we add no capacitor. With these sizes a VDD step at VDD = 0 moves OUT by 0.63 of the step and VA by 0.46 (coupling bench, all corners within 0.01). INV3's long PMOS gate (0.9 um2) sits over the n-well on VDD and couples OUT to the rail, while INV2's PMOS gate on VA is only 0.4 um2 and INV2's long NMOS gate couples VA to VSS. The capacitive side therefore also points to the set state, which matters for the 10 ns ramps and for the fast collapses, where the nodes move before the devices can.

## How the sizes were chosen

The starting point in the plan (INV2 PMOS 2 x 1/0.4, INV2 NMOS 0.3/2, INV3 PMOS 0.3/2, INV3 NMOS 2 x 1/0.45) passed the power-up, collapse and step tests on the bare latch in early runs, which are not kept. Its capacitive division leans the wrong way, though (OUT 0.46, VA 0.49 at tt), because INV2's wide PMOS gate on VA couples VA to VDD. As a result, 10 fF of extra load on OUT turns the 10 ns ramp clear at ss_cold and the -1.2 V collapse clear at tt, sf and fs. OUT will carry MR's drain, the buffer's gate and wiring, so we moved the capacitive balance toward OUT.

Pushing the skew further has a cost. A clear latch sees the 50 MHz ringing on VDDk that INV1 is meant to detect. Our reading is that on the rebound VA lags VDDk behind the weak INV3 PMOS, so INV2's PMOS can charge OUT by itself. With INV3 PMOS and INV2 NMOS at L = 4 um a clear latch sets on ringing with Va = -2 V at ff_hot and ff_hot_low. That was inside the Vtrip range of 1.5 to 2.5 V that the plan gave when this study ran, the earlier figure. The chosen sizes sit between the two. They take 10 fF on OUT at every corner and stay clear through ringing with Va of +-3 V at every corner. The landed keep_bit trips at 1.03 to 1.31 V positive and 1.33 to 1.71 V negative over the five corners after extraction, and its trip bench bisects up to 1.6 times the typical, 1.92 V positive and 2.48 V negative (studies/bit, section Trips after extraction). -2 V lies inside that negative bracket, and +-3 V lies above both brackets.

| Test (corners at which it fails) | Starting point | Chosen | Strong skew |
|---|---|---|---|
| Sizes (INV2 P, INV2 N, INV3 P, INV3 N) | 2 x 1/0.4, 0.3/2, 0.3/2, 2 x 1/0.45 | 1/0.4, 0.3/1.5, 0.3/3, 1/0.45 | 1/0.4, 0.3/4, 0.3/4, 2 x 1/0.45 |
| Share of a VDD step at VDD = 0, tt | OUT 0.462, VA 0.494 | OUT 0.628, VA 0.459 | OUT 0.537, VA 0.307 |
| 10 ns ramp, 10 fF on OUT | ss_cold, ss_cold_high | none | none |
| 10 ns ramp, 20 fF on OUT | tt, ss_cold, ss_cold_high, sf, fs | ss_cold, ss_cold_high | none |
| -1.2 V collapse, 10 fF on OUT | tt, sf, fs | none | none |
| -1.2 V collapse, 20 fF on OUT | all seven | none | none |
| Ringing from clear, Va = +2.5 V | none | none | ff_hot_low |
| Ringing from clear, Va = +3 V | none | none | ff_hot, ff_hot_low |
| Ringing from clear, Va = -2 V | none | none | ff_hot, ff_hot_low |
| Ringing from clear, Va = -3 V | none | none | tt, ss_cold, ff_hot, ff_hot_low, sf, fs |
| Ringing from clear, Va = -3.5 V | ff_hot_low | ff_hot_low | all seven |

The full comparison, including the cases not repeated here, is in `runs/variants/variants.md`.

## Results

Every result below is for the chosen sizes at the five corners of the plan and the crossings sf and fs (3.3 V, 27 C). A run counts as set when OUT ends above 0.9 VDD and VA below 0.1 VDD, and as clear the other way round. Every run reached its stop time within the step limit.

### Power-up from 0 V

VDD ramps from 0 V to the corner supply and then holds for 20 % of the ramp (at least 1 us). The operating point at VDD = 0 gives 0 V on both nodes in every run.

| Corner | 10 ns | 1 us | 100 us | 1 ms | VDD at which OUT - VA reaches 0.5 V |
|---|---|---|---|---|---|
| tt (3.3 V, 27 C) | set | set | set | set | 0.50 to 1.17 V |
| ss_cold (2.97 V, -40 C) | set | set | set | set | 0.71 to 1.33 V |
| ff_hot (3.63 V, 125 C) | set | set | set | set | 0.50 to 0.96 V |
| ss_cold_high (3.63 V, -40 C) | set | set | set | set | 0.72 to 1.35 V |
| ff_hot_low (2.97 V, 125 C) | set | set | set | set | 0.50 to 0.92 V |
| sf (3.3 V, 27 C) | set | set | set | set | 0.50 to 1.19 V |
| fs (3.3 V, 27 C) | set | set | set | set | 0.50 to 1.15 V |

VA never rose above OUT by more than 0.1 mV in any of these runs.

### Collapse from the set state

The latch starts set at the corner supply. VDD falls in 1 ns to 0 V or to -1.2 V, stays there for 10 ns and returns in 10 ns. A slow case falls in 1 us to 0 V, stays 10 us and returns in 1 us. The cell gives the final state and, in parentheses, the lowest OUT - VA from the start of the rise.

| Corner | To 0 V, fast | To -1.2 V, fast | To 0 V, slow |
|---|---|---|---|
| tt | set (0.39 V) | set (0.10 V) | set (0.17 V) |
| ss_cold | set (0.52 V) | set (0.25 V) | set (0.35 V) |
| ff_hot | set (0.21 V) | set (-0.05 V) | set (0.00 V) |
| ss_cold_high | set (0.52 V) | set (0.25 V) | set (0.35 V) |
| ff_hot_low | set (0.21 V) | set (-0.05 V) | set (0.00 V) |
| sf | set (0.40 V) | set (0.08 V) | set (0.18 V) |
| fs | set (0.39 V) | set (0.12 V) | set (0.17 V) |

At -1.2 V the junctions clamp both nodes between -0.5 and -0.76 V. The hot corners are the closest case, because there VA sits 51 mV above OUT at the bottom and the rise has to win it back. In the slow case at the hot corners both nodes discharge to 0 V during the 10 us, and the recovery is an ordinary 1 us power-up.

### Supply steps

The latch starts in the given state at the corner supply. VDD steps by +10 % or -10 % with a 1 us edge, holds 5 us, returns with a 1 us edge and holds 5 us.

| Corner | Clear, +10 % | Clear, -10 % | Set, +10 % | Set, -10 % | Highest OUT from clear |
|---|---|---|---|---|---|
| tt | clear | clear | set | set | 0.04 mV |
| ss_cold | clear | clear | set | set | 0.03 mV |
| ff_hot | clear | clear | set | set | 0.06 mV |
| ss_cold_high | clear | clear | set | set | 0.03 mV |
| ff_hot_low | clear | clear | set | set | 0.06 mV |
| sf | clear | clear | set | set | 0.04 mV |
| fs | clear | clear | set | set | 0.04 mV |

### Currents for MPD and MR

Both currents are saturation drain currents with the gate and drain at VSS and the source and bulk at Vsg. The last two columns compare INV3's PMOS with a minimum NMOS (0.3/0.45) at Vgs = Vds equal to the same voltage.

| Corner | Vsg (V) | INV2 PMOS | INV3 PMOS | NMOS 0.3/0.45 | NMOS / INV3 PMOS |
|---|---|---|---|---|---|
| tt | 3.30 | 251.3 uA | 10.26 uA | 174.1 uA | 17.0 |
| tt | 5.50 | 601.6 uA | 28.58 uA | 358.8 uA | 12.6 |
| ss_cold | 5.17 | 438.2 uA | 28.87 uA | 299.3 uA | 10.4 |
| ff_hot | 5.83 | 701.1 uA | 25.53 uA | 406.9 uA | 15.9 |
| ss_cold_high | 5.83 | 508.3 uA | 35.61 uA | 363.3 uA | 10.2 |
| ff_hot_low | 5.17 | 573.9 uA | 20.40 uA | 336.0 uA | 16.5 |
| sf | 3.30 | 276.1 uA | 10.70 uA | 160.1 uA | 15.0 |
| sf | 5.50 | 671.3 uA | 29.61 uA | 331.3 uA | 11.2 |

For MPD, INV3's PMOS gives 10.3 uA at Vsg = 3.3 V and 28.6 uA at 5.5 V (tt). Even at Vsg = VDD + 2.2 V a minimum NMOS with the same drive carries at least 10 times as much at every corner, so MPD can stay small and the margin of 2 leaves room for a gate drive below VDDk. MPD's real gate voltage at trip comes from INV1 and is checked on the `keep_bit` bench.

For MR, INV2's PMOS gives 251 uA at Vsg = 3.3 V (tt) and 276 uA at sf, so MR must carry about 0.5 to 0.55 mA to clear the latch with a margin of 2 while MPD holds VA low. Scaling the minimum NMOS suggests about 1 um at 0.45 um, which is to be sized at the corners with MR itself. Halving INV2's PMOS from the starting point halved this current.

All corners at 3.3 V and 5.5 V are in `runs/standard/results.md`.

### Ringing and load

These two studies go beyond the requirements. In the ringing study VDD carries the damped sine of eq. (1) with f = 50 MHz and Da = 2.62e7 1/s around the corner supply, starting 100 ns into the run, and the state is read at 1.1 us. Va is the amplitude in eq. (1), so the first lobe reaches 0.88 Va.

| Corner | Clear, Va = +2 to +4 V | Clear, Va = -2 to -3 V | Clear, Va = -3.5 V | Clear, Va = -4 V | Set, Va = +-3 V and +-4 V |
|---|---|---|---|---|---|
| tt | clear | clear | clear | clear | set |
| ss_cold | clear | clear | clear | clear | set |
| ff_hot | clear | clear | clear | set | set |
| ss_cold_high | clear | clear | clear | clear | set |
| ff_hot_low | clear | clear | set | set | set |
| sf | clear | clear | clear | clear | set |
| fs | clear | clear | clear | clear | set |

The clear runs that set are those in which the first lobe takes VDD to about 0 V (-0.11 V at ff_hot_low with Va = -3.5 V, 0.11 V at ff_hot with Va = -4 V). That is a collapse, and a collapse is meant to record a hit.

In the load study a capacitor from OUT to VSS is added to the 10 ns ramp and to the fast -1.2 V collapse.

| Corner | 10 ns ramp, 10 fF | 20 fF | 30 fF | -1.2 V collapse, 10 fF | 20 fF | 30 fF |
|---|---|---|---|---|---|---|
| tt | set | set | clear | set | set | clear |
| ss_cold | set | clear | clear | set | set | clear |
| ff_hot | set | set | set | set | set | clear |
| ss_cold_high | set | clear | clear | set | set | clear |
| ff_hot_low | set | set | set | set | set | clear |
| sf | set | set | clear | set | set | clear |
| fs | set | set | clear | set | set | clear |

OUT should therefore carry no more than about 10 fF to VSS beyond the latch itself, and the extracted `keep_bit` must be checked against this.

### Extracted layout

`extracted.py` runs `signoff extract` on `keep_latch` as drawn by `keep/blocks/latch.py` (Magic's flat netlist with its wiring capacitance) and repeats the power-up, collapse and step benches on it at the same seven corners. Every case ends as in the schematic runs.

| Corner | Power-up, all four ramps | To 0 V, fast | To -1.2 V, fast | To 0 V, slow | Steps from clear and from set |
|---|---|---|---|---|---|
| tt | set | set (0.42 V) | set (0.13 V) | set (0.20 V) | held |
| ss_cold | set | set (0.54 V) | set (0.27 V) | set (0.37 V) | held |
| ff_hot | set | set (0.25 V) | set (-0.05 V) | set (0.01 V) | held |
| ss_cold_high | set | set (0.54 V) | set (0.27 V) | set (0.37 V) | held |
| ff_hot_low | set | set (0.25 V) | set (-0.05 V) | set (0.01 V) | held |
| sf | set | set (0.42 V) | set (0.11 V) | set (0.20 V) | held |
| fs | set | set (0.41 V) | set (0.14 V) | set (0.19 V) | held |

The table is from `runs/extracted/results.md`. The ringing, load and current benches were not repeated on the extracted netlist.

## Simulation set-up

The decks use ngspice 45 with the kit's `cornerMOShv.lib` sections mos_tt, mos_ss, mos_ff, mos_sf and mos_fs and `.temp` for temperature. `run.py` writes a `conditions.cir` (corner, supply, options and the bench parameters) into one folder per run, copies the kit's `.spiceinit`, `latch.cir` and the deck beside it, and runs `ngspice -b` with one thread (`set num_threads=1`, OMP_NUM_THREADS=1), four runs at a time. The kit's `.spiceinit` loads the OSDI models from `$PDK_ROOT/$PDK`, so `run.py` sets PDK=ihp-sg13g2 for ngspice. Each transient stops after 1,000,000 steps, and a run that stops early is reported as incomplete.

Two settings differ from the defaults, and both matter. The default gmin of 1 pS passes more current than the devices do at -40 C and low VDD, so we use 1 fS with abstol 0.1 fA. The PSP devices also give ngspice no truncation error (the step count of every transient is within 4 % of its length over tmax), so the step is set only by tmax. We cap it at 20 ns and at a small part of each edge (ramp/200, a 20th of a collapse edge, a 50th of a step edge, and 0.1 ns under ringing). In early runs with the starting-point sizes several ss_cold and ss_cold_high ramps of 100 us and 1 ms ended clear. With a step of ramp/200 (5 us on the 1 ms ramp) the latch went from OUT ahead of VA to clear within one step near VDD = 0.8 V, where its regeneration takes a few microseconds, and with the default gmin a DC sweep at ss_cold left OUT far below VDD at low VDD. With the settings above those ramps ended set.

`python3 run.py --tight` repeats every bench with a quarter of the step and gmin of 0.1 fS. Every final state is the same as in the standard runs, the node voltages in the tables agree within 1 mV, and the VDD at which the latch resolves agrees within 0.01 V (`runs/tight/results.md`). A tighter abstol and reltol (0.01 fA, 1e-4) made two ss_cold_high collapses stop with "timestep too small" and the ss_cold 1 ms ramp reach the step limit, so that set was dropped.

To run a deck by hand, put a `conditions.cir` like the one in any run folder next to it.

## What was run and what was not

The following were run in full for the chosen sizes, with the decks and runner in this folder, at the five corners and at sf and fs:

- power-up ramps of 10 ns, 1 us, 100 us and 1 ms
- collapses from the set state to 0 V and to -1.2 V (1 ns fall, 10 ns at the bottom, 10 ns rise) and a slow collapse to 0 V
- +10 % and -10 % steps with 1 us edges from the clear and from the set state
- PMOS saturation currents at 3.3 V, 5.5 V and VDD + 2.2 V
- the capacitive share at VDD = 0, the ringing study and the load study
- the tight repeat of all of the above

The comparison of the three size sets was run in full with `variants.py`.

`extracted.py` was run in full for the power-up, collapse and step benches on the extracted layout.

Not run: the ringing, load and current benches on the extracted layout, mismatch or Monte Carlo, the crossings ss at 125 C and ff at -40 C, MPD, MR, INV1 and the output buffer as devices, the filtered rail itself, and device stress at the 5.5 V and higher voltages that the currents and the ringing apply. The load study stands in for MR's drain and the buffer's gate with a linear capacitor. The `keep_bit` benches and signoff were not run.

## Files

| File | Contents |
|---|---|
| `latch.cir` | latch subcircuit with the chosen sizes |
| `power_up.cir` | VDD ramp from 0 V |
| `collapse.cir` | supply collapse from the set state |
| `step.cir` | supply step with 1 us edges |
| `currents.cir` | PMOS saturation currents and the reference NMOS |
| `coupling.cir` | capacitive share of a VDD step at VDD = 0 |
| `ringing.cir` | damped 50 MHz ringing on VDD |
| `run.py` | runner, writes `runs/standard/results.md` or, with `--tight`, `runs/tight/results.md` |
| `variants.py` | size-set comparison, writes `runs/variants/variants.md` |
| `extracted.py` | power-up, collapse and step benches on the extracted `keep_latch`, writes `runs/extracted/results.md` |

Everything under `runs/` is generated by the three scripts, and the repository's `.gitignore` keeps it out of git, so the tables in this file are the record.
