# Filter sizing

Each bit's filter sets its share ak = C1k / (C1k + C2k + Cpk) of a fast disturbance on VDD. C1k and C2k are MIM arrays, and Cpk is what the filter's own wiring and the bit on VDDK add to VSS. Cpk cannot be drawn to a number, so we measure it on the extracted cells, cut C2k by it, and check ak at every corner.

## Bench

`benches/filter_ratio.sp` places the four extracted filters, each loaded by an extracted keep_bit that is cleared and then left with RST low, and drives VDD with 1 V of AC at 50 MHz. The operating point is a 20 us transient from 0 V in which RST follows the supply step and falls back (the design, section Extracted ratios). ak is the magnitude of VDDK there. RFk carries under 1 % of the current at that frequency, and the low-pass branch moves the magnitude by under 0.03 %. The same filters without a bit give `bit_loadk`, the per cent by which the bit lowers ak. signoff runs the bench at all five corners in every run, and stretch rows hold each ak within 1 % of 0.9 / 1.65^(k - 1) and each adjacent ratio between 1.60 and 1.70.

`sizing.py` runs `signoff sim` of the bench at each corner, reads `spec/values.csv`, and takes Cpk at tt as C1k / ak - C1k - C2k with C1k and C2k from the hand formula at `cap_typ`. It prints the sizing table with the C2k unit side that this Cpk asks for (`mim_side` in keep/blocks/rc.py), the corner table, and each filter's area with the serpentine under and beside the plates.

## Running

```
make
signoff run signoff/converter.toml --only drc,lvs,pex
build/venv/bin/python studies/filter/sizing.py
build/venv/bin/python -m pytest studies/filter
```

The sizing run takes about 20 s. A C2k side that differs from FILTERS in keep/blocks/rc.py means the cells should be sized again.

## Results

Run `sizing` on the cells of this version, with the bench as it then was: RST tied to 0 and the AC point at a bare operating point, where every latch sat at its balance point. Cpk is measured, and ak and tauFk include it. The bench now clears every bit first, and a cleared bit loads VDDK more, so ak reads 0.2 % to 0.6 % below these figures (the design, section Extracted ratios). The filters have not been sized again for the cleared bit.

| Bit | RF | C1 | C2 | Cp (fF) | Cp / C2 | a (hand, with Cp) | a target | tauF (ns) | tauF term | C2 side for this Cp (um) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 137.8 kohm, 7 x 0.5/38.5 um | 6 x 18.2 um, 2.999 pF | 1 x 13.715 um, 0.284 pF | 48.5 | 17.1% | 0.9001 | 0.9000 | 459 | 0.08% | 13.725 |
| 2 | 137.8 kohm, 7 x 0.5/38.5 um | 4 x 18.2 um, 1.999 pF | 4 x 16.36 um, 1.616 pF | 49.8 | 3.1% | 0.5454 | 0.5455 | 505 | 0.53% | 16.36 |
| 3 | 137.8 kohm, 7 x 0.5/38.5 um | 3 x 18.2 um, 1.499 pF | 6 x 18.15 um, 2.982 pF | 54.4 | 1.8% | 0.3305 | 0.3306 | 625 | 1.03% | 18.15 |
| 4 | 137.8 kohm, 7 x 0.5/38.5 um | 2 x 18.2 um, 1.000 pF | 8 x 18.05 um, 3.933 pF | 56.1 | 1.4% | 0.2004 | 0.2004 | 688 | 1.85% | 18.05 |

Bit 1 was sized with the 48.9 fF of the pass before. Its proposed side differs from the drawn one by 10 nm, which is 0.01 % of a1, so we stopped there.

| Corner | a1 (dev) | a2 (dev) | a3 (dev) | a4 (dev) | a1/a2 | a2/a3 | a3/a4 |
|---|---|---|---|---|---|---|---|
| tt | 0.9001 (+0.01 %) | 0.5454 (-0.01 %) | 0.3305 (-0.01 %) | 0.2004 (+0.01 %) | 1.6503 | 1.6501 | 1.6496 |
| ss_cold | 0.9014 (+0.15 %) | 0.5461 (+0.13 %) | 0.3309 (+0.10 %) | 0.2006 (+0.11 %) | 1.6505 | 1.6504 | 1.6498 |
| ff_hot | 0.8944 (-0.62 %) | 0.5422 (-0.61 %) | 0.3288 (-0.53 %) | 0.1993 (-0.51 %) | 1.6498 | 1.6488 | 1.6495 |
| ss_cold_high | 0.9014 (+0.16 %) | 0.5462 (+0.13 %) | 0.3309 (+0.10 %) | 0.2006 (+0.11 %) | 1.6504 | 1.6504 | 1.6498 |
| ff_hot_low | 0.8944 (-0.62 %) | 0.5421 (-0.61 %) | 0.3288 (-0.53 %) | 0.1993 (-0.51 %) | 1.6498 | 1.6488 | 1.6495 |

| Cell | Serpentine under the plates (um2) | Serpentine beside them (um2) | Saved |
|---|---|---|---|
| keep_filter1 | 3450 | 3712 | 7.1% |
| keep_filter2 | 3485 | 3748 | 7.0% |
| keep_filter3 | 5290 | 5552 | 4.7% |
| keep_filter4 | 5270 | 5532 | 4.7% |

## Earlier sizing

The first sizing kept each filter between 1.5 and 3 pF (C1 of 2, 1, 1 and 0.6 pF) with Cpk of 47.5, 50.0, 58.3 and 70.6 fF from the same bench. It met its targets at tt within 0.02 %, but read low at ff_hot.

| Corner | a1 | a2 | a3 | a4 |
|---|---|---|---|---|
| ss_cold | +0.22 % | +0.28 % | +0.20 % | +0.26 % |
| ff_hot | -0.92 % | -1.14 % | -0.78 % | -1.01 % |

Between tt and ff_hot the bit's load on the filter grew from about 24 to 38 fF, while the MIM fell by 10 % with `cap_bcs`, so Cpk weighed about 20 fF more there. An AC run of the extracted keep_bit alone, with VDDK driven and VDD held, did not show this growth (38 and 39 fF), so the effect depends on VDD moving with VDDK, as it does in the converter. We did not trace it to a device. Growing each filter to 3.3 to 5 pF brought the worst corner to -0.62 %.
