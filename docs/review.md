# Review table

Each finding of the design review of the plan is listed here with the test or run that covers it in the project, and its status. A finding marked open is listed in signoff/pending, or is part of a step of the plan that is not built yet, which the last column names.

| ID | Finding | Test or run | Status |
|---|---|---|---|
| DR-1 | The rebuilt check compared each committed view with itself | tests/test_views.py builds sizing and schematics in a copy of the project, checks that nothing outside build/ changed, runs `make views` and checks that the committed views then equal the built ones. signoff/chopamp_sky130.toml compares designs/sky130/sizing.json and xschem/sky130/*.sch and *.sym with the built ones (`[[rebuilt]]`) | covered |
| DR-2 | The slow-cold and fast-hot crossings were never evaluated by the sizer | The first-cut run prints the tail and pair headroom at every locked corner (build/sky130/predictions.md), and tests/test_firstcut.py checks that each is positive. The crossings need the tables | open, with the tables and the Miller sizer (steps 2 and 3 of the plan) |
| DR-3 | SG13G2 edges at 1.08 V | The pair's VSD is printed and tested at every locked SKY130 corner, and the on-resistance of both switch kinds at tt from direct operating points (predictions.json). The SG13G2 block and the per-corner switch check are not built | open, with the sizer and the SG13G2 block (steps 3 and 5) |
| DR-4 | The planted half-area fault is unlikely to move the chopped offset | The fault and its prediction come with the offset bench; signoff/pending names the fault as a comment line | open, with the offset bench (step 4) |
| DR-5 | The reference current never reached the benches | tests/test_schematic.py checks that the current source of each testbench equals the reference current of the design description | covered |
| DR-6 | A yield deck with several DUT instances judges several dies | The yield bench is not built | open, with the yield bench (step 4) |
| DR-7 | The phase-margin rule left about 5 degrees that the sizer could not see being spent | The first cut counts cgg6 as C1 and the pole of the nulling device. The datasheet prints the predicted phase margin beside the extracted one at every corner, and the schematic against the extracted figure at tt | covered at tt; Cc at each corner's capacitor setting comes with the sizer (step 3) |
| DR-8 | Out-of-grid lookups and bad ngspice runs could pass silently | The ngspice runner of the first cut fails on an error line, a non-zero exit or a run with no printed figure. The tables and their grid checks are not built | open, with the tables (step 2) |
| DR-9 | Sign-off runs three 50-sample sets per kit, not one | docs/budget.md holds the measured time of the ac and op benches on the extracted netlist and of the whole CI run. The mismatch benches are not built | open, with the mismatch benches (step 4) |
| DR-10 | ngspice start-up on SKY130 | docs/budget.md holds the measured start-up with the combined library. The table step is not built | open, with the tables (step 2) |
| DR-11 | The unchopped second stage and the output chopper's switching charge were not budgeted against 100 uV | The first cut balances M6 against M3 (I6 = 23.8 uA against I7 = 24.0 uA at tt) and prints A1 (48.0 dB at tt). The residual model and the offset bench are not built | open, with the sizer and the offset bench (steps 3 and 4) |
