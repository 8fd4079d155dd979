# Review table

Each finding of the design review of the plan is listed here with the test or run that covers it in the project, and its status. A finding marked open is listed in signoff/pending, or is part of a step of the plan that is not built yet, which the last column names.

| ID | Finding | Test or run | Status |
|---|---|---|---|
| DR-1 | The rebuilt check compared each committed view with itself | tests/test_views.py builds sizing and schematics in a copy of the project, checks that nothing outside build/ changed, runs `make views` and checks that the committed views then equal the built ones. signoff/chopamp_sky130.toml compares designs/sky130/sizing.json and xschem/sky130/*.sch and *.sym with the built ones (`[[rebuilt]]`) | covered |
| DR-2 | The slow-cold and fast-hot crossings were never evaluated by the sizer | `make tables` builds the gm/ID and noise tables of both kits at the five locked corners and the eight crossings of the design description, and tests/test_tables.py checks table points at sf and -40 C against direct operating points of each device of both kits. The sizer (`ken-sizer size`) solves the bias network and evaluates every inequality of the six steps at all thirteen, with the tail's current at the VSD it gets, and build/sky130/predictions.md prints each inequality at its worst corner and the figures of every corner. tests/test_tables.py solves the tail's VSD and the pair's VSG of the drawn block at sf and -40 C from the tables against the block's operating point on its schematic (within 10 mV; 65.3 mV and 1.069 V against 57.2 mV and 1.077 V for the first-cut block at commit 1e34b99). tests/test_miller.py checks each step against a hand calculation at tt. The two crossings where the first cut missed a row are corners of signoff/chopamp_sky130.toml | covered |
| DR-3 | SG13G2 edges at 1.08 V | `make tables` adds a switch table per kit and corner (on-resistance of both devices of every switch width over the passed node, and the drain junction and overlap capacitance per um), and the sizer sizes both choppers from it at every corner and crossing, each with its threshold 3 sigma high (the mismatch table draws pairs of the least switch for that sigma): the input switches by the noise they add and the pole at the pair's gates, the output switches by the phase margin, since they pass VGS3 where the PMOS is off. build/sky130/predictions.md and build/sg13g2/predictions.md print each switch's resistance at every corner, and the pair's VSD (step 3). tests/test_switch.py checks the tables against direct operating points of both kits (resistance within 0.3 %, pair drain capacitance within 3.3 %), and tests/test_miller.py checks the sizer's resistances against the operating-point check at tt and the choice of the least width in both orders. A mismatch sample with 0.42 um input switches lost 14 deg of phase margin at ss and -40 C, which led to the 3-sigma rule (README, Sizing). The SG13G2 block is not built, because no sizing of either circuit meets its corners (signoff/pending, docs/levers_sg13g2.md) | covered for the switches of both kits; open with the SG13G2 block |
| DR-4 | The planted half-area fault is unlikely to move the chopped offset | The `[[fault]]` half_input_area in signoff/chopamp_sky130.toml plants tests/faults/half_input_area.patch in a copy, rebuilds sizing, schematics, layout and benches, and runs the offset row (`fails = "spec:offset"`). tests/test_fault_patch.py checks that the patch applies to a clean copy and changes only the pair's width. The sizing step predicts the band with and without the halved pair (build/sky130/predictions.md, tests/test_residual.py), and the datasheet prints both predictions beside the measured bands | open: the fault is not caught, as the finding predicted, and its pending row holds the predicted and measured bands and three more attempts (studies/fault_attempts.sh) |
| DR-5 | The reference current never reached the benches | tests/test_schematic.py checks that the current source of each testbench equals the reference current of the design description | covered |
| DR-6 | A yield deck with several DUT instances judges several dies | The yield deck holds one DUT and runs the ac, noise and closed-loop analyses in turn, switched by alterparam and reset. tests/test_benches.py runs the offset and yield benches on the same two samples and checks that each sample's offset is the same in both to 0.05 uV. docs/offset_corners_sky130.md found the two equal in all 250 samples of that study | covered |
| DR-7 | The phase-margin rule left about 5 degrees that the sizer could not see being spent | The sizer takes Cc at each corner's capacitor setting and counts cgg6 and the drain capacitances in C1, the pole of the nulling device, the mirror's pole and zero through the closed output switch, and the pole of the switch into o1 with the drain node's junctions and overlaps from the switch tables. It keeps the phase margin 10 deg above its limit at the low cap setting at every corner and crossing, and sizes the output switches for it. tests/test_miller.py checks the form by hand and against ngspice on the schematic at tt (within 5 deg; -3.3 deg). The datasheet prints the sizer's phase margin beside sign-off's at every corner: 2.0 to 3.1 deg high at every corner of the run, read at the loop's crossover (sign-off run of commit f3fec30), where it was 2.2 to 3.7 deg low read at gm1/(2 pi Cc) (commit 4b36416) and 10.5 deg high at ss_cold_rc_low before the switches were counted (commit e091a4e) | covered |
| DR-8 | Out-of-grid lookups and bad ngspice runs could pass silently | The table step samples VDS every 25 mV below 0.4 V and accepts a table only when it fills its grid, every value is finite and ID rises with VGS. tests/test_lookup.py looks up just past each edge of each axis (length, VGS, VDS, VSB and gm/ID, both ends) and checks that the error names the quantity, the axis and the edge, and reads a table one point short, a garbled header and a missing file. tests/test_tables.py refuses a NaN, a falling ID, a short array, a grid-less header, a raw file cut off or cut short, an ngspice run that prints an error (named by its folder), a table length outside the kit's range and the kit nokit, and checks that a failed run leaves no table of the kit. tests/test_noise.py and tests/test_mismatch.py do the same for their tables | covered |
| DR-9 | Sign-off runs three 50-sample sets per kit, not one | docs/budget.md holds the measured time of every bench on the extracted netlist, of the fault run and of the whole CI run on two cores, with all 50 samples of each mismatch row | covered for SKY130; SG13G2 is not built |
| DR-10 | ngspice start-up on SKY130 | The table step starts ngspice once per kit, corner and kind (gm/ID, noise and switch), once for the mismatch deck and once for the finger widths, 41 starts per kit, with the combined library on SKY130. It prints each run's time as it ends and the kit's total, and index.json keeps them. docs/budget.md holds the totals of both kits on two cores | covered |
| DR-11 | The unchopped second stage and the output chopper's switching charge were not budgeted against 100 uV | The sizer predicts the second stage's systematic o1 shift and its random part over A1 and the duty-cycle term at every corner and crossing, and holds the band within 60 % of the limit (build/sky130/predictions.md). The operating-point check predicts all five terms at tt, and tests/test_residual.py checks each term against a hand calculation. The datasheet prints the predicted band beside the measured one (predicted -1.7 to +35.9 uV, measured -3.6 to +36.7 uV at tt, sign-off run of commit f3fec30). The layout added about 29 uV through the clock tracks beside one drain of the pair, which docs/layout_offset_sky130.md traces. The generator now shields the clock tracks, and the layout's share is +0.7 uV at tt and -6.1 uV at sf_cold, for which the sizer has no term (signoff/pending) | covered, with no layout term |
| DR-12 | The block misses the offset row at a crossing with no mismatch | docs/crossings_sky130.md holds the first cut's misses at the crossings. The block sized from the tables meets them, and both are corners of signoff/chopamp_sky130.toml: sf_cold, where the project's row offset_crossings holds the offset with no mismatch (31.1 uV extracted), and ss_cold_rc_low (phase margin 72.0 deg, offset 25.1 uV); sign-off run of commit 4b36416 and `signoff sim ... offset --samples 0` at the same commit | covered |
| DR-13 | The half-area fault is not caught by the chopped offset row | docs/fault_sky130.md holds the bands of the first-cut block. On the block sized from the tables, with its switches sized and its clock tracks shielded, sign-off's fault run gives -7.0 to +36.9 uV at tt with the pair halved, against -3.6 to +36.7 uV as built (`signoff run` at commit f3fec30; -11.0 to +38.3 against -10.6 to +40.4 uV with 1 um input switches and the 2.04 um nulling device at commit 4b36416; +17.9 to +70.6 against +19.2 to +73.3 uV before the shield at commit e49ba90; +14.5 to +66.0 against +17.3 to +69.8 uV with the kit's fixed switches at commit e091a4e); on the first-cut block it gave -11.2 to +44.5 uV against -2.0 to +52.3 uV (commit c050c06). studies/fault_attempts.sh repeats it at the other sign of the clock asymmetry at tt, sf and ss_hot, all inside the limit | open: listed in signoff/pending with the predicted and measured bands |
| DR-14 | The phase margin is read at gm1/(2 pi Cc), not at the loop's unity-gain frequency | The sizer solves the loop (both stages as nodes with their output conductances, C1, cgd6, the drain capacitance at out, the nulling device and the drain transcapacitances of M1, M3 and M6, times the mirror's path and the switch and input poles) and reads the margin where its gain falls through one. tests/test_predict.py runs `ken-sizer predict` on the case sizing tests/cases/sky130_rz8_sizing.json (Rz = 8.5/gm6, zero at 0.56 GB) beside the ac bench of ngspice on its schematic at tt: 10.0 deg against 11.6 deg (-1.6 deg, within 3 deg), crossover 7.50 MHz against 7.23 MHz, where the margin read at gm1/(2 pi Cc) misses by +91.8 deg. tests/test_miller.py checks the loop by a nodal solve by hand at tt and the crossover moving above GB with the zero below it. The datasheet prints the error at every corner | covered; the second case tests/cases/sky130_rz8_flat_sizing.json (loop gain flat just below one above the zero) misses by -8.1 deg and is a listed miss in signoff/pending |
| DR-15 | Flicker noise at fchop is scaled as 1/f from the 1 kHz table | The noise tables hold the flicker slope per device, corner and bias, and the sizer reads B at fchop along it. tests/test_noise.py runs `.noise` at fchop on one device of each kind of both kits at 3 fingers and L = 2.5 um, biased at 12 S/A, beside the prediction: +0.7 %, -0.2 %, +0.0 % and +0.3 % (SKY130 NMOS, PMOS, SG13G2 NMOS, PMOS), where the 1/f scaling misses the SKY130 NMOS by -39.0 %. tests/test_lookup.py checks B at another frequency against the slope by hand. The datasheet's noise predictions are +1 to +4 % at every corner (sign-off run of commit f3fec30) where they were 5 to 6 % low | covered |
| DR-16 | A lookup never checks the finger width against the table's finger | Every device value of the sizer is read through lookup.Sized, which refuses a finger outside the range of every table and names the role, the finger and the ranges. The drain junction capacitance per um, which the switch tables hold for fingers of the kit's width, refuses another finger (tests/test_switch.py). `ken-sizer tables --kit KIT --finger W` extracts tables at another finger into build/tables/KIT/finger_Wum/, and a lookup takes the nearest table whose range holds the finger. tests/test_lookup.py checks fingers just inside and just past the range, two tables in both orders and the nearest of two, tests/test_finger.py builds a 1 um SKY130 table at tt and checks a point against a direct operating point and lookups just inside and past its range, and tests/test_predict.py refuses the former nulling device of 2.04 um, a length past the tables, a missing device, a garbled file, a pair device of the NMOS model, a pair of two widths and the kit nokit | covered |
| DR-17 | CI does not close with two kits | docs/budget.md gives the sizing time of both circuits on both kits beside one `signoff run` of the same CI run, alone on 2 cores. The SG13G2 block and its sign-off are not built, because neither circuit is sized on SG13G2 (signoff/pending) | open: the SG13G2 benches and sign-off are later steps of the plan |
| DR-18 | A margin taken as a share of each limit does not compare rows | The sizer divides each binding row's least margin over the corners and crossings by the tolerance of its prediction (3 dB, 5 deg, 15 % of the noise, 5 % of the current, 30 % of the offset sigma), leaves the yield row out and recommends the circuit with the larger least margin, per kit (build/KIT/predictions.md, section Choice between the circuits). tests/test_choice.py checks each row's units by hand, the least corner with unequal values in both orders, the recommendation with unequal margins in both orders, a tie, a circuit that fails one row on one kit only, a circuit without a sizing, and missing or garbled figures. On SKY130 the composite-cascode variant leads by 0.29 units (least margins 2.13 and 1.84 units, both the noise at ss_hot; designs/sky130/sizing.json as `make size` wrote it at commit 59fea94) | covered |
| DR-19 | The chosen variant can flip after sign-off | The circuit placed between the choppers is the field circuit of each kit's section of designs/chopamp.toml (miller on SKY130). The sizer fails with status 2 and writes no sizing when the chosen circuit's least margin trails the other's by more than one tolerance unit. tests/test_choice.py runs the sizer with recorded figures where the chosen circuit trails by 1.0001 units, which fails, and by 0.9999 units, which goes on, and refuses a description with an unknown or missing circuit | covered |
| DR-20 | The chopping ripple reaches the knee of a composite M6 at 1.08 V | The ripple check holds the output of the benches (0.3 vdd), less half the 3-sigma ripple and the offset band at the closed-loop gain, above the M6 stack's saturation limit (its inner node plus the upper device's VDSsat) and, plus half of it, below the M7 stack's, at every corner and crossing. tests/test_composite.py checks the unchopped sigma, the ripple, the swing margin and the M6 limit of a composite sizing on SG13G2 at tt against a hand calculation with its own node solve. It binds on SG13G2 at the hot corners, and it alone refuses the nearest composite-cascode candidate (signoff/pending). `ken-sizer beside --kit sg13g2` runs the offset bench at tt on five mismatch samples (seeds 1 to 5) of the SG13G2 composite-cascode nearest candidate on its schematic and prints the sample of largest offset beside the sizer's figures (docs/sizing_sg13g2.md, run of commit aacb0ef). Seed 4 gives +22.4 uV, and its output swings from 285.8 to 366.7 mV (80.9 mV peak to peak) against the sizer's 3-sigma ripple of 199.3 mV. Its least output stays 60.6 mV above the M6 stack's limit of 225.2 mV, and its greatest 461.2 mV below the M7 stack's limit of 827.9 mV. tests/test_review.py checks these figures and the run against the page. The sizing it runs on is a nearest candidate, so the check is on the schematic of that candidate and not of a signed-off block | covered |
| DR-21 | A composite M6 of another ratio than the mirror's breaks the second stage's balance | The composite candidates build M6 from the mirror's composite unit and the tail and the load from the bias unit, in the ratio of their currents, and the sizer predicts the o1 shift and the offset band at every corner and crossing. tests/test_composite.py compares the o1 shift on SG13G2 at tt with a hand calculation for M6 of mirror units (+3.11 mV, offset mean 12.9 uV) and for M6 of lower devices at another length (-64.9 mV, offset mean -270 uV), as the test printed them at commit 8b97794. `ken-sizer beside --kit sg13g2` runs the offset bench with no mismatch on the schematic of the SG13G2 composite-cascode nearest candidate at the five locked corners beside the predicted o1 shift and offset (docs/sizing_sg13g2.md, run of commit aacb0ef). o1 sits 0.53 to 0.89 mV above the mirror's gate, within 0.05 mV of the prediction at every locked corner, with 0.84 mV against 0.89 mV predicted at ss_hot. The offset with no mismatch is 3.1 to 6.3 uV, with 4.3 uV at ss_hot, where the sizer predicts 10.9 uV. tests/test_review.py checks the ss_hot figures and the run against the page | covered; the offset with no mismatch, predicted 1.3 to 2.5 times as large, and two of five samples above the band are listed in signoff/pending |
| DR-22 | A composite pair is held to the saturation of both its devices | The sizer holds no inequality on the lower device's VDSsat and prints its VDS less its VDSsat as a figure only. The stack's gm, output conductance, noise and mismatch come from the tables at the solved node, and the SG13G2 gm/ID tables take VDS in 5 mV steps up to 50 mV (tests/test_tables.py checks both kits' grids). tests/test_stack.py solves the mirror and M6 stacks of the unit-built case at tt and ff_hot with the drain at 0.324 V and 0.08 V against ngspice operating points (node within 0.3 mV, current within 1.3 %, gm within 1.3 %, output conductance within 1.9 %, run of the test at commit a23dd6b), refuses a drain just past the tables' least VDS and passes one just inside, refuses a stack with no node and a table without the 5 mV points. tests/test_case_sg13g2.py runs `ken-sizer predict` on the case beside the ac, op and noise benches on its schematic at the five locked corners (gain within 0.4 dB, phase margin within 1.7 deg, current within 0.1 %, noise within 1.7 %, run of the test at commit a23dd6b). `ken-sizer size --kit sg13g2` exits 0 with the composite-cascode variant at commit aacb0ef, its lower devices 44 to 80 mV below their VDSsat at the locked corners in the operating-point check (build/sg13g2/predictions.md) | covered |
| DR-23 | The ripple rule of DR-20 refuses sizings whose ripple does not move the offset | The rule that kept the 3-sigma ripple inside the stacks' saturation limits is removed. The sizer solves the second stage on a 10 mV grid of output levels over the 3-sigma triangle and adds the mean shift of o1 over A1 to the end of the offset band on its own sign, with its own inequality of 20 % of the limit at every corner and crossing. tests/test_ripple_term.py checks the shift against an average over 201 levels at ss_hot (0.66, 1.97 and 6.05 mV for 300, 400 and 500 mV triangles on the unit-built case, against 0.69, 2.15 and 6.41 mV of the review run), the inequality just inside and past 20 uV of either sign, the term widening the band on its own sign, and a triangle off the tables, which names the stack and the corner. tests/test_ripple.py plants 2.076 and 6.285 mV inside the input chopper of the case at ss_hot and 1.198 and 3.625 mV at ff_cold, so that the trough lies above and below 0.15 V, and compares the predicted offset shift with the offset bench: within 2 uV at ff_cold (+1.51 against -0.20 uV), and +30.73 against +14.38 uV at ss_hot, where the loop model reads the ripple 9 % high (both tests' runs at commit af084d7) | covered; the ss_hot comparison misses and is listed in signoff/pending |
| DR-27 | The first SG13G2 sizing that meets its corners stops in the operating-point check | On a kit whose models print no channel charge (SG13G2's PSP) the check measures the charge of each input switch in a short transient between two held nodes over one clock edge, less the charge that its overlap capacitance couples, nominal and over 100 mismatch copies (src/ken_sizer/sizing/charge.py). tests/test_charge.py holds the same measurement on the SKY130 input switches at tt against qd + qs (0.2 % for the NMOS at 322 aC, 1.6 % for the PMOS at 10.4 aC, run at commit 5010a60), and refuses a transient that ends before the edge and a missing result. `ken-sizer size --kit sg13g2` exits 0 at commit aacb0ef with every residual term printed | covered |
| DR-28 | The sizer's reserves could refuse the unit-built region once the phase-margin model is corrected | No reserve is eased. The case carries the doubled capacitor (eight 30 um pieces), and `ken-sizer predict` at commit a23dd6b gives it at least +16.9 deg over the limit and its 10 deg reserve and +1.56 dB over the gain reserve, with ngspice on its schematic at least 86.8 deg and 77.4 dB at the five locked corners (tests/test_case_sg13g2.py, run at commit a23dd6b). tests/test_search.py checks that the case with four pieces is refused by more than one inequality. The search holds 4 to 8 pieces, and `ken-sizer size --kit sg13g2` exits 0 at commit aacb0ef with five pieces, keeping +0.02 deg of phase margin over the 10 deg reserve at ff_cold and +1.05 dB over the 6 dB gain reserve at sf_hot | covered |
| DR-29 | The ripple term's trough falls off the SG13G2 tables, and the term is steep | The SG13G2 gm/ID tables take VDS in 5 mV steps up to 50 mV (tests/test_tables.py), and tests/test_stack.py solves the M6 stack of the case with its drain at 0.08 V at tt and ff_hot against ngspice. The ripple's term is read from the loop model's ripple, and tests/test_ripple.py sets it beside the offset bench with the trough above and below 0.15 V at ss_hot and ff_cold; a triangle whose trough leaves the tables fails with the stack and the corner named (tests/test_ripple_term.py) | covered; the ss_hot comparison misses (DR-23) |
| DR-30 | The unit-built sizing of the study is not a circuit the sizer can emit | The SG13G2 composite search holds the target region in the tables' 2 um fingers: pairs of 30 fingers at 1 um, mirror units of 3 fingers at 4 um under 5 upper fingers each at 1 um, composite bias units of 2 lower fingers at 2 um under 5 at 0.5 um, a load of 9 units, 4 to 8 capacitor pieces, and output gates whose PMOS may be twice the NMOS. tests/test_search.py checks that the case tests/cases/sg13g2_unit_sizing.json is one of its candidates, and tests/test_case_sg13g2.py runs the case through `predict` beside ngspice. A sizing may give the input chopper as single NMOS gates, as the case does | covered |

## Second review of the plan

The cases of the second review (doc/design_review.rst) are listed with the test or run that covers them.

| Case | Finding | Test or run | Status |
|---|---|---|---|
| 1 | Chopping ripple can clip the output at a real bridge gain while the offset row passes | The offset, op and yield benches run at the closed-loop gain of the design description (100) and print the ripple's highest and lowest output. The sizer holds the 3-sigma ripple of the unchopped offset at that gain, with the offset band at that gain, inside the output swing (VDSsat of M6 and M7) at every corner and crossing, and prints it (build/sky130/predictions.md; 99 mV to 155 mV peak to peak on SKY130 with at least 188 mV to spare, and outside the swing at every corner for the nearest SG13G2 candidate). tests/test_miller.py checks the rule by hand and the ripple against ngspice on the schematic at tt with 2 mV planted at one gate (119.2 mV predicted, 116.9 mV simulated). docs/offset_corners_sky130.md sets the sizer's ripple beside that of 50 mismatch samples at each corner: 28 to 32 % above three times their rms ripple on the block of commit f8c0b71, and 9 to 10 % above on that of commit 4b36416 | covered on SKY130; SG13G2 is not built |
| 2 | The chopping clock has no symmetry or gap limits, so ideal bench phases hide a main offset term | The design description holds the gap range and the greatest asymmetry, and the closed-loop benches run at the worst end of both (`bench_clock`), which docs/clock_sky130.md shows at every corner and with 50 samples at tt. tests/test_cli.py refuses a bench clock outside the ranges. The duty-cycle term of the residual model takes the greatest asymmetry | covered |
| 3 | Offset with mismatch is judged only at the typical corner, and a miss elsewhere blocks nothing | docs/offset_corners_sky130.md runs the offset and yield rows with 50 samples at every locked corner and at both crossing corners of signoff/chopamp_sky130.toml (studies/offset_corners.sh, studies/offset_summary.py and tests/test_offset_summary.py). On the block as built every corner is inside (the widest band is -5.4 to +40.7 uV at ss_hot, the highest +16.0 to +51.3 uV at sf_cold) and every sample passes the yield deck (study of commit f8c0b71; -12.8 to +45.0 and +9.7 to +55.2 uV on the block of commit 4b36416). Its earlier run on 0.42 um input switches lost one sample of 50 at ss_cold_rc_low to the phase margin, which led to the 3-sigma switch rule | covered |
