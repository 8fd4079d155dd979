# Datasheet of the SKY130 chopped amplifier

Every figure below was measured by sign-off on the netlist extracted from the layout, at the minimum supply, with 5 ns edges at ph1 and ph2. Faster edges, such as those of a standard-cell buffer, raise the offset and move the rejection figures. The rows are specified at an input common mode of 0.3 vdd, and the rejection bench moves it by 20 mV either way. With the common mode raised further, the offset row fails at sf_cold, where the tail device has little VSD.

The last column is the prediction at tt of the sizing step's operating-point check.

Run: `signoff run signoff/chopamp_sky130.toml` of 2026-12-25 19:35 UTC at commit f3fec30, SIGNOFF OPEN.

| Row | Limit | Unit | tt | ss_hot | ff_cold | sf | fs | sf_cold | ss_cold_rc_low | Predicted (tt) |
|---|---|---|---|---|---|---|---|---|---|---|
| gain | at least 70 | dB | 90.72 | 87.85 | 91.86 | 91.12 | 90.21 | 92.2 | 92.09 | 90.9 |
| phase_margin | at least 55 | deg | 74.77 | 80.66 | 69.04 | 73.85 | 75.58 | 72.23 | 68.83 | 75.7 |
| supply_current | at most 60.00 | uA | 32.90 | 33.03 | 32.75 | 32.85 | 32.94 | 32.54 | 32.69 | 32.89 |
| noise | at most 60.0 | nV/rtHz | 41.5 | 46.6 | 36.5 | 41.4 | 41.7 | 37.1 | 37.0 |  |
| offset | at least -100.0 and at most 100.0 | uV | -3.6 to 36.7 (3sigma of 50 samples) | not run | not run | not run | not run | not run | not run | -1.7 to 35.9 |
| yield | at least 0.95 |  | 1 (mean of 50 samples) | not run | not run | not run | not run | not run | not run |  |
| psrr (stretch) | at least 80 | dB | 88.26 | 90.67 | 82.84 | 87.44 | 88.91 | 74.37 | 78.82 |  |
| cmrr (stretch) | at least 90 | dB | 91.44 | 98.26 | 78.84 | 85.31 | 100.7 | 64.69 | 73.08 |  |
| area (stretch) | at most 20000 | um2 | 17747 | same | same | same | same | same | same |  |

The rows over mismatch samples run at tt in sign-off. docs/offset_corners_sky130.md holds the offset and yield rows with 50 samples at the other locked corners and the crossing corners, from a study outside CI.

Predictions of the sizer from the tables (build/sky130/predictions.md) beside sign-off, at every corner of the run. Each cell gives the prediction, the sign-off figure and the error of the prediction.

| Row | tt | ss_hot | ff_cold | sf | fs | sf_cold | ss_cold_rc_low |
|---|---|---|---|---|---|---|---|
| gain (dB) | 90.8 / 90.7 (+0.1 dB) | 87.8 / 87.8 (-0.0 dB) | 92.0 / 91.9 (+0.2 dB) | 91.2 / 91.1 (+0.1 dB) | 90.3 / 90.2 (+0.1 dB) | 92.4 / 92.2 (+0.2 dB) | 92.3 / 92.1 (+0.2 dB) |
| phase_margin (deg) | 77.1 / 74.8 (+2.3 deg) | 83.2 / 80.7 (+2.5 deg) | 71.2 / 69.0 (+2.1 deg) | 76.0 / 73.9 (+2.2 deg) | 78.2 / 75.6 (+2.6 deg) | 74.2 / 72.2 (+2.0 deg) | 71.9 / 68.8 (+3.1 deg) |
| supply_current (uA) | 32.9 / 32.9 (-0%) | 33.0 / 33.0 (-0%) | 32.7 / 32.8 (-0%) | 32.8 / 32.9 (-0%) | 32.9 / 32.9 (-0%) | 32.5 / 32.5 (-0%) | 32.7 / 32.7 (-0%) |
| noise (nV/rtHz) | 42.4 / 41.5 (+2%) | 47.0 / 46.6 (+1%) | 38.0 / 36.5 (+4%) | 42.3 / 41.4 (+2%) | 42.7 / 41.7 (+2%) | 38.7 / 37.1 (+4%) | 38.5 / 37.0 (+4%) |

Predicted 3-sigma band of the offset row at tt, from the five residual terms of the sizing step, beside the band that sign-off measured. The halved pair is measured by sign-off's fault run (half_input_area, 50 samples on the rebuilt block).

| Case | Predicted mean (uV) | Predicted sigma (uV) | Predicted band (uV) | Measured band (uV) |
|---|---|---|---|---|
| as built | 17.1 | 6.3 | -1.7 to 35.9 | -3.6 to 36.7 |
| input pair's width halved (planted fault) | 17.1 | 6.5 | -2.3 to 36.5 | -7.0 to 36.9 |

Schematic against extracted netlist at tt:

| Row | Schematic | Extracted | Difference |
|---|---|---|---|
| gain | 90.72 dB | 90.72 dB | -0.00298 dB |
| phase_margin | 75.16 deg | 74.77 deg | -0.394 deg |
| supply_current | 32.89 uA | 32.90 uA | 0.01 uA |
| noise | 41.5 nV/rtHz | 41.5 nV/rtHz | -0.1 nV/rtHz |
