# Datasheet of the SKY130 chopped amplifier

Every figure below was measured by sign-off on the netlist extracted from the layout, at the minimum supply. The last column is the prediction at tt of the sizing step's operating-point check.

Run: `signoff run signoff/chopamp_sky130.toml` of 2026-12-25 13:50 UTC at commit 387b3dc, SIGNOFF OPEN.

| Row | Limit | Unit | tt | ss_hot | ff_cold | sf | fs | sf_cold | ss_cold_rc_low | Predicted (tt) |
|---|---|---|---|---|---|---|---|---|---|---|
| gain | at least 70 | dB | 90.72 | 87.77 | 91.86 | 91.12 | 90.21 | 92.2 | 92.09 | 90.9 |
| phase_margin | at least 55 | deg | 75.31 | 80.28 | 69.92 | 74.67 | 74.89 | 73.58 | 66.02 | 74.3 |
| supply_current | at most 60.00 | uA | 32.90 | 33.03 | 32.75 | 32.85 | 32.94 | 32.54 | 32.69 | 32.89 |
| noise | at most 60.0 | nV/rtHz | 42.5 | 48.9 | 37.1 | 42.0 | 43.7 | 37.6 | 38.6 |  |
| offset | at least -100.0 and at most 100.0 | uV | -7.6 to 44.6 (3sigma of 50 samples) | not run | not run | not run | not run | not run | not run | -1.7 to 35.9 |
| yield | at least 0.95 |  | 1 (mean of 50 samples) | not run | not run | not run | not run | not run | not run |  |
| psrr (stretch) | at least 80 | dB | 88.73 | 91.83 | 83.14 | 87.9 | 91.47 | 74.14 | 80.11 |  |
| cmrr (stretch) | at least 90 | dB | 98.34 | 90.72 | 79.88 | 90.1 | 101.3 | 64.82 | 73.74 |  |
| area (stretch) | at most 20000 | um2 | 17747 | same | same | same | same | same | same |  |

The rows over mismatch samples run at tt in sign-off. docs/offset_corners_sky130.md holds the offset and yield rows with 50 samples at the other locked corners and the crossing corners, from a study outside CI.

Predictions of the sizer from the tables (build/sky130/predictions.md) beside sign-off, at every corner of the run. Each cell gives the prediction, the sign-off figure and the error of the prediction.

| Row | tt | ss_hot | ff_cold | sf | fs | sf_cold | ss_cold_rc_low |
|---|---|---|---|---|---|---|---|
| gain (dB) | 90.8 / 90.7 (+0.1 dB) | 87.8 / 87.8 (+0.0 dB) | 92.0 / 91.9 (+0.2 dB) | 91.2 / 91.1 (+0.1 dB) | 90.3 / 90.2 (+0.1 dB) | 92.4 / 92.2 (+0.2 dB) | 92.3 / 92.1 (+0.2 dB) |
| phase_margin (deg) | 74.4 / 75.3 (-0.9 deg) | 79.5 / 80.3 (-0.7 deg) | 69.1 / 69.9 (-0.8 deg) | 73.4 / 74.7 (-1.3 deg) | 75.4 / 74.9 (+0.5 deg) | 72.8 / 73.6 (-0.8 deg) | 68.9 / 66.0 (+2.9 deg) |
| supply_current (uA) | 32.9 / 32.9 (-0%) | 33.0 / 33.0 (-0%) | 32.7 / 32.8 (-0%) | 32.8 / 32.9 (-0%) | 32.9 / 32.9 (-0%) | 32.5 / 32.5 (-0%) | 32.7 / 32.7 (-0%) |
| noise (nV/rtHz) | 40.5 / 42.5 (-5%) | 47.3 / 48.9 (-3%) | 35.1 / 37.1 (-5%) | 39.9 / 42.0 (-5%) | 42.0 / 43.7 (-4%) | 35.7 / 37.6 (-5%) | 37.0 / 38.6 (-4%) |

Predicted 3-sigma band of the offset row at tt, from the five residual terms of the sizing step, beside the band that sign-off measured. The halved pair is measured by sign-off's fault run (half_input_area, 50 samples on the rebuilt block).

| Case | Predicted mean (uV) | Predicted sigma (uV) | Predicted band (uV) | Measured band (uV) |
|---|---|---|---|---|
| as built | 17.1 | 6.3 | -1.7 to 35.9 | -7.6 to 44.6 |
| input pair's width halved (planted fault) | 17.1 | 6.5 | -2.3 to 36.5 | -6.3 to 43.6 |

Schematic against extracted netlist at tt:

| Row | Schematic | Extracted | Difference |
|---|---|---|---|
| gain | 90.72 dB | 90.72 dB | -0.00276 dB |
| phase_margin | 76.01 deg | 75.31 deg | -0.6983 deg |
| supply_current | 32.89 uA | 32.90 uA | 0.01 uA |
| noise | 42.6 nV/rtHz | 42.5 nV/rtHz | -0.1 nV/rtHz |
