# Crossings of the supply, temperature and process ranges

The sign-off corners pair slow devices with the hot end and the low supply, and fast devices with the
cold end and the high supply. A block can also fail where the ranges cross the other way, so each
block's shortest bench was run once at four more corners, outside CI. `make crossings` runs them from
benches/crossings.toml, which adds these corners to the sign-off configuration:

| corner | devices | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 C | wcs |
| ff_hot_low | ff | 1.14 V | 125 C | bcs |
| ff_wcs | ff | 1.26 V | -40 C | wcs |
| ss_bcs | ss | 1.14 V | 125 C | bcs |

## Results

All figures are schematic, from `signoff sim benches/crossings.toml BENCH --corner C --samples 0`.

| bench | ss_cold | ff_hot_low | ff_wcs | ss_bcs |
|---|---|---|---|---|
| bias: starts on 10 ns and 100 us ramps and after power-down | yes | yes | yes | yes |
| output: swing per side at 4.0 / 2.0 GHz (at least 0.5 V) | 0.57 / 0.61 V | 0.59 / 0.61 V | 0.67 / 0.79 V | 0.55 / 0.54 V |
| divider: DCO cycles per DIV cycle at 4.0 GHz (exactly 32) | 32 | 32 | 32 | 32 |
| divider: divides by 32 at 3.5 and 4.6 GHz | yes | yes | yes | yes |
| divider: smallest CML tail V_DS (at least 0.15 V) | 0.169 V | 0.222 V | 0.197 V | 0.181 V |
| TDC: mean step (at most 15 ps) | **16.24 ps** | 10.91 ps | **15.94 ps** | **16.25 ps** |
| TDC: range (at least 400 ps) | 975 ps | 524 ps | 972 ps | 975 ps |
| TDC: conversion end after REF | 3.47 ns | 2.53 ns | 2.06 ns | 3.49 ns |

The DCO was not run at the crossings, because its circuits changed after these runs.

The divider rows now carry both ends of the temperature range, so the divider bench at a crossing runs at
-40 C and at 125 C in place of the crossing's own temperature. The table gives the run at the crossing's
temperature. The other end also met every row, and the smallest tail V_DS of the eight runs was 0.167 V
(ss devices, 1.14 V, bcs passives, -40 C).

## What broke

- **Divider at ss_cold and ff_wcs, first run.** Neither found an operating point. The TSPC stages'
  dynamic nodes have no DC path but leakage, and at -40 C the matrix is close to singular. A 1 Tohm
  shunt on every node (`rshunt`) let both corners simulate but stopped the operating point at the ff
  sign-off corner. The divider bench now carries a 1 Gohm shunt, which converges at every sign-off corner
  at both temperature ends and at all four crossings.
- **Divider at ss_cold, count of 33.** With the 1 Tohm shunt the bench read 33 DCO cycles in one DIV
  cycle at 4.0 GHz, and so fmax_ok read 0. The chain divided correctly, and the count came from the
  measurement, since a DIV edge within 0.1 ps of a tank edge drifted across it while the bias settled.
  The measurement now divides each DIV cycle's length by the tank period (see Design failures in the
  note Divider and bias). The figures above are from `signoff sim benches/crossings.toml divider --corner
  ss_cold,ff_hot_low,ff_wcs,ss_bcs --samples 0` after that change.
- **TDC step at ss_cold, ss_bcs and ff_wcs.** The step misses 15 ps wherever the sign-off corners also
  miss it (ss, and ff's line fit), so these runs add no new case. It stands under tdc_step.
