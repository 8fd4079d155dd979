# ken-sizer

ken-sizer sizes a chopper-stabilised amplifier for a resistive bridge sensor and delivers it as an analog block on an open PDK. You give it one design description (designs/chopamp.toml). It sizes a two-stage Miller op-amp, places the input pair and its mirror between CMOS switch choppers, and writes the xschem schematics and testbenches and a KLayout layout. The block is then judged by `signoff`.

This release holds the SKY130 block with first-cut sizes. The table-driven sizer, the remaining benches and the SG13G2 block are not built yet, and signoff/pending lists each open item.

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
| Benches | `make benches` | build/benches/sky130/, the sign-off decks |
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

## Layout

The layout generator draws every device itself and places them in rows. The input pair with its dummies, the choppers on both sides of it and the mirror share the bottom row. The other devices are grouped by kind and body, and the groups are placed in that row or in rows above it. Each row has a channel of metal 3 tracks above it, which its pins reach on metal 2, and metal 4 joins the tracks of a net on different channels. No metal 4 crosses the bottom row. The Miller capacitor is an array of MIM pieces above the last channel.

The generator tries each split of the groups into rows and each width of the capacitor array, and keeps the plan with the smallest bounding box whose long side is at most twice the short one. Sizes, finger counts and the capacitor's multiplicity all come from the sizing, so the floor plan follows them.
