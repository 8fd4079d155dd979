# Datasheet of the SKY130 chopped amplifier

Every figure below was measured by sign-off on the netlist extracted from the layout, at the minimum supply. The last column is the prediction at tt of the sizing step's operating-point check.

Run: `signoff run signoff/chopamp_sky130.toml` of 2026-12-25 10:02 UTC at commit d012f56, SIGNOFF OPEN.

| Row | Limit | Unit | tt | ss_hot | ff_cold | sf | fs | sf_cold | ss_cold_rc_low | Predicted (tt) |
|---|---|---|---|---|---|---|---|---|---|---|
| gain | at least 70 | dB | 90.72 | 87.91 | 91.86 | 91.12 | 90.21 | 92.2 | 92.09 | 90.9 |
| phase_margin | at least 55 | deg | 76.06 | 82.16 | 70.5 | 75.26 | 76.02 | 74.1 | 63.75 | 77.8 |
| supply_current | at most 60.00 | uA | 32.89 | 33.03 | 32.75 | 32.85 | 32.93 | 32.54 | 32.69 | 32.89 |
| noise | at most 60.0 | nV/rtHz | 41.2 | 46.1 | 36.3 | 41.1 | 41.3 | 36.9 | 36.7 |  |
| offset | at least -100.0 and at most 100.0 | uV | 17.3 to 69.8 (3sigma of 50 samples) | not run | not run | not run | not run | not run | not run | -1.8 to 35.8 |
| yield | at least 0.95 |  | 1 (mean of 50 samples) | not run | not run | not run | not run | not run | not run |  |
| psrr (stretch) | at least 80 | dB | 88.69 | 99.42 | 82.26 | 89.14 | 90.16 | 73.62 | 79.34 |  |
| cmrr (stretch) | at least 90 | dB | 91.75 | 92.74 | 78.87 | 87.44 | 98.62 | 64.19 | 72.57 |  |
| area (stretch) | at most 20000 | um2 | 17747 | same | same | same | same | same | same |  |

The rows over mismatch samples run at tt in sign-off. docs/offset_corners_sky130.md holds the offset and yield rows at the other corners of the first-cut block, from a study outside CI.

Predictions of the sizer from the tables (build/sky130/predictions.md) beside sign-off, at every corner of the run. Each cell gives the prediction, the sign-off figure and the error of the prediction.

| Row | tt | ss_hot | ff_cold | sf | fs | sf_cold | ss_cold_rc_low |
|---|---|---|---|---|---|---|---|
| gain (dB) | 90.8 / 90.7 (+0.1 dB) | 87.8 / 87.9 (-0.1 dB) | 92.0 / 91.9 (+0.2 dB) | 91.2 / 91.1 (+0.1 dB) | 90.3 / 90.2 (+0.1 dB) | 92.4 / 92.2 (+0.2 dB) | 92.3 / 92.1 (+0.2 dB) |
| phase_margin (deg) | 77.8 / 76.1 (+1.7 deg) | 83.0 / 82.2 (+0.8 deg) | 72.7 / 70.5 (+2.2 deg) | 76.6 / 75.3 (+1.4 deg) | 79.0 / 76.0 (+3.0 deg) | 75.9 / 74.1 (+1.8 deg) | 74.3 / 63.7 (+10.5 deg) |
| supply_current (uA) | 32.9 / 32.9 (-0%) | 33.0 / 33.0 (-0%) | 32.7 / 32.8 (-0%) | 32.8 / 32.9 (-0%) | 32.9 / 32.9 (-0%) | 32.5 / 32.5 (-0%) | 32.7 / 32.7 (-0%) |
| noise (nV/rtHz) | 38.0 / 41.2 (-8%) | 42.4 / 46.1 (-8%) | 33.6 / 36.3 (-7%) | 38.1 / 41.1 (-7%) | 37.9 / 41.3 (-8%) | 34.3 / 36.9 (-7%) | 33.7 / 36.7 (-8%) |

Predicted 3-sigma band of the offset row at tt, from the five residual terms of the sizing step, beside the band that sign-off measured. The halved pair is measured by sign-off's fault run (half_input_area, 50 samples on the rebuilt block).

| Case | Predicted mean (uV) | Predicted sigma (uV) | Predicted band (uV) | Measured band (uV) |
|---|---|---|---|---|
| as built | 17.0 | 6.3 | -1.8 to 35.8 | 17.3 to 69.8 |
| input pair's width halved (planted fault) | 17.0 | 6.5 | -2.4 to 36.4 | 14.5 to 66.0 |

Schematic against extracted netlist at tt:

| Row | Schematic | Extracted | Difference |
|---|---|---|---|
| gain | 90.72 dB | 90.72 dB | -0.00298 dB |
| phase_margin | 76.93 deg | 76.06 deg | -0.8616 deg |
| supply_current | 32.89 uA | 32.89 uA | 0.01 uA |
| noise | 41.2 nV/rtHz | 41.2 nV/rtHz | -0.0 nV/rtHz |
