# ken-sizer

ken-sizer sizes a chopper-stabilised amplifier for a resistive bridge sensor and delivers it as an analog block on an open PDK. You give it one design description (designs/chopamp.toml). It sizes a two-stage Miller op-amp and a composite-cascode variant of it, places the one that the description chooses for the kit between CMOS switch choppers, and writes the xschem schematics and testbenches and a KLayout layout. The block is then judged by `signoff`.

This release holds the SKY130 block sized from the gm/ID, noise and mismatch tables of both kits, with every bench of the specification. Both circuits are drawn as xschem schematics on both kits and run in ngspice on their schematics beside the sizer's predictions (docs/sizing_sky130.md and docs/sizing_sg13g2.md). On SG13G2 at 1.08 V the sizer sizes the composite-cascode variant, which the design description places between the choppers, and finds no sizing of the Miller op-amp, whose nearest candidate is drawn beside it. The SG13G2 block has no layout yet. signoff/pending lists each open item.

## Quick start

On a fresh machine of the project's kind (ngspice, xschem, Magic, Netgen, KLayout, $PYTHON_EXE with the klayout module, the kits sky130A and ihp-sg13g2 under $PDK_ROOT and the `signoff` command installed), run the main job, which extracts the tables of both kits, builds the SKY130 block and signs it off:

```
make signoff
```

Run the tests:

```
make test
```

Both commands make a virtual environment in .venv first and install the package into it.

## Sign-off

The project needs the `signoff` command, which judges what the flow has built: DRC, LVS, extraction and every row of the specification on the extracted netlist. Its last line decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason.

## Flow

Every step writes under build/ and reads only what the step before it wrote there, so you can rerun any step alone.

| Step | Command | Writes |
|---|---|---|
| Tables | `make tables` (`ken-sizer tables --kit sky130`, then `--kit sg13g2`) | build/tables/KIT/, a numpy table and a JSON header per device, corner and kind, and index.json |
| Sizing | `make size` (`ken-sizer size designs/chopamp.toml --kit sky130`) | build/sky130/sizing.json with both circuits, predictions.md, predictions.json, corners.json of the chosen circuit and corners_CIRCUIT.json of each. A circuit with no sizing (the Miller op-amp on SG13G2) is kept as its nearest candidate with its binding inequality |
| Predictions | `ken-sizer predict SIZING --kit KIT [--circuit NAME] [--out FILE]` | prints the predictions of any sizing file, or writes them to FILE |
| Schematics | `make schematic` (`ken-sizer schematic --kit sky130`) | build/xschem/sky130/ with each circuit's amplifier (opamp_miller, opamp_composite), the block, their symbols, the testbenches at tt and all their netlists |
| Layout | `make layout` (`ken-sizer layout --kit sky130`) | build/gds/sky130/chopamp.gds |
| Benches | `make benches` | build/benches/sky130/, the sign-off decks (ac, noise, op, offset, yield, rejection) |
| Sign-off | `make signoff` | build/signoff/chopamp_sky130/ and spec/ |
| Report | `make report` | docs/datasheet_sky130.md |
| Views | `make views` | copies the built sizing and schematics over designs/sky130/ and xschem/sky130/ (`KIT=sg13g2` for SG13G2) |
| Beside ngspice | `ken-sizer beside --kit sky130 --out docs/sizing_sky130.md` (`--crossings` for the crossings too) | runs each circuit's testbenches on its schematic at every locked corner and writes the predictions beside them, with build/beside/KIT/figures.json |
| Plots | `make plots` (`ken-sizer plot-tables --kit sky130 --kit sg13g2`) | docs/tables_sky130.png and docs/tables_sg13g2.png from the built tables |

The sizing and the schematics are committed as small views. Sign-off compares the committed copies with the ones just built, so a change of the sizer or of the design description fails until you run `make views` and commit the new views. GDS, extraction output and waveforms are never committed.

## The block

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | bridge outputs. The rows are specified at an input common mode of 0.3 vdd, and the rejection bench moves it by 20 mV either way. With the common mode raised further, the offset row of the SKY130 block fails at sf_cold, where the tail device has little VSD |
| out | output | amplifier output, drives cload |
| ibias | input | bias reference; the testbench sinks the reference current of the design description from this pin to vss |
| ph1, ph2 | input | non-overlapping chopping phases at fchop, with a gap of 50 ns to 200 ns between them and on-times that differ by at most 0.2 % of the chop period (design description, [application]). The figures are measured with 5 ns edges at ph1 and ph2. Faster edges, such as those of a standard-cell buffer, raise the offset and move the rejection figures |
| vdd, vss | supply | |

The sizer is described below, the hand calculation of the first block is in docs/first-cut-sizing.md, the figures of the last sign-off run in docs/datasheet_sky130.md, the run times in docs/budget.md, and the design-review findings with their tests in docs/review.md.

## Testbenches

Every testbench is an xschem schematic that `ken-sizer schematic` writes and netlists, and `make benches` copies the netlists to the plain ngspice decks of sign-off. They share one bridge network, so a figure of one bench can be compared with the same figure of another. A balanced bridge of four rbridge arms drives inp directly and inn through a 9.5 kOhm resistor, and the feedback resistor sets the closed-loop gain of the design description (100). Two deck parameters switch the configuration. With hold = 1 the phases stand still with ph1 high, and with open = 1 the gain network opens into a DC loop through 1 GOhm and, beside it, an inductor of 1 TH, while 1 F holds inn to the bridge, so the analyses see the open-loop amplifier. The inductor carries the input pair's gate current at DC. On SG13G2 that current is about 80 pA, and through the 1 GOhm alone it moved the output by 82 mV and read the open-loop gain 9.7 dB low. The bench resistors are noiseless, so the noise figure is the amplifier's own.

Each testbench holds a second code block, its corner: the kit's model lines for one corner of the limits file and its temperature, between the lines `* corner: NAME` and `* corner end`. The testbenches are written at tt, with the supply, load, chop frequency, common mode and bridge arm of that corner as deck parameters. On SG13G2 the block loads the kit's PSP models as OSDI and takes the MOS section (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs) and the capacitor section (cap_typ, cap_bcs, cap_wcs) that the corner names. On SKY130 a corner with its resistors and capacitors set takes the lines of its process section with their files. `make benches` removes the block, because sign-off loads each corner's models itself, and `ken-sizer beside` replaces it at each corner.

| Bench | Figures | Method |
|---|---|---|
| ac | gain_db, pm_deg | `.ac` from 0.1 Hz to 1 GHz, hold = 1, open = 1 |
| noise | vn_fchop | `.noise` at fchop referred to the input source, hold = 1, open = 1 |
| op | idd | mean supply current over whole chop periods in the closed loop, choppers running |
| offset | vos, out_max, out_min | the same transient, mean output over chop periods 8 to 14 less the bridge's common mode, divided by the closed-loop gain |
| yield | pass | ac, noise and the transient on one DUT in turn, switched by alterparam and reset, which keep the sample's mismatch; pass is 1 only when every binding row of the limits file holds |
| rejection | psrr_db, cmrr_db | one transient with a 0.1 V supply step, then common-mode steps of -20 mV and +20 mV, each settled for 8 periods and averaged over 4 |

The closed-loop benches run at the worst clock that the description allows (`bench_clock`: the 50 ns gap and ph1 on 0.2 % of the period longer than ph2), which docs/clock_sky130.md shows. The yield deck takes its limits from the limits file when it is generated. Each measured value starts outside its limits, so a measure that fails leaves the sample failed, and a comparison with NaN is false.

tests/test_benches.py checks each measurement against a known answer on the schematic: a DC source in series with inp is read back with its sign, a pair offset planted inside the input chopper is removed with the choppers running and seen with them held, a series resistor adds 4kTR to the noise, a known share of the supply or common-mode step coupled into the input is read back, and a behavioural two-pole amplifier gives its known gain, phase margin and offset.

## Studies

The studies run outside CI, each with `signoff sim` into its own folder under build/studies/, and their figures are in docs/. The scripts in studies/ repeat them.

| Study | Script | Document |
|---|---|---|
| Bench clock at each end of its ranges | studies/clock.sh | docs/clock_sky130.md |
| Every bench at the crossings (tt, ss, ff, sf, fs at -40 C and 125 C) | studies/crossings.sh | docs/crossings_sky130.md |
| Offset and yield with 50 samples at every locked corner and crossing corner, with the sizer's ripple beside the samples' (studies/offset_summary.py) | studies/offset_corners.sh | docs/offset_corners_sky130.md |
| Layout share of the offset: which extracted couplings move it, before and after the clock tracks were shielded | no script kept; `signoff sim` commands in the document | docs/layout_offset_sky130.md |
| Offset of the block with the half-area fault, at more corners and the other clock asymmetry | studies/fault_attempts.sh | docs/fault_sky130.md |

The planted fault tests/faults/half_input_area.patch halves the input pair's width at the same length in the sizing step. Sign-off plants it in a copy, rebuilds sizing, schematics, layout and benches, and runs the offset row. The sizer predicts the offset band with and without it (build/sky130/predictions.md).

## Sizing

`ken-sizer size` sizes the two-stage Miller amplifier from the tables alone, and no ngspice run is part of the choice. The design description names the device of each role and the reference current, but no size. Every table-sized device is built from fingers of the tables' finger width, and the sizer tries each combination of the input pair's length and finger count, the mirror's length and finger count, the tail and load ratios to the bias diode and the number of Miller capacitor pieces. The second stage takes the mirror's length, and its finger count follows from the balance equation (VGS6 = VGS3 when (W/L)6 / (W/L)3 = I7 / (I5 / 2)). The nulling device is one finger of the tables' width, and its length is set for twice 1/gm6 at tt. The phase inverters keep the kit's fixed sizes.

For each candidate the sizer solves the bias network at every locked corner and every crossing: the bias diode at the reference current, the tail's current at the VSD it actually gets, the pair's VSG at half of it, and the mirror diode. It then evaluates the six steps and the predictions there, and drops the candidate at its first failing inequality. It keeps the candidate with the least gate and capacitor area, and then sizes its switches.

| Step | Inequality at every corner and crossing |
|---|---|
| 1 | Cc at the low cap setting at least 0.22 CL |
| 2 | I5 at least SR Cc at the high cap setting |
| 3 | VSD1 = vcm + VSG1 - VGS3 at least VDSsat1 |
| 4 | the predicted offset band within 60 % of the offset limit, and the noise at fchop within 85 % of its limit |
| 5 | VSD5 = vdd - vcm - VSG1 at least VDSsat5 |
| 6 | gm6 at least 2.2 gm1 CL/Cc, the phase margin 10 deg above its limit, the gain 6 dB above its limit, and the supply current within its limit |
| 4 | the ripple's o1 shift over A1 within 20 % of the offset limit, added to the offset band |
| sw | the input nodes and the swapped drain nodes settle within half a chop period to 10 time constants |

Each chopper is a transmission gate whose NMOS and PMOS take the same width, so that their overlap charges cancel on the complementary clocks. The sizer takes the least width of the kit's switch widths at which the inequalities that the gate changes hold at every corner and crossing, with the threshold of every switch 3 sigma high. The mismatch table draws 200 pairs of the kit's least switch for that sigma, because the Pelgrom line of the larger pairs reads it 2.7 times low for the SKY130 nfet (55.9 mV against 20.8 mV at 0.42/0.15 um), and the sigma of a wider switch scales as the square root of the width. A raised threshold is read as the node moving by it. The input switches add their thermal noise (two closed gates of 4kT Ron each) to the noise of step 4, and a pole with the gate capacitance of the pair and the bridge arm to the phase margin of step 6. The output switches set the phase margin in two more places. The closed gate between the mirror's drain and its gate line puts a second-order pole and a zero into the mirror's path. The gate into o1 adds a pole with the drain node's capacitance, which holds the pair's and the mirror's drain junctions and overlaps and both switches of the node. On SKY130 the output switches pass VGS3, where the PMOS is off and the NMOS has little drive, so the phase margin sets them at 4 um and the input switches at 0.75 um. On SG13G2 the output gate's PMOS may take twice the width of its NMOS, since it passes VGS3 near 0.3 V with little drive, and the gates are tried in the order of their total width. A sizing file can also give the input chopper as single NMOS gates, with no switch_in_p, for a common mode that leaves the PMOS no drive. The schematic then draws no input PMOS, and `ken-sizer predict` counts none. The sizer itself draws transmission gates.

The phase margin is read where the loop gain falls through one, and never at gm1/(2 pi Cc), because a nulling resistor of several times 1/gm6 puts its zero below the crossover and moves the crossover up. The two stages are solved as the nodes o1, the node between Cc and the nulling device, and out, with the output conductances of both stages, C1, cgd6, the drain capacitance at out and CL. The drain currents of M1, M3 and M6 carry their transcapacitance cdg from the tables (i = (gm - s cdg) vg), which lags each current by about atan(f cdg / gm). The mirror's path, the switch into o1 and the input pole multiply that loop. tests/test_predict.py runs the ac bench on the schematic of a case sizing with Rz near 8/gm6 (tests/cases/sky130_rz8_sizing.json, crossover at 7.2 MHz) at tt, where the margin reads 1.6 deg low, and 91.8 deg too high at gm1/(2 pi Cc). Before the transcapacitances were counted the same test read it 15.4 deg too high. A second case, whose loop gain flattens just below one above the zero, reads 8.1 deg low with the crossover 14.6 % high, and is a listed miss (signoff/pending).

A study of 50 samples per corner (docs/offset_corners_sky130.md) found why the threshold spread is counted. With input switches of 0.42 um, sized on the nominal resistance, one sample at ss and -40 C with low passives had a switch threshold 172 mV high. Its resistance rose from 8.5 kOhm to 60 kOhm, and the pole at the pair's gate took the phase margin from 66.0 deg to 52.1 deg.

The ripple is the triangle that the unchopped offset of the pair and the mirror makes at the output. The closed loop at gain G has the time constant G / (2 pi GB), and over each half period the output moves towards G times the offset and back. Its peak-to-peak value is 2 G Vos tanh(1 / (4 fchop tau)), which tests/test_miller.py compares with ngspice on the schematic at tt with 2 mV planted at one gate of the pair (119.2 mV predicted against 116.9 mV).

What the triangle costs is an offset term, not a swing limit. Where the output swings into a region of lower second-stage gain, o1 moves further to hold the current, and its mean over the period shifts. That shift sits behind the output chopper, so it is divided by A1 alone. The sizer solves the second stage (M6 and M7 at the output's level, o1 the gate that balances them) on a 10 mV grid of output levels over the triangle of the 3-sigma ripple, takes the curve as straight between grid levels and averages it over the triangle, which spends equal time at every level. The shift of that mean from o1 at the benches' output, over A1, is the ripple's term. It is added to the end of the offset band on its own sign, and an inequality of step 4 holds it within 20 % of the offset limit at every corner and crossing. The second stage must have an operating point at the grid levels just beyond the trough and the crest, or the candidate fails with the stack and the corner named. The search adds the term only where every other inequality at that corner holds, because it only widens the band. The shift is steep near the M6 stack's knee: on the unit-built SG13G2 case at ss_hot it is 0.66, 1.97 and 6.05 mV for triangles of 300, 400 and 500 mV (tests/test_ripple_term.py, which also checks it against an average over 201 levels; run at commit af084d7). tests/test_ripple.py plants a small and a large offset inside the input chopper of that case, so that the offset bench's trough lies above and below 0.15 V, and sets the change of the term beside the change of the measured offset. At ff_cold it is within 2 uV (+1.51 against -0.20 uV). At ss_hot it reads +30.73 against +14.38 uV, a listed miss, because the loop model reads the ripple 9 % high there and the term is steep (the test's run at commit af084d7).

The offset band counts the second stage's systematic o1 shift (VGS6 - VGS3, including the tail current lost at low VSD) and its random part over A1, the duty-cycle term and the ripple's term. The shift is taken 1.3 times, because the tables put o1 30.1 mV from the mirror gate of the first block at sf and -40 C where its extracted netlist showed 36.8 mV (the 30.1 mV came from a lookup of the first block's sizes in the tables of commit 55f6d1e, made outside the repository while the sizer was written, and the 36.8 mV from the crossing study of docs/crossings_sky130.md). The flicker noise at fchop is B carried from 1 kHz along the slope that the noise table measured at that device, corner and bias, because SKY130's NMOS falls only as about 1/f^0.84. The noise is held to 85 % of its limit. build/sky130/predictions.md prints the sizes, each inequality at its worst corner with its margin, and the figures of every corner. An operating-point check with ngspice then runs the chosen sizes at the locked corners, and predicts the residual offset with all five terms at tt.

The input-chopper term of that check takes half of each input switch's channel charge to reach the pair's gate at an edge. On SKY130 the charge is qd + qs of the switch at its operating point. BSIM4 counts only the intrinsic charge in qd and qs, with no overlap or junction charge: qg + qb + qd + qs is zero, and an NMOS switch that is off prints about 0.003 aC where its overlap holds about 90 aC. It prints a PMOS's charges with the sign of an NMOS's, so the term takes their magnitudes. The SG13G2 PSP models print no channel charge, so the check measures it there in a short transient. Each input switch sits between two held nodes of 1 pF at the common mode, and its gate turns off over one 5 ns clock edge. The charge moved into both nodes, less the charge that the gate's overlap capacitance couples over the same swing (cgdo and cgso, or PSP's cgdol and cgsol, integrated over a sweep of the gate), is the channel charge. The overlap is integrated rather than taken as one capacitance because it moves with the gate voltage, by 8 % over the swing for the SKY130 PFET. One run gives the nominal charge, and a second the sigma over 100 copies with the kit's mismatch models at the seed of the mismatch run. On the SKY130 input switches at tt the measurement is within 0.2 % (NMOS, 322 aC) and 1.6 % (PMOS, 10.4 aC) of qd + qs (tests/test_charge.py, run at commit 5010a60). On SG13G2 the overlap charge of the 1 um NMOS switch is ten times its channel charge (1331 against 135 aC), so ngspice runs these transients with reltol at 1e-5, where the moved charge holds to about 0.01 aC.

`ken-sizer predict SIZING --kit KIT` reads a sizing file in the sizer's format, such as designs/sky130/sizing.json or one written by hand, evaluates every inequality and prediction of the sizer at every locked corner and crossing in the sizer's order, and prints the block of predictions.md that begins at "Predictions from the tables", without choosing anything. Its switch widths, nulling device and Miller capacitor are those of the file. The operating-point check with ngspice is not part of it. A missing role, a garbled file, two devices of one role with different sizes, a device whose kind or model is not the one the design description takes for its role, a finger that no table holds, a length outside the tables or an unknown kit stops it with status 2, and nothing is written. tests/test_predict.py checks that the committed sizing gives exactly the sizer's block. With `--circuit composite` or `--circuit miller` it reads that circuit's devices from a file that holds both, as build/KIT/sizing.json does.

### Composite-cascode variant

The variant keeps the Miller topology, the choppers and the six steps, and replaces single devices by composite pairs. A composite pair is a lower device with its source at the rail under an upper device on the same gate and of a W/L several times larger, so the lower device works near the edge of saturation and the upper one in weak inversion. Each role's upper device is the role's name with _upper in the sizing (M3U under M3, and so on, with the node between them named after the device, x3). The sizer places composite pairs at the mirror with M6, at the bias diode with the tail and the load, and at the input pair, and tries the pair's well at its sources and at vdd. M6 repeats the mirror's composite unit and the tail and the load repeat the bias unit in the ratio of their currents, so VGS6 = VGS3 holds at every corner, which a composite M6 of another ratio would break by tens of mV. The placements and the ratio of each unit (fingers of the upper device per finger of the lower one, and its length) are dimensions of the search, as src/ken_sizer/sizing/composite.py and the kit module's COMPOSITE_SEARCH give them.

Each composite pair is solved on the tables at the node voltages it gets. The node between the devices is found where both carry the same current, with the upper device's body bias equal to that node. Its transconductance and output resistance follow from one small-signal node (rout = rds1 + rds2 + (gm2 + gmb2) rds1 rds2 for a lower device 1 under an upper device 2), and its gate capacitance is that of both gates. Every inequality of the six steps is taken on the stacks. The lower device may work in triode, as it does in the reference's stage, so no inequality holds it above its VDSsat, and the operating-point check in predictions.md prints its VDS and VDSsat at the locked corners as figures only. A node at which the two currents still differ by more than 0.1 % is refused, because it is the edge where the upper device reaches the tables' least VDS, and so is a drain below the least VDS of both devices together (10 mV on SG13G2). The pair's and the tail's headroom inequalities take the stack's saturation limit (the inner node plus the upper device's VDSsat) in place of VDSsat. The ripple's term solves the second stage as the M6 and M7 stacks at each level of the triangle. The noise and the offset terms count the upper devices, each weighed by the share of its gate voltage that reaches the stack's current. The noise of a device with a body bias is read from the noise table at its current per um, since the table holds VSB = 0 only. tests/test_composite.py checks the lower device's margin, the first-stage gain, the o1 shift, the ripple and the M6 limit against a hand calculation on SG13G2 at tt, and tests/test_stack.py checks a stack against direct ngspice operating points and its noise against a `.noise` run. It also solves the mirror stack and the M6 stack of the unit-built case below at tt and at ff and 125 C, with the drain at 0.324 V and at 0.08 V, against an ngspice operating point of the same stack. The inner node is within 0.3 mV, the current within 1.3 %, gm within 1.3 % and the output conductance within 1.9 % (the test's run at commit a23dd6b).

On SG13G2 the search holds the unit-built region that met every row in ngspice (shared/architecture.md of the plan, Composite-cascode variant): input pairs of 30 and 64 fingers at 1 um and 2 um, mirror units of 2 or 3 fingers at 4 um under 5 upper fingers per finger at 1 um (or 16 at 4 um), bias units of 2 fingers at 2 um under 5 upper fingers at 0.5 um (or one finger under 32 at 0.5 um), tail ratios of 2 and 3 and loads of 6, 9 and 12 bias units, and 4 to 8 capacitor pieces. tests/test_search.py checks that it holds the case. tests/cases/sg13g2_unit_sizing.json is that case, written by tests/cases/make_sg13g2_unit.py from the plan's sizes in the tables' 2 um fingers with the Miller capacitor doubled: pair 60/1 um in 30 fingers with its well at vdd, mirror unit 6/4 um in 3 under 30/1 um in 15, bias unit 4/2 um in 2 under 10/0.5 um in 5, tail 3 and load 9 bias units, M6 6 mirror units, eight 30 um pieces of cap_cmim, the nulling NMOS one 2 um finger at 4 um, input switches of single NMOS gates of 1/0.13 um and output gates of 2/0.13 um (N) and 4/0.13 um (P). tests/test_case_sg13g2.py runs `ken-sizer predict` on it beside the ac, op and noise benches of ngspice on its schematic at the five locked corners. The gain is within 0.4 dB, the phase margin within 1.7 deg, the supply current within 0.1 % and the noise within 1.7 %, where ngspice gives at least 77.4 dB, 86.8 deg, 39.1 uA and at most 39.3 nV/rtHz (the test's run at commit a23dd6b). `ken-sizer predict` finds every inequality of it met at every corner and crossing.

### Choice between the circuits

`ken-sizer size` sizes both circuits on the kit it is given, each the smallest of its own search, and writes both into build/KIT/sizing.json. The circuit placed between the choppers is the field circuit of the kit's section of the design description, so a change of the tables or the predictions never changes a signed-off block by itself. Its devices are the file's device list, which the schematics, the layout and the benches read, and the other circuit's devices are kept under circuits. predictions.md begins with the choice. Each binding row's margin at its worst corner or crossing is divided by the tolerance of its prediction (3 dB of gain, 5 deg of phase margin, 15 % of the predicted noise, 5 % of the predicted current, 30 % of the predicted offset sigma), the yield row is left out, and the circuit with the larger least margin is recommended. The sizer fails with status 2, and writes no sizing, when the chosen circuit trails the other by more than one tolerance unit. You then change the field, and that change must land together with the kit's layout and a full sign-off.

On SG13G2 the composite-cascode variant is chosen and recommended, with a least margin of 2.05 units (the phase margin at ff_cold; `ken-sizer size --kit sg13g2` at commit aacb0ef), and the Miller op-amp has no sizing. On SKY130 the Miller op-amp is chosen. The composite-cascode variant, with a composite input pair of 32 fingers at 0.5 um under 128 fingers, leads it by 0.29 units (least margins 2.13 and 1.84 units, both the noise at ss_hot; designs/sky130/sizing.json as `make size` wrote it at commit 59fea94), which is inside the one unit allowed.

Where neither circuit meets every inequality, `ken-sizer size` exits with status 3, naming each circuit's binding inequality and corner. Every other error exits with status 2. It still writes predictions.md with each circuit's nearest candidate, so every margin can be read. That is the least-area candidate that one inequality alone refuses over every corner and crossing, with its switches sized, where one of the first 2000 candidates that failed a single inequality at their first failing corner is such a candidate. Otherwise it is the candidate that passed the most corners before it failed. It writes build/KIT/sizing.json with those candidates, marked `"met": false` and each with its binding inequality. The schematics and the ngspice runs beside the predictions take such a file, and each schematic's title says that it holds a nearest candidate. The layout step refuses it. The search tries the corners where the last candidate failed first, which keeps it short, and skips a candidate whose first or second stage alone already failed at a corner. Where only the chosen circuit has a sizing, the other is kept in sizing.json as its nearest candidate with its binding inequality, and drawn with that note. This is the case on SG13G2 at 1.08 V (`ken-sizer size designs/chopamp.toml --kit sg13g2`), which .ci/run sizes after the tests and must exit 0. The composite-cascode sizing has a pair of 60/2 um in 30 fingers with its well at its sources, mirror units of 4/4 um in 2 under 20/1 um in 10, bias units of 4/2 um in 2 under 10/0.5 um in 5, a tail of 2 and a load of 9 bias units, M6 of 9 mirror units, five capacitor pieces, input transmission gates of 1 um and output gates of 0.75 um (designs/sg13g2/sizing.json, `ken-sizer size --kit sg13g2` at commit aacb0ef). The Miller op-amp misses its offset band, because its first-stage gain stays below 37 dB (docs/levers_sg13g2.md).

### Predictions beside ngspice

`ken-sizer beside --kit KIT --out docs/sizing_KIT.md` takes build/KIT/sizing.json and places each of its circuits between the choppers in a build folder of its own under build/beside/KIT/. It writes the schematics and testbenches there at each locked corner of the limits file and runs the ac, noise, op and offset benches on the schematic in ngspice, one thread per run, and then the offset bench at tt on five mismatch samples (seeds 1 to 5, `.option seed`, the kit's mismatch section). The page sets each figure beside the sizer's prediction of the same sizing with its error, the o1 shift and offset with no mismatch beside the sizer's (the measured shift is the mean of o1 less the mean of the mirror's gate over the offset window), and the sample of largest offset beside the sizer's 3-sigma ripple and the saturation limits of the M6 and M7 stacks. The open-loop ac bench also prints its unity-gain frequency for this page. A bench that prints no figure, or one still at its start value, stops the run. With `--crossings` it runs the corners at the crossings of the design description as well, at the least supply of the limits file and the conditions of tt, as docs/sizing_sg13g2.md does. These runs are plain ngspice on the schematic and are no part of sign-off.

At tt the tolerances are 3 dB of gain, 15 % of unity-gain frequency, 5 deg of phase margin, 15 % of noise and 5 % of supply current. Both circuits of both kits are within them at tt (docs/sizing_sky130.md, run of commit d3e227e, and docs/sizing_sg13g2.md, run of commit aacb0ef, where the SG13G2 composite-cascode sizing is within them at every corner and crossing as well). signoff/pending lists the gaps that the pages show, among them two of five SG13G2 composite-cascode mismatch samples above the sizer's band.

## Tables

`ken-sizer tables --kit KIT` characterises the two MOS devices of the kit's section of the design description (SKY130: nfet_01v8 and pfet_01v8 of the combined library that sign-off loads; SG13G2: sg13_lv_nmos and sg13_lv_pmos, whose PSP model ngspice loads as OSDI). It covers the locked corners of the kit's limits file and the crossings of the design description, 13 corners in all, each at the minimum supply. The tables are never committed.

| Kind | Deck | Grid | Holds |
|---|---|---|---|
| gm/ID | one per corner: a VGS sweep at each VDS and VSB, every table length on shared sources | 13 lengths from the kit's minimum to 8 um, VGS from 0 to the supply in 10 mV steps, VDS every 25 mV from 25 mV to 0.4 V (SG13G2: every 5 mV up to 50 mV, then every 25 mV) and every 100 mV above, then the supply, VSB 0, 0.25 and 0.5 V (SG13G2: 0, 0.2, 0.4 and 0.6 V, for the pair's well at vdd and the upper devices of composite pairs) | ID/W, gm, gds, gmb, cgg, cgd, cgs and the drain transcapacitance cdg per um of width, VT and VDSsat |
| noise | one per corner: `.noise` from 10 Hz to 10 GHz of each device at 7 bias points per length (SG13G2: 10), VDS at half the supply, VSB 0 | gm/ID from 4.5 S/A to 23 S/A (SG13G2: 40 S/A) or 95 % of the device's peak; on SG13G2 one more point at the peak itself, one VGS step up at least, for devices in deep weak inversion | gamma, the flicker coefficient B and its slope |
| mismatch | one at tt: 200 pairs of each device at 2/0.5 um and 10/4 um, seed 20 | | A_VT and A_beta of the Pelgrom form |
| switch | one per corner: closed NMOS and PMOS gates (gate at the supply or ground, body at ground or the supply) with the source swept over the passed node and the drain 2 mV above it, and an open device of two 5 um fingers (SG13G2: 2 um) per kind at 1 MHz | the kit's switch widths (SKY130: 0.42 um to 4 um, SG13G2: 0.15 um to 4 um) at its least length, node from 0 to the supply in 20 mV steps | on-conductance and gate capacitance per width, drain junction and overlap capacitance per um of width |

VT and VDSsat are the models' own operating-point values (BSIM4 vth and vdsat on SKY130, PSP vth and vdss on SG13G2), so none is derived. PMOS values are stored as magnitudes: VSG, VSD, VBS, and a positive current. gamma is the white drain-current noise over 4kTgm. The white level is read where the flicker part, fitted over 10 Hz to 1 kHz and carried upward, is at most half the total, because flicker is still well above the white level at 1 MHz on short devices. B is the input-referred flicker of the form B / (f W L) at 1 kHz, with W and L in um, so its unit is V² um². The table also holds the flicker slope fitted over 10 Hz to 1 kHz, and a lookup of B at another frequency carries it along that slope, B(f) = B(1 kHz) (f / 1 kHz)^(1 - slope). The flicker of SKY130's NMOS falls as about 1/f^0.84, so B at 50 kHz is about 1.9 times its value at 1 kHz. The other three devices of both kits fit a slope of 1.00.

Every device is tabled as one finger of a fixed width (5 um on SKY130, 2 um on SG13G2), and a device of the sizer is built from fingers of that width. A separate run at tt finds the range of finger widths whose ID/W at equal gm/ID (5, 10, 15 and 20 S/A) stays within 2 % of the tabled finger at five lengths, and every gm/ID header prints it. On SG13G2 the range is 1.8 um to 2.4 um for sg13_lv_nmos and 1.6 um to 2.4 um for sg13_lv_pmos. Above 10 um sg13_lv_pmos leaves its model's range, and its ID/W at equal gm/ID differs from the tabled finger's by 14 % at 20 um and by 34 % at 40 um. On SKY130 no other width of the ladder stays within 2 % at every length and gm/ID, so the range is the tabled 5 um alone. Ranges per length are in the headers.

You can extract the gm/ID and noise tables at another finger width with `ken-sizer tables --kit KIT --finger W`, at every corner or only at those named with `--corner NAME`. They go into build/tables/KIT/finger_Wum/ (for example build/tables/sky130/finger_1um/) under the same names and with their own index.json, and their headers carry W and the range that a width run at tt finds around it. W must lie inside the models' range (0.42 um to 100 um on SKY130, 0.15 um to 10 um on SG13G2) and differ from the kit's own finger. On SKY130 the range of a 1 um finger is again the finger alone. A lookup takes the table whose finger range holds the device's finger, the nearest one where several do. A failed finger run removes only its own folder, but a run of the main tables replaces the kit's folder and the finger folders in it, so you must extract them again after it.

ngspice starts once per kit, corner and kind, and once more for the finger widths. Each run has its own folder under build/tables/runs/KIT/ and one thread, and the runs of a kit are spread over a pool of two workers. A run stops on ngspice's own iteration counts. A table is accepted only when it fills its grid, every value is finite and ID rises with VGS. A run that prints an error, writes fewer or more sweeps than the grid, or fails a check stops the step with its folder named. The step then removes every table of the kit, and it writes the kit's folder only when all its runs have passed. Each header names the kit, model, corner, temperature, supply, grid, finger width and range, a SHA-256 of the model files and the generator. The sizer refuses a table that lacks a point of the kit's VDS grid, such as one extracted before the SG13G2 grid took its 5 mV steps, and names the missing points.

The lookup module (`ken_sizer.lookup.Device`) gives any stored quantity, gm/ID, gm/gds, fT, gmb/gm, VGS, gamma or B at a length, a VGS or a gm/ID, a VDS and a VSB. Currents, conductances, capacitances and their ratios are interpolated in log space, because below threshold they change exponentially with VGS and VSB. The three body biases take the quadratic through them, and lengths are weighed in 1/L. A gm/ID is solved on the top branch of the curve, where gm/ID falls with VGS (short SKY130 PMOS devices have a second hump between 0.4 V and 0.7 V). A lookup outside the grid raises an error that names the quantity, the axis, the edge and both values. Nothing is clamped or extrapolated. The sizer reads a device of a drawn width, length and finger count through `ken_sizer.lookup.Sized`, which takes the table whose finger range holds W/nf and refuses, naming the role, the finger and every table's range, a finger that no table holds. A length outside the tables' lengths is refused in the same way.

pygmid, a Python port of the gm/ID starter kit, has a sweep and a lookup, and neither is used here. Its lookup fills a point outside the grid with NaN and prints a warning instead of raising (scipy's `interpn` with `bounds_error` off), and its gm/ID inversion starts from the global gm/ID peak, which the SKY130 PMOS hump defeats. Its sweep starts the simulator once per length and body bias for one corner, on a uniform VDS grid. This was read in the source of its Lookup class and sweep script.

docs/tables_sky130.png and docs/tables_sg13g2.png are generated files, drawn by `make plots` (`ken-sizer plot-tables`) from the tables of the build. They show gm/ID against ID/W and gm/gds against gm/ID of both devices at L = 1 um, half the supply and no body bias, at tt and at the two corners whose ID/W at gm/ID = 10 S/A lie furthest apart (ff_cold and ss_hot on both kits). Each caption names the generator and the hash of the model files.

tests/test_tables.py compares table points of each device at tt and at sf and -40 C with direct ngspice operating points between grid lines (within 2 %), and the tail's VSD and the pair's VSG of the SKY130 block at sf and -40 C from the tables with the block's operating point on its schematic. tests/test_noise.py and tests/test_mismatch.py check gamma, B and A_VT against separate runs of one device or pair at other sizes.

One case is a listed miss, marked xfail so that it does not fail CI. Near the flat stretch of the SKY130 PMOS gm/ID curve (tt, L = 1 um, gm/ID = 18 S/A, VSG 0.86 V), gamma and B read from the noise table are 23.8 % and 21.2 % off a separate `.noise` run, against a limit of 10 %. The nearest bias points of the table lie at 19.9 S/A and 16.8 S/A, and the run's values lie outside the span of both, so no interpolation between them can reach it. The same check at 12 S/A is within 1.5 %. A sizer that biases that PMOS between about 17 S/A and 19.9 S/A should take its noise from a run at the chosen bias.

## Layout

The layout generator draws every device itself and places them in rows. The input pair with its dummies, the choppers on both sides of it and the mirror share the bottom row. The other devices are grouped by kind and body, and the groups are placed in that row or in rows above it. Each row has a channel of metal 3 tracks above it, which its pins reach on metal 2, and metal 4 joins the tracks of a net on different channels. No metal 4 crosses the bottom row. The Miller capacitor is an array of MIM pieces above the last channel.

In each channel the four clock lines (ph1, ph1b, ph2 and ph2b) take the lowest tracks, and a supply track (vss, or vdd where the channel has no vss) runs over their whole reach between them and the signal tracks. Without it the router put ph2b on the track next to the pair's drain da for about 150 um, 16.2 fF against 3.2 fF to db. Each clock edge then left an unequal charge on the two drains, which the output chopper moves into o1 twice a period, so the chopped offset at tt with no mismatch was 45.9 uV on the extracted netlist against 17.0 uV on the schematic. With the shield track it is 17.6 uV at tt and 34.5 uV at sf_cold, against 60.0 uV before (`signoff sim signoff/chopamp_sky130.toml offset --samples 0` at commit e361c8b and e49ba90).

The generator tries each split of the groups into rows and each width of the capacitor array, and keeps the plan with the smallest bounding box whose long side is at most twice the short one. Sizes, finger counts and the capacitor's multiplicity all come from the sizing, so the floor plan follows them.
