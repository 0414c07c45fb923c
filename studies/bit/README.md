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

## Runs

| Run | Command | Time |
|---|---|---|
| `schematic` | `build/venv/bin/python studies/bit/run.py` | 2244 transients, 1.36 s each, 625 s with 5 in parallel |
| `extracted` | `build/venv/bin/python studies/bit/run.py --netlist <copy of build/extracted/keep_bit.spice> --subckt keep_bit --name extracted --parallel 4` | 168 transients, 2.76 s each, 130 s with 4 in parallel |
| `confirm` | `build/venv/bin/python studies/bit/confirm.py` | 24 transients, 9 s |
| `collapse` | `build/venv/bin/python studies/bit/collapse.py` | 28 transients, 8 to 19 s each, 128 s with 3 in parallel |
| `tmax_25ps_check`, `sweep_D_tt_neg` | scripts not kept | the step and sweep checks under Bench |

The run folders under runs/ are not committed. The runs were made on the version of keep/bit.py and keep/bit_layout.py that this README comes with. `tmax_25ps_check` and `sweep_D_tt_neg` used variant D.
