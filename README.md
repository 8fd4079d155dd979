# ken-sizer

ken-sizer sizes a chopper-stabilised amplifier for a resistive bridge sensor and delivers it as an analog block on an open PDK. You give it one design description (designs/chopamp.toml). It sizes a two-stage Miller op-amp, places the input pair and its mirror between CMOS switch choppers, and writes the xschem schematics and testbenches and a KLayout layout. The block is then judged by `signoff`.

This release holds the SKY130 block with first-cut sizes and every bench of the specification. The table-driven sizer, the tables and the SG13G2 block are not built yet, and signoff/pending lists each open item.

## Quick start

On a fresh machine of the project's kind (ngspice, xschem, Magic, Netgen, KLayout, $PYTHON_EXE with the klayout module, the kits under $PDK_ROOT and the `signoff` command installed), run the main job, which builds the SKY130 block and signs it off:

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
| Sizing | `make size` (`ken-sizer size designs/chopamp.toml --kit sky130`) | build/sky130/sizing.json, predictions.md and predictions.json |
| Schematics | `make schematic` (`ken-sizer schematic --kit sky130`) | build/xschem/sky130/ with the block, its symbol, the testbenches and their netlists |
| Layout | `make layout` (`ken-sizer layout --kit sky130`) | build/gds/sky130/chopamp.gds |
| Benches | `make benches` | build/benches/sky130/, the sign-off decks (ac, noise, op, offset, yield, rejection) |
| Sign-off | `make signoff` | build/signoff/chopamp_sky130/ and spec/ |
| Report | `make report` | docs/datasheet_sky130.md |
| Views | `make views` | copies the built sizing and schematics over designs/sky130/ and xschem/sky130/ |

The tables step (`make tables`) is not built yet and fails with a message.

The sizing and the schematics are committed as small views. Sign-off compares the committed copies with the ones just built, so a change of the sizer or of the design description fails until you run `make views` and commit the new views. GDS, extraction output and waveforms are never committed.

## The block

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | bridge outputs |
| out | output | amplifier output, drives cload |
| ibias | input | bias reference; the testbench sinks the reference current of the design description from this pin to vss |
| ph1, ph2 | input | non-overlapping chopping phases at fchop, with a gap of 50 ns to 200 ns between them and on-times that differ by at most 0.2 % of the chop period (design description, [application]) |
| vdd, vss | supply | |

The first-cut hand calculation is in docs/first-cut-sizing.md, the figures of the last sign-off run in docs/datasheet_sky130.md, the run times in docs/budget.md, and the design-review findings with their tests in docs/review.md.

## Testbenches

Every testbench is an xschem schematic that `ken-sizer schematic` writes and netlists, and `make benches` copies the netlists to the plain ngspice decks of sign-off. They share one bridge network, so a figure of one bench can be compared with the same figure of another. A balanced bridge of four rbridge arms drives inp directly and inn through a 9.5 kOhm resistor, and the feedback resistor sets the closed-loop gain of the design description (100). Two deck parameters switch the configuration. With hold = 1 the phases stand still with ph1 high, and with open = 1 the gain network opens into a DC loop through 1 GOhm while 1 F holds inn to the bridge, so the analyses see the open-loop amplifier. The bench resistors are noiseless, so the noise figure is the amplifier's own.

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
| Offset and yield with 50 samples at every locked corner | studies/offset_corners.sh | docs/offset_corners_sky130.md |
| Offset of the block with the half-area fault, at more corners and the other clock asymmetry | studies/fault_attempts.sh | docs/fault_sky130.md |

The planted fault tests/faults/half_input_area.patch halves the input pair's width at the same length in the sizing step. Sign-off plants it in a copy, rebuilds sizing, schematics, layout and benches, and runs the offset row. The sizer predicts the offset band with and without it (build/sky130/predictions.md).

## Layout

The layout generator draws every device itself and places them in rows. The input pair with its dummies, the choppers on both sides of it and the mirror share the bottom row. The other devices are grouped by kind and body, and the groups are placed in that row or in rows above it. Each row has a channel of metal 3 tracks above it, which its pins reach on metal 2, and metal 4 joins the tracks of a net on different channels. No metal 4 crosses the bottom row. The Miller capacitor is an array of MIM pieces above the last channel.

The generator tries each split of the groups into rows and each width of the capacitor array, and keeps the plan with the smallest bounding box whose long side is at most twice the short one. Sizes, finger counts and the capacitor's multiplicity all come from the sizing, so the floor plan follows them.
