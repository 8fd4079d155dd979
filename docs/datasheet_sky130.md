# Datasheet of the SKY130 chopped amplifier

Every figure below was measured by sign-off on the netlist extracted from the layout, at the minimum supply. The first-cut column is the hand prediction at tt from docs/first-cut-sizing.md.

Run: `signoff run signoff/chopamp_sky130.toml` of 2026-12-25 06:15 UTC at commit c050c06, SIGNOFF OPEN.

| Row | Limit | Unit | tt | ss_hot | ff_cold | sf | fs | First cut (tt) |
|---|---|---|---|---|---|---|---|---|
| gain | at least 70 | dB | 88.39 | 78.83 | 92.56 | 88.93 | 87.72 | 88.7 |
| phase_margin | at least 55 | deg | 79.9 | 88.42 | 71.05 | 78.63 | 83.47 | 83.1 |
| supply_current | at most 60.00 | uA | 32.86 | 33.01 | 32.52 | 32.79 | 32.90 | 32.85 |
| noise | at most 60.0 | nV/rtHz | 40.9 | 45.6 | 35.8 | 41.0 | 41.0 |  |
| offset | at least -100.0 and at most 100.0 | uV | -2.0 to 52.3 (3sigma of 50 samples) | not run | not run | not run | not run | 2.6 to 49.5 |
| yield | at least 0.95 |  | 1 (mean of 50 samples) | not run | not run | not run | not run |  |
| psrr (stretch) | at least 80 | dB | 81.26 | 84.9 | 71.45 | 79.64 | 83.61 |  |
| cmrr (stretch) | at least 90 | dB | 82.84 | 78.35 | 62.38 | 77.1 | 92.39 |  |
| area (stretch) | at most 20000 | um2 | 9331 | same | same | same | same |  |

The rows over mismatch samples run at tt in sign-off. docs/offset_corners_sky130.md holds the offset and yield rows at the other corners, from a study outside CI.

Predicted 3-sigma band of the offset row at tt, from the five residual terms of the sizing step, beside the band that sign-off measured. The halved pair is measured by sign-off's fault run (half_input_area, 50 samples on the rebuilt block).

| Case | Predicted mean (uV) | Predicted sigma (uV) | Predicted band (uV) | Measured band (uV) |
|---|---|---|---|---|
| as built | 26.1 | 7.8 | 2.6 to 49.5 | -2.0 to 52.3 |
| input pair's width halved (planted fault) | 23.6 | 7.3 | 1.6 to 45.5 | -11.2 to 44.5 |

Schematic against extracted netlist at tt:

| Row | Schematic | Extracted | Difference |
|---|---|---|---|
| gain | 88.38 dB | 88.39 dB | 0.00865 dB |
| phase_margin | 81.22 deg | 79.9 deg | -1.322 deg |
| supply_current | 32.85 uA | 32.86 uA | 0.01 uA |
| noise | 40.9 nV/rtHz | 40.9 nV/rtHz | -0.0 nV/rtHz |
