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

The spread follows the trip. A longer rppd or a wider MP1 lowers the trip, while the fall at ff_hot and ff_hot_low stays between 0.15 and 0.2 V with rppd, so in per cent it grows as the trip falls. Every rppd sizing below about 1.15 V at tt leaves the +-15 % window. The nmos pull-downs spread about twice as much as rppd at the same trip (A against E). The negative trip is about 1.29 times the positive one in every variant. A negative ring first rises above V0 half a period later, when the envelope has fallen by exp(-2.62e7 x 10 ns) = 0.77.

We choose F, MP1 2/0.45 um and an rppd pull-down of 5 segments of 0.5/25 um. Its worst deviation is -14.8 % (ff_hot, negative), only 0.2 points inside the window, while the bisection leaves each trip uncertain by up to 0.12 %, or about 0.25 points on a deviation. C (100 um, 1.22 V, -13.8 %) is the sizing to fall back on if the extracted cell spreads further.

| Corner | Trip pos (V) | Deviation pos (%) | Trip neg (V) | Deviation neg (%) |
|---|---|---|---|---|
| tt | 1.17 | +0.0 | 1.51 | +0.0 |
| ss_cold | 1.29 | +10.5 | 1.67 | +10.5 |
| ff_hot | 0.997 | -14.6 | 1.29 | -14.8 |
| ss_cold_high | 1.29 | +10.2 | 1.66 | +10.2 |
| ff_hot_low | 1.00 | -14.4 | 1.29 | -14.6 |
| sf | 1.14 | -2.6 | 1.47 | -2.9 |
| fs | 1.20 | +3.0 | 1.55 | +2.7 |

Both current ratios hold with a wide margin in every variant. MPD over MP3 lies between 30.6 and 55.9 (F: 32.0 to 53.6), and MR over MP2 between 3.86 (sf) and 5.37 (fs). MR over MP2 does not depend on the variant.

With MPD narrowed to 0.3/6 um, F trips at 1.34 to 1.49 times its typical positive trip at the five main corners (1.67 V at tt, 1.57 to 1.74 V elsewhere). Every corner moves past +25 %, and none leaves the window of 0.6 to 1.6 times the typical trip.

The extracted keep_bit (`build/extracted/keep_bit.spice`, still drawn with D's 300 um pull-down) trips at 1.08 V and 1.40 V at tt, 3 % above D's schematic, and spreads from -18.0 to +12.6 % (run `extracted_default`). Its 263 wiring capacitors raise the time per transient to about 2.8 s, so one bisection takes about 33 s on one thread.

The chosen trip puts T4 at 1.17 V / 0.2 = 5.85 V, so the rail clamp must hold at least 3.63 V + 0.88 x 1.25 x T4 = 10.06 V for bit 4 to set.
