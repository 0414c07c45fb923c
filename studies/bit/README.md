# Trip level of keep_bit

INV1 of the bit compares the ringing rail VDDK with VX, which RX and CX hold at the rail's mean. While VDDK rises above VX by more than a threshold, MP1 pulls VG up against the pull-down, and MPD then sets the latch. The trip is the least ringing amplitude Va that leaves the bit set. This study sizes MP1 and the pull-down for the lowest trip whose spread over seven corners stays within +-15 % in both polarities, and checks the two current ratios that the set and reset devices need.

## Bench

One source drives VDD and VDDK together with eq. (1) of the converter paper, `sin(V0 Va 50meg 100n 2.62e7)`, so the bit sees the whole ring. RST holds MR on until 40 ns and falls in 1 ns. The bit must be clear at td = 100 ns (Q and OUT below 0.1 V0), and at td + 500 ns it counts as set with Q and OUT above 0.9 V0 and as clear with both below 0.1 V0. Anything else, and a run whose last time point falls short of the stop time, stops the study with the run folder named.

The trip is found by bisection in log amplitude between 0.5 V and 6 V, in 10 steps after checking that 0.5 V stays clear and 6 V sets, so the last interval is 0.24 % wide. The tables give its geometric centre to 3 significant digits. Deviations and the choice use the unrounded centres. A trip outside the bracket is reported as such and never clipped.

The step is held at 0.1 ns over the whole 600 ns (about 6000 points), with the latch study's gmin of 1e-15 S. A transient takes 1.3 to 1.5 s on one thread. With the step at 0.025 ns, variant D gave the same bisection path at tt, ff_hot and ss_cold in both polarities (run `tmax_25ps_check`), and a sweep in 0.07 % steps around its negative tt trip found a single clean boundary.

The current ratios use the variant's own subcircuits at DC. MPD over MP3 is taken at the rail peak of the positive trip, S = V0 + 0.88 Va: MPD's gate and MP3's source and bulk at S, MP3's gate (OUT) at 0 V, and both drains held at S/2. MR over MP2 is taken with MR's gate and MP2's source at V0, MP2's gate (VA) at 0 V and both drains (OUT) at V0/2. Both must be at least 2.

## Running

```
build/venv/bin/python studies/bit/run.py
build/venv/bin/python studies/bit/run.py --variants C,F --corners tt,ff_hot --name short
build/venv/bin/python studies/bit/run.py --netlist build/extracted/keep_bit.spice --subckt keep_bit
build/venv/bin/python -m pytest studies/bit
```

The first command runs every variant at every corner and polarity, the ratios, the choice, the chosen variant with MPD at 0.3/6 um and the bit 4 clamp, in about 11 minutes with five runs in parallel. Each run writes `results.md` and `results.json` to `runs/<name>/`. With `--netlist` the cell's ports are read from its `.subckt` line and must be VDDK, VDD, VSS, RST and Q in any order. `--out-node` names the latch output inside the cell when the extracted net is not called `out`. On a netlist file only the trip table is run.

The scripts hold their own questions only. The corner table, the corner lines of a deck, the editing of the trip bench, SPICE numbers and the run of one ngspice job in its own folder, alone or several in parallel, come from keep/sim/spice.py. After that code moved there, the decks of every script came out byte for byte the same, and confirm and collapse were re-run with the same tables (section Runs, runs `schematic_f`, `confirm` and `collapse`).

## Results

Run `schematic`, with RX at 26 segments of 0.5/38.5 um (about 510 kohm) and MPD at 1/0.45 um. Each range is the lowest and highest deviation over the seven corners.

| Variant | MP1 (um) | Pull-down | tt trip pos (V) | Range pos (%) | tt trip neg (V) | Range neg (%) |
|---|---|---|---|---|---|---|
| A | 2/0.45 | nmos 0.3/2 | 1.43 | -20.6 to +16.0 | 1.85 | -20.6 to +16.2 |
| B | 8/0.45 | nmos 0.3/10 | 0.864 | -27.6 to +19.1 | 1.12 | -27.8 to +19.1 |
| E | 2/0.45 | rppd 0.5 x 50 um | 1.44 | -10.3 to +7.0 | 1.86 | -10.6 to +7.0 |
| C | 2/0.45 | rppd 0.5 x 100 um | 1.22 | -13.8 to +9.4 | 1.58 | -13.8 to +9.7 |
| F | 2/0.45 | rppd 0.5 x 125 um | 1.17 | -14.6 to +10.5 | 1.51 | -14.8 to +10.5 |
| G | 2/0.45 | rppd 0.5 x 150 um | 1.13 | -15.4 to +11.0 | 1.46 | -15.6 to +11.3 |
| H | 2/0.45 | rppd 0.5 x 175 um | 1.11 | -16.2 to +11.5 | 1.43 | -16.4 to +11.5 |
| I | 2/0.45 | rppd 0.5 x 200 um | 1.09 | -17.0 to +12.1 | 1.41 | -17.2 to +12.1 |
| D | 2/0.45 | rppd 0.5 x 300 um | 1.05 | -18.6 to +12.9 | 1.36 | -18.6 to +13.2 |
| J | 2/0.45 | rppd 0.5 x 400 um | 1.04 | -19.2 to +13.4 | 1.34 | -19.4 to +13.4 |
| K | 4/0.45 | rppd 0.5 x 50 um | 1.23 | -13.3 to +9.1 | 1.59 | -13.3 to +9.4 |
| L | 4/0.45 | rppd 0.5 x 100 um | 1.07 | -16.4 to +11.8 | 1.38 | -16.6 to +11.8 |
| M | 4/0.45 | rppd 0.5 x 200 um | 0.976 | -19.8 to +14.0 | 1.26 | -19.8 to +14.3 |

The full tables of the same run follow, by corner.

Positive trip in V, with the deviation from tt in per cent:

| Corner | A | B | C | D | E | F | G | H | I | J | K | L | M |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.43 | 0.864 | 1.22 | 1.05 | 1.44 | 1.17 | 1.13 | 1.11 | 1.09 | 1.04 | 1.23 | 1.07 | 0.976 |
| ss_cold | 1.59 (+10.7) | 1.02 (+17.7) | 1.34 (+9.4) | 1.19 (+12.9) | 1.54 (+7.0) | 1.29 (+10.5) | 1.26 (+11.0) | 1.23 (+11.5) | 1.22 (+12.1) | 1.18 (+13.4) | 1.34 (+9.1) | 1.20 (+11.8) | 1.11 (+14.0) |
| ff_hot | 1.20 (-16.0) | 0.640 (-26.0) | 1.05 (-13.8) | 0.856 (-18.6) | 1.29 (-10.3) | 0.997 (-14.6) | 0.957 (-15.4) | 0.927 (-16.2) | 0.903 (-17.0) | 0.841 (-19.2) | 1.06 (-13.3) | 0.894 (-16.4) | 0.782 (-19.8) |
| ss_cold_high | 1.66 (+16.0) | 1.03 (+19.1) | 1.33 (+9.1) | 1.18 (+12.6) | 1.54 (+6.8) | 1.29 (+10.2) | 1.25 (+10.7) | 1.23 (+11.3) | 1.22 (+11.8) | 1.18 (+13.2) | 1.34 (+9.1) | 1.19 (+11.5) | 1.11 (+13.7) |
| ff_hot_low | 1.14 (-20.6) | 0.626 (-27.6) | 1.06 (-13.5) | 0.858 (-18.4) | 1.29 (-10.1) | 1.00 (-14.4) | 0.959 (-15.2) | 0.929 (-16.0) | 0.905 (-16.8) | 0.843 (-19.0) | 1.07 (-13.1) | 0.896 (-16.2) | 0.784 (-19.6) |
| sf | 1.38 (-3.8) | 0.825 (-4.5) | 1.19 (-2.9) | 1.02 (-3.3) | 1.41 (-2.2) | 1.14 (-2.6) | 1.10 (-2.9) | 1.07 (-3.1) | 1.05 (-3.1) | 1.00 (-3.6) | 1.20 (-2.6) | 1.04 (-2.9) | 0.941 (-3.6) |
| fs | 1.48 (+3.7) | 0.903 (+4.5) | 1.25 (+2.5) | 1.09 (+3.2) | 1.47 (+2.0) | 1.20 (+3.0) | 1.16 (+3.0) | 1.14 (+3.0) | 1.12 (+3.0) | 1.08 (+3.2) | 1.26 (+2.5) | 1.10 (+3.0) | 1.01 (+3.2) |

Negative trip (|Va|) in V, with the deviation from tt in per cent:

| Corner | A | B | C | D | E | F | G | H | I | J | K | L | M |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.85 | 1.12 | 1.58 | 1.36 | 1.86 | 1.51 | 1.46 | 1.43 | 1.41 | 1.34 | 1.59 | 1.38 | 1.26 |
| ss_cold | 2.05 (+11.0) | 1.32 (+17.7) | 1.73 (+9.7) | 1.54 (+13.2) | 1.99 (+7.0) | 1.67 (+10.5) | 1.63 (+11.3) | 1.60 (+11.5) | 1.58 (+12.1) | 1.52 (+13.4) | 1.74 (+9.4) | 1.55 (+11.8) | 1.44 (+14.3) |
| ff_hot | 1.55 (-16.0) | 0.825 (-26.2) | 1.36 (-13.8) | 1.10 (-18.6) | 1.66 (-10.6) | 1.29 (-14.8) | 1.23 (-15.6) | 1.20 (-16.4) | 1.16 (-17.2) | 1.08 (-19.4) | 1.38 (-13.3) | 1.15 (-16.6) | 1.01 (-19.8) |
| ss_cold_high | 2.15 (+16.2) | 1.33 (+19.1) | 1.73 (+9.4) | 1.53 (+12.9) | 1.99 (+6.8) | 1.66 (+10.2) | 1.62 (+11.0) | 1.59 (+11.3) | 1.57 (+11.8) | 1.52 (+13.2) | 1.73 (+9.1) | 1.54 (+11.5) | 1.44 (+14.0) |
| ff_hot_low | 1.47 (-20.6) | 0.807 (-27.8) | 1.36 (-13.5) | 1.11 (-18.4) | 1.67 (-10.3) | 1.29 (-14.6) | 1.24 (-15.4) | 1.20 (-16.2) | 1.17 (-17.0) | 1.09 (-19.2) | 1.38 (-13.3) | 1.16 (-16.4) | 1.01 (-19.6) |
| sf | 1.78 (-3.6) | 1.07 (-4.5) | 1.54 (-2.6) | 1.31 (-3.3) | 1.82 (-2.2) | 1.47 (-2.9) | 1.42 (-2.9) | 1.39 (-3.1) | 1.36 (-3.1) | 1.30 (-3.3) | 1.55 (-2.6) | 1.34 (-2.9) | 1.22 (-3.3) |
| fs | 1.92 (+3.7) | 1.16 (+4.2) | 1.62 (+2.7) | 1.40 (+3.2) | 1.90 (+2.0) | 1.55 (+2.7) | 1.51 (+3.0) | 1.47 (+3.0) | 1.45 (+3.0) | 1.39 (+3.2) | 1.63 (+2.5) | 1.42 (+3.0) | 1.30 (+3.5) |

The spread follows the trip. A longer rppd or a wider MP1 lowers the trip, while the fall at ff_hot and ff_hot_low stays between 0.15 and 0.2 V with rppd, so in per cent it grows as the trip falls. Every rppd sizing below about 1.15 V at tt leaves the +-15 % window. The nmos pull-downs spread about twice as much as rppd at the same trip (A against E). The negative trip is about 1.29 times the positive one in every variant. A negative ring first rises above V0 half a period later, when the envelope has fallen by exp(-2.62e7 x 10 ns) = 0.77.

We choose F, MP1 2/0.45 um and an rppd pull-down of 5 segments of 0.5/25 um. Its worst deviation is -14.8 % (ff_hot, negative), only 0.2 points inside the window, while the bisection leaves each trip uncertain by up to 0.12 %, or about 0.25 points on a deviation. C (100 um, 1.22 V, -13.8 %) was the sizing to fall back on had the extracted cell spread further, and it does not (Extracted cell).

| Corner | Trip pos (V) | Deviation pos (%) | Trip neg (V) | Deviation neg (%) |
|---|---|---|---|---|
| tt | 1.17 | +0.0 | 1.51 | +0.0 |
| ss_cold | 1.29 | +10.5 | 1.67 | +10.5 |
| ff_hot | 0.997 | -14.6 | 1.29 | -14.8 |
| ss_cold_high | 1.29 | +10.2 | 1.66 | +10.2 |
| ff_hot_low | 1.00 | -14.4 | 1.29 | -14.6 |
| sf | 1.14 | -2.6 | 1.47 | -2.9 |
| fs | 1.20 | +3.0 | 1.55 | +2.7 |

Both current ratios hold with a wide margin in every variant. MPD over MP3 lies between 30.6 and 55.9, and MR over MP2 between 3.86 (sf) and 5.37 (fs). MR over MP2 does not depend on the variant.

| Corner | Rail peak S (V) | MPD (uA) | MP3 (uA) | MPD/MP3 | MR (uA) | MP2 (uA) | MR/MP2 |
|---|---|---|---|---|---|---|---|
| tt | 4.33 | 714.6 | 17.22 | 41.5 | 979.2 | 214.9 | 4.56 |
| ss_cold | 4.11 | 634.9 | 17.95 | 35.4 | 811.9 | 160.3 | 5.07 |
| ff_hot | 4.51 | 730.0 | 14.76 | 49.5 | 1063.0 | 259.4 | 4.10 |
| ss_cold_high | 4.76 | 754.6 | 23.59 | 32.0 | 1084.2 | 221.8 | 4.89 |
| ff_hot_low | 3.85 | 581.5 | 10.85 | 53.6 | 764.1 | 176.5 | 4.33 |
| sf | 4.30 | 665.1 | 17.62 | 37.8 | 918.1 | 237.6 | 3.86 |
| fs | 4.36 | 764.5 | 16.77 | 45.6 | 1038.4 | 193.4 | 5.37 |

The latch study's own current bench gives a second figure for both ratios at tt. A minimum NMOS (0.3/0.45 um) carries 174.1 uA at 3.3 V, so MR's 2 um would carry 1161 uA against MP2's 251.3 uA, a ratio of 4.6 against the 4.56 above, where both drains sit at V0/2. For MPD the same bench gives 56.5 at 3.3 V and 41.8 at 5.5 V, and the 41.5 above at 4.33 V lies in that range, lower because both drains sit at S/2.

With MPD narrowed to 0.3/6 um, F trips at 1.34 to 1.49 times its typical positive trip at the five main corners (1.67 V at tt, 1.57 to 1.74 V elsewhere). Every corner moves past +25 %, so the narrowed pull-down fails the spread row, and none leaves the window of 0.6 to 1.6 times the typical trip, so the thresholds bench can still bisect it.

| Corner | Trip pos (V) | Against F's typical |
|---|---|---|
| tt | 1.67 | 1.43 |
| ss_cold | 1.71 | 1.47 |
| ff_hot | 1.60 | 1.37 |
| ss_cold_high | 1.74 | 1.49 |
| ff_hot_low | 1.57 | 1.34 |

The chosen trip, 1.168 V positive at tt, puts T4 at 1.168 V / 0.2 = 5.84 V, so the rail clamp must hold at least 3.63 V + 0.88 x 1.25 x T4 = 10.05 V for bit 4 to set.

## Extracted cell

Run `extracted` repeats the trip table on keep_bit as drawn with F, extracted by `signoff extract signoff/converter.toml keep_bit` (Magic, with 263 wiring capacitors). The extracted bit trips 2 to 3 % above the schematic and spreads a little less, within -14.2 % and +10.5 %. A transient takes 2.8 s on average, against 1.4 s on the schematic.

| Corner | Schematic pos (V) | Extracted pos (V) | Deviation pos (%) | Schematic neg (V) | Extracted neg (V) | Deviation neg (%) |
|---|---|---|---|---|---|---|
| tt | 1.17 | 1.20 | +0.0 | 1.51 | 1.54 | +0.0 |
| ss_cold | 1.29 | 1.32 | +9.9 | 1.67 | 1.70 | +10.5 |
| ff_hot | 0.997 | 1.03 | -14.2 | 1.29 | 1.32 | -14.2 |
| ss_cold_high | 1.29 | 1.31 | +9.7 | 1.66 | 1.70 | +10.2 |
| ff_hot_low | 1.00 | 1.03 | -14.0 | 1.29 | 1.32 | -14.2 |
| sf | 1.14 | 1.16 | -2.9 | 1.47 | 1.50 | -2.6 |
| fs | 1.20 | 1.23 | +2.7 | 1.55 | 1.59 | +3.0 |

## Confirmation of the trips

`confirm.py` reads a run's results.json and simulates the chosen variant once at 0.95, 0.99, 1.01 and 1.05 times each bisected trip, outside the bisection code. In run `confirm` (schematic, tt, ff_hot_low and ss_cold_high, both polarities) all 24 transients fell on the expected side: clear below the trip and set above it.

## Supply collapse

`collapse.py` starts the bit set and takes VDD and VDDK together to 0 V or to -1.2 V (1 ns fall, 10 ns at the bottom, 10 ns rise), as in the latch study's fast collapses. RST stays low and VX stays near V0 on CX, so INV1 stays off on the way back and only the latch's skew brings it back. OUT now carries MR's drain, the buffer's input and the bit's wiring. In run `collapse` every case ended set, on the schematic and on the extracted cell. The table gives the lowest OUT - VA after the rise begins.

| Corner | Schematic, to 0 V | Schematic, to -1.2 V | Extracted, to 0 V | Extracted, to -1.2 V |
|---|---|---|---|---|
| tt | 0.39 | 0.15 | 0.42 | 0.17 |
| ss_cold | 0.51 | 0.21 | 0.53 | 0.23 |
| ff_hot | 0.22 | 0.06 | 0.27 | 0.06 |
| ss_cold_high | 0.51 | 0.21 | 0.53 | 0.23 |
| ff_hot_low | 0.22 | 0.06 | 0.27 | 0.06 |
| sf | 0.40 | 0.15 | 0.42 | 0.17 |
| fs | 0.39 | 0.15 | 0.42 | 0.16 |

In the extracted netlist OUT has 8.95 fF of wiring capacitance, against 4.49 fF in the extracted keep_latch alone. With MR's drain and the 0.38 um2 of buffer gate added, OUT carries about 7 fF beyond the latch, under the 10 fF that the latch study allows. The hot corners at -1.2 V are the closest case, as in the latch study. The schematic margins to 0 V agree with the bare latch's within 0.01 V (0.39 V against 0.39 V at tt, 0.22 V against 0.21 V at ff_hot), while at -1.2 V the bit does better than the bare latch (0.06 V against -0.05 V at ff_hot).

## Trip bench

benches/bit_trip.sp is the bench that signoff runs on the extracted keep_bit at the five corners and for 30 mismatch samples at tt. One source rings VDD and VDDK together with eq. (1), in series with the supply. RST is high from t = 0 and falls at 1 us, 2 us before the ring starts at 3 us. Q is read at the ring start (must be clear), 15 us after it (set above 0.8 V0, clear below 0.2 V0), and 2 us after a 1 us RST pulse (must be clear). Each wrong read, and a late read between the two levels, counts in codes_wrong.

Per polarity the bench bisects Va in log amplitude from 0.6 to 1.6 times the committed typical trip (benches/bit_typical.sp), 7 steps in one ngspice run with alterparam and reset, so the last interval is 0.77 % wide. A bracket end is simulated only when all 7 steps went one way. A bit set at the lower end prints half that end, and a bit clear at the upper end twice it, with both interval ends equal to that figure. The bench prints trip_pos and trip_neg (the geometric centre of the last interval), their ends (_lo, _hi), their deviations from the committed typical (_dev, in per cent), codes_wrong, and the count of transients and time points.

The typical file holds the centres of the bench's own tt run, 1.1985 V and 1.5499 V. Rerun with those values, the bench at tt gives intervals of 1.1924 to 1.2016 V and 1.5420 to 1.5539 V, which hold them, and a deviation of -0.13 % in both polarities.

tests/test_bit_trip.py runs the bench on an ideal stand-in for the bit (tests/cases/bit_trip_ideal.spice), which sets as soon as VDDK passes the supply by a set level. Its trip is then the level over the peak of sin(wt) exp(-Da t), 0.8803 on the first lobe of a positive ring and 0.6774 on the first rise of a negative one, half a period later. At level 1 V and 2 V both bench intervals hold 1/0.8803 and 1/0.6774 times the level within 0.5 %, the sampling error of the step marks on an instantaneous peak. The tests also cover bits just inside and past both bracket ends in both polarities, a bit set before the ring, a bit left set after the clearing pulse, an output stuck between the levels, and a missing cell, a missing typical and a garbled typical, which must fail. One case stays as a listed miss: ngspice reads a typical of 1.2.3 as 1.2. The committed file is held to plain numbers by the same tests.

### Step control

PSP gives ngspice no useful truncation error, so the step must be forced over the ring. A sine source adds no breakpoints, so a pulse source with a count of pulses puts a breakpoint on each of its edges. After a breakpoint ngspice restarts at a tenth of the gap and doubles, so marks every 0.8 ns give four steps per mark, about 0.2 ns on average. Outside the marks the step runs up to tmax. With no marks (tmax 20 ns) the positive trip reads above the bracket and codes go wrong (run `steps`, 7 steps):

| Setting | Marks every (ns) | Marked window (ns) | tmax (ns) | Points per transient | tt pos (V) | tt neg (V) | Against 0.1 ns marks |
|---|---|---|---|---|---|---|---|
| none | | | 20 | 1116 | 3.84 (above) | 1.50 | apart at all three corners, 2 to 4 codes wrong |
| mark_1.6 | 1.6 | 300.8 | 20 | 1948 | 1.1970 | 1.5480 | same path at tt, ff_hot, ss_cold_high |
| mark_0.8 | 0.8 | 300.8 | 20 | 2772 | 1.1970 | 1.5480 | same path |
| mark_0.4 | 0.4 | 300.8 | 20 | 4427 | 1.1970 | 1.5480 | same path |
| mark_0.1 | 0.1 | 300 | 20 | 14284 | 1.1970 | 1.5480 | reference |

A 7-step path hides shifts below one interval, so run `steps_fine` repeats the settings with 12 steps (0.024 % intervals) at the five corners. The shift is the change of the centre against marks every 0.2 ns, over both polarities and five corners:

| Setting | Marks every (ns) | Marked window (ns) | tmax (ns) | Points per transient | Shift (%) |
|---|---|---|---|---|---|
| mark_0.8_short_tmax_100 | 0.8 | 150.4 | 100 | 1107 | +0.02 to +0.05 |
| mark_0.8_60ns_tmax_500 | 0.8 | 60.8 | 500 | 461 | +0.02 to +0.07 |
| mark_0.8_40ns_tmax_500 | 0.8 | 38.4 | 500 | 341 | +0.02 to +0.07 |
| mark_1.2_60ns_tmax_500 | 1.2 | 57.6 | 500 | 340 | +0.10 to +0.14 |
| mark_1.6_60ns_tmax_500 | 1.6 | 57.6 | 500 | 285 | +0.12 to +0.19 |

The shift grows with the square of the mark spacing and does not depend on the window once it holds the first two periods. Inside the bracket a bit can only set on the first rise of the ring above the supply, because the next rise is 0.59 times lower and 1.6 x 0.59 is below 1. The bench takes marks every 0.8 ns over 38.4 ns and tmax 500 ns. Its shift of at most 0.07 % plus half an interval (0.385 %) stays within the 0.5 % that the spread budget gives the bisection, while marks every 1.2 ns would not. The sweep below, at a uniform 0.1 ns, checks the same choice another way.

### Trips after extraction

Run `signoff run` on the version with the repaired bit wiring (31 s on the whole, all checks, 8 cores), from the run logs of build/signoff/converter/spec/bit_trip. Each interval is 0.77 % wide. The wiring repair moved the buffer PMOS of keep_bit 0.4 um to the left, and every figure of this table is the same as in the run before it.

| Corner | Trip pos (V) | Interval pos (V) | Deviation pos (%) | Trip neg (V) | Interval neg (V) | Deviation neg (%) | Codes wrong |
|---|---|---|---|---|---|---|---|
| tt | 1.1970 | 1.1924 to 1.2016 | -0.1 | 1.5480 | 1.5420 to 1.5539 | -0.1 | 0 |
| ss_cold | 1.3123 | 1.3073 to 1.3173 | +9.5 | 1.7101 | 1.7036 to 1.7167 | +10.3 | 0 |
| ff_hot | 1.0269 | 1.0230 to 1.0309 | -14.3 | 1.3280 | 1.3229 to 1.3331 | -14.3 | 0 |
| ss_cold_high | 1.3123 | 1.3073 to 1.3173 | +9.5 | 1.6971 | 1.6906 to 1.7036 | +9.5 | 0 |
| ff_hot_low | 1.0269 | 1.0230 to 1.0309 | -14.3 | 1.3280 | 1.3229 to 1.3331 | -14.3 | 0 |

Both deviations are quantised by the grid, so pos and neg often show the same figure. The trips agree with run `extracted` above (uniform 0.1 ns, 10 steps, read 500 ns after the ring) within half an interval, for example 1.1963 V against 1.1970 V positive at tt and 1.7049 V against 1.7101 V negative at ss_cold. The supply of the corner moves the trip by one interval at most.

### Monte Carlo

The same `signoff run` ran the bench on 30 mismatch samples at tt (the kit's mismatch sections, seeds 1 to 30). The deviation from the typical is:

| Polarity | Mean (%) | Sigma (%) | Least (%) | Greatest (%) | Mean - 3 sigma (%) | Mean + 3 sigma (%) |
|---|---|---|---|---|---|---|
| pos | -0.28 | 0.76 | -1.64 | +1.42 | -2.56 | +2.01 |
| neg | -0.33 | 0.78 | -1.64 | +1.42 | -2.65 | +2.00 |

Mean and sigma here are taken over the 30 printed deviations with n - 1, and they give signoff's own 3-sigma figures to the digit. Before the wiring repair the same rows read -2.31 % and +1.76 % (pos) and -2.18 % and +1.57 % (neg). The extracted netlist holds the same devices with the same sizes, listed in another order, so the fixed seeds deal the mismatch draws to other devices. Sigma is close to the 0.77 % interval, so the figure is coarse, but both ends stay within the 4 % that the spread budget gives mismatch. codes_wrong was 0 in every sample.

### Second simulation: amplitude sweep

`sweep.py` runs its own deck on the same extracted cell at tt: the ring and RST as in the bench, a uniform step of 0.1 ns, and a read 500 ns after the ring starts. It tries 20 log-spaced amplitudes from 0.6 to 1.6 times the typical, per polarity. The bit must change from clear to set exactly once, and the grid interval of the change must overlap the bench's last interval. The script first checks that the bench log comes from a run at the same corner on the same cell. Its tests fail a bench interval a hair beside the grid interval on either side, intervals scaled by 2, and swapped polarities. In run `sweep` both polarities pass:

| Polarity | Grid interval (V) | Bench interval (V) |
|---|---|---|
| pos | 1.1444 to 1.2050 | 1.1924 to 1.2016 |
| neg | 1.4799 to 1.5583 | 1.5420 to 1.5539 |

### Narrowed pull-down

`narrowed.py` runs the committed bench on the schematic bit, once as drawn and once with MPD narrowed to 0.3/6 um, against the typical of the extracted bit. The narrowed MPD reads +31.6 to +45.4 %, past the specification's 25 % at all five corners, and stays inside the bracket (run `narrowed`). The drawn schematic bit reads 2.4 % below the extracted one at tt.

| Corner | Drawn pos (V) | Deviation (%) | MPD 0.3/6 pos (V) | Deviation (%) |
|---|---|---|---|---|
| tt | 1.1698 | -2.4 | 1.6642 | +38.9 |
| ss_cold | 1.2923 | +7.8 | 1.7160 | +43.2 |
| ff_hot | 0.9959 | -16.9 | 1.6016 | +33.6 |
| ss_cold_high | 1.2825 | +7.0 | 1.7425 | +45.4 |
| ff_hot_low | 1.0036 | -16.3 | 1.5772 | +31.6 |

### Timing

`timing.py` times the bench and a stand-in for the converter at tt, one ngspice run at a time on one thread, on a quiet machine (load 0.5 to 0.8, run `timing_final`). The stand-in holds four extracted keep_bit on the same ring (48 MOS), the first driving the output that the bench reads.

| Run | Wall (s) | Transients | Points per transient | Seconds per transient |
|---|---|---|---|---|
| bit_trip on keep_bit | 2.7 and 3.6 | 14 | 343 | 0.20 and 0.26 |
| bit_trip on four bits | 13.6 and 15.1 | 14 | 343 | 0.97 and 1.08 |
| four bits, KLU solver | 11.8 | 14 | 346 | 0.84 |
| four bits, KLU and alter on the source | 10.8 | 14 | 346 | 0.77 |
| one transient, one bit, all set | 0.26 wall, 0.16 analysis | 1 | 349 | |
| one transient, four bits, all set | 0.92 wall, 0.71 analysis | 1 | 349 | |
| 1 ms power-up of four bits, tmax 5 us, ring marked | 1.1 | 1 | 494 | |
| the same at tmax 20 ns | 87.1 | 1 | 52757 | |

A converter thresholds run is 56 transients. Scaled by the MOS count from the four-bit bench, it comes to 57 s for the four bits alone and to 69 s and 81 s with a start-up cell of 10 or 20 MOS. The 60 s bar on one thread is therefore not met once the start-up cell is counted. The KLU solver with the amplitude set by alter on the source, in place of alterparam and reset, brings the same estimate to 43, 52 and 61 s. Both changes must first pass the step study at the five corners and the mismatch samples before the converter's bench takes them, and the estimate holds only as far as the run time follows the MOS count. In this run the four-bit bench took 4.6 times as long as the one-bit bench, a little more than the count of MOS. The 1 ms power-up with the ring marked and tmax at ramp / 200 takes about a second, and every bit read right in it.

### Budgets

The bench's figures stand on rows of our own in signoff/converter.toml with cell = "keep_bit", marked stretch because they are design budgets tighter than the specification. All hold in the `signoff run` above:

| Row | Budget | Worst | Holds |
|---|---|---|---|
| keep_bit_spread_pos | within +-15 % at five corners | -14.3 % (ff_hot, ff_hot_low) | yes |
| keep_bit_spread_neg | within +-15 % at five corners | -14.3 % (ff_hot, ff_hot_low) | yes |
| keep_bit_mismatch_pos | mean +-3 sigma within +-4 %, 30 samples at tt | -2.6 % | yes |
| keep_bit_mismatch_neg | mean +-3 sigma within +-4 %, 30 samples at tt | -2.7 % | yes |
| keep_bit_codes | codes_wrong 0 at five corners | 0 | yes |

## Runs

| Run | Command | Time |
|---|---|---|
| `schematic` | `build/venv/bin/python studies/bit/run.py` | 2244 transients, 1.36 s each, 625 s with 5 in parallel |
| `extracted` | `build/venv/bin/python studies/bit/run.py --netlist <copy of build/extracted/keep_bit.spice> --subckt keep_bit --name extracted --parallel 4` | 168 transients, 2.76 s each, 130 s with 4 in parallel |
| `confirm` | `build/venv/bin/python studies/bit/confirm.py` | 24 transients, 9 s |
| `collapse` | `build/venv/bin/python studies/bit/collapse.py` | 28 transients, 8 to 19 s each, 128 s with 3 in parallel |
| `tmax_25ps_check`, `sweep_D_tt_neg` | scripts not kept | the step and sweep checks under Bench |
| `steps` | `build/venv/bin/python studies/bit/steps.py --name steps --reference mark_0.1 --settings none,mark_1.6,mark_0.8,mark_0.4,mark_0.2,mark_0.1 --corners tt,ff_hot,ss_cold_high --parallel 3` | 18 bench runs, 188 s |
| `steps_fine` | `build/venv/bin/python studies/bit/steps.py --name steps_fine --reference mark_0.2 --bisection-steps 12 --settings mark_0.2,mark_0.8_short_tmax_100,mark_0.8_60ns_tmax_500,mark_1.2_60ns_tmax_500,mark_0.8_40ns_tmax_500,mark_1.6_60ns_tmax_500 --corners tt,ff_hot,ss_cold_high,ss_cold,ff_hot_low --parallel 5` | 30 bench runs, 127 s |
| `signoff run` | `signoff run signoff/converter.toml` (bench bit_trip at five corners and 30 samples), on the repaired layout | 31 s for the whole run on 8 cores |
| `sweep` | `build/venv/bin/python studies/bit/sweep.py --parallel 4`, after `signoff sim signoff/converter.toml bit_trip --corner tt --samples 0` | 40 transients, 13.6 s each, 138 s |
| `narrowed` | `build/venv/bin/python studies/bit/narrowed.py --parallel 4` | 10 bench runs, 13 s |
| `timing_final` | `build/venv/bin/python studies/bit/timing.py --name timing_final --parallel 1` | 149 s |
| `schematic_f` | `build/venv/bin/python studies/bit/run.py --variants F --name schematic_f --parallel 4`, once before and once after the deck code moved to keep/sim | 228 transients, 1.40 s each, 98 s with 4 in parallel (the run after the move) |
| `confirm`, again | `build/venv/bin/python studies/bit/confirm.py --results studies/bit/runs/schematic_f/results.json`, before and after the move | 24 transients each time |
| `collapse`, again | `build/venv/bin/python studies/bit/collapse.py`, before and after the move, on the repaired layout | 28 transients, 8 to 18 s each, 3 in parallel |
| `sweep`, again | `build/venv/bin/python studies/bit/sweep.py --bench-log build/signoff/converter/spec/bit_trip/tt/run.log --parallel 4`, on the repaired layout | 40 transients, 12.9 s each, 132 s |

The run folders under runs/ are not committed. The schematic runs were made on the version of keep/blocks/bit.py that this README comes with. `extracted`, `steps`, `steps_fine` and `timing_final` ran on the extracted keep_bit before the wiring repair moved its buffer PMOS 0.4 um to the left, and were not run again; `signoff run`, the second `collapse` and the second `sweep` ran on the repaired layout. In the runs before and after the move of the deck code, the trip tables of `schematic_f`, the table of `confirm` and the margins of `collapse` came out the same to the last printed digit; only the wall times differ. `tmax_25ps_check` and `sweep_D_tt_neg` used variant D.
