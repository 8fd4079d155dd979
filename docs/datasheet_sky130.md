# Datasheet of the SKY130 chopped amplifier

Every figure below was measured by sign-off on the netlist extracted from the layout, at the minimum supply. The first-cut column is the hand prediction at tt from docs/first-cut-sizing.md.

Run: `signoff run signoff/chopamp_sky130.toml` of 2026-12-25 04:53 UTC at commit 0cbacbc, SIGNOFF OPEN.

| Row | Limit | Unit | tt | ss_hot | ff_cold | sf | fs | First cut (tt) |
|---|---|---|---|---|---|---|---|---|
| gain | at least 70 | dB | 88.51 | 78.86 | 92.75 | 89.05 | 87.83 | 88.7 |
| phase_margin | at least 55 | deg | 80.02 | 88.52 | 71.22 | 78.74 | 83.59 | 83.1 |
| supply_current | at most 60.00 | uA | 32.85 | 33.01 | 32.52 | 32.79 | 32.90 | 32.85 |
| noise | at most 60.0 | nV/rtHz | not run | not run | not run | not run | not run |  |
| offset | at least -100.0 and at most 100.0 | uV | not run | not run | not run | not run | not run |  |
| yield | at least 0.95 |  | not run | not run | not run | not run | not run |  |
| psrr (stretch) | at least 80 | dB | not run | not run | not run | not run | not run |  |
| cmrr (stretch) | at least 90 | dB | not run | not run | not run | not run | not run |  |
| area (stretch) | at most 20000 | um2 | 9331 | same | same | same | same |  |

Schematic against extracted netlist at tt:

| Row | Schematic | Extracted | Difference |
|---|---|---|---|
| gain | 88.5 dB | 88.51 dB | 0.00877 dB |
| phase_margin | 81.32 deg | 80.02 deg | -1.304 deg |
| supply_current | 32.85 uA | 32.85 uA | 0.01 uA |
