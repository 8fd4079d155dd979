# Datasheet of the SKY130 chopped amplifier

Every figure below was measured by sign-off on the netlist extracted from the layout, at the minimum supply. The last column is the prediction at tt of the sizing step's operating-point check.

Run: `signoff run signoff/chopamp_sky130.toml` of 2026-12-25 14:59 UTC at commit 4b36416, SIGNOFF OPEN.

| Row | Limit | Unit | tt | ss_hot | ff_cold | sf | fs | sf_cold | ss_cold_rc_low | Predicted (tt) |
|---|---|---|---|---|---|---|---|---|---|---|
| gain | at least 70 | dB | 90.72 | 87.91 | 91.86 | 91.12 | 90.21 | 92.2 | 92.09 | 90.9 |
| phase_margin | at least 55 | deg | 76.63 | 82.58 | 71.07 | 75.41 | 77.85 | 74.42 | 72.04 | 73.8 |
| supply_current | at most 60.00 | uA | 32.90 | 33.03 | 32.75 | 32.85 | 32.94 | 32.54 | 32.69 | 32.89 |
| noise | at most 60.0 | nV/rtHz | 41.2 | 46.1 | 36.3 | 41.1 | 41.3 | 36.9 | 36.7 |  |
| offset | at least -100.0 and at most 100.0 | uV | -10.6 to 40.4 (3sigma of 50 samples) | not run | not run | not run | not run | not run | not run | -1.8 to 35.9 |
| yield | at least 0.95 |  | 1 (mean of 50 samples) | not run | not run | not run | not run | not run | not run |  |
| psrr (stretch) | at least 80 | dB | 86.85 | 88.39 | 82.41 | 86.25 | 87.41 | 74.23 | 78.17 |  |
| cmrr (stretch) | at least 90 | dB | 88.87 | 104.5 | 78.25 | 83.8 | 94.63 | 64.6 | 72.73 |  |
| area (stretch) | at most 20000 | um2 | 17747 | same | same | same | same | same | same |  |

The rows over mismatch samples run at tt in sign-off. docs/offset_corners_sky130.md holds the offset and yield rows with 50 samples at the other locked corners and the crossing corners, from a study outside CI.

Predictions of the sizer from the tables (build/sky130/predictions.md) beside sign-off, at every corner of the run. Each cell gives the prediction, the sign-off figure and the error of the prediction.

| Row | tt | ss_hot | ff_cold | sf | fs | sf_cold | ss_cold_rc_low |
|---|---|---|---|---|---|---|---|
| gain (dB) | 90.8 / 90.7 (+0.1 dB) | 87.8 / 87.9 (-0.1 dB) | 92.0 / 91.9 (+0.2 dB) | 91.2 / 91.1 (+0.1 dB) | 90.3 / 90.2 (+0.1 dB) | 92.4 / 92.2 (+0.2 dB) | 92.3 / 92.1 (+0.2 dB) |
| phase_margin (deg) | 73.9 / 76.6 (-2.8 deg) | 78.9 / 82.6 (-3.7 deg) | 68.6 / 71.1 (-2.5 deg) | 72.8 / 75.4 (-2.6 deg) | 74.9 / 77.9 (-2.9 deg) | 72.3 / 74.4 (-2.2 deg) | 69.4 / 72.0 (-2.6 deg) |
| supply_current (uA) | 32.9 / 32.9 (-0%) | 33.0 / 33.0 (-0%) | 32.7 / 32.8 (-0%) | 32.8 / 32.9 (-0%) | 32.9 / 32.9 (-0%) | 32.5 / 32.5 (-0%) | 32.7 / 32.7 (-0%) |
| noise (nV/rtHz) | 38.9 / 41.2 (-5%) | 44.0 / 46.1 (-5%) | 34.2 / 36.3 (-6%) | 38.9 / 41.1 (-6%) | 39.1 / 41.3 (-5%) | 34.9 / 36.9 (-6%) | 34.6 / 36.7 (-6%) |

Predicted 3-sigma band of the offset row at tt, from the five residual terms of the sizing step, beside the band that sign-off measured. The halved pair is measured by sign-off's fault run (half_input_area, 50 samples on the rebuilt block).

| Case | Predicted mean (uV) | Predicted sigma (uV) | Predicted band (uV) | Measured band (uV) |
|---|---|---|---|---|
| as built | 17.1 | 6.3 | -1.8 to 35.9 | -10.6 to 40.4 |
| input pair's width halved (planted fault) | 17.1 | 6.5 | -2.4 to 36.5 | -11.0 to 38.3 |

Schematic against extracted netlist at tt:

| Row | Schematic | Extracted | Difference |
|---|---|---|---|
| gain | 90.72 dB | 90.72 dB | -0.00298 dB |
| phase_margin | 77.13 deg | 76.63 deg | -0.504 deg |
| supply_current | 32.89 uA | 32.90 uA | 0.01 uA |
| noise | 41.2 nV/rtHz | 41.2 nV/rtHz | -0.0 nV/rtHz |
