# ken-sizer command

import argparse
import json
import sys
import time
from pathlib import Path

from . import design, files, kits, report, schematic, sizing, spice
from .sizing import opcheck
from .tables.store import TableError


def _tables(args):
    from .tables import step
    if args.finger is None:
        if args.corner:
            raise TableError("--corner picks the corners of a finger table; give --finger with it")
        step.build(args.kit, args.design, args.build, workers=args.jobs)
        return
    folder = step.build_finger(args.kit, args.finger, args.design, args.build, workers=args.jobs, corners=args.corner)
    print(f"wrote {folder}")


def _plot(args):
    from .tables import plots
    for kit in args.kit:
        print(f"wrote {plots.write(kit, args.build, args.out)}")


def _size(args):
    start = time.monotonic()
    path = sizing.size(args.description, args.kit, args.build)
    print(f"wrote {path} in {time.monotonic() - start:.1f} s")
    _searched(args)
    data = json.loads(path.read_text())
    for name, entry in data["circuits"].items():
        margins = entry.get("margins")
        if margins:
            row = min(margins, key=lambda each: margins[each]["units"])
            print(f"  {name}: least margin {margins[row]['units']:+.2f} tolerance units ({row} at {margins[row]['corner']})")
    print(f"  recommended {data['recommended']}, chosen {data['circuit']}")


def _searched(args):
    """Print each circuit's search from its summary, sized or nearest."""
    for name in sizing.CIRCUITS:
        summary = Path(args.build) / args.kit / f"corners_{name}.json"
        if summary.exists():
            sizer = json.loads(summary.read_text())
            found = f"none meets every corner ({sizer['binding']})" if sizer.get("binding") else "sized"
            print(f"  {name}: {sizer['tried']} candidates at every corner and crossing in {sizer['seconds']:g} s, {found}")


def _predict(args):
    text = sizing.predict(args.sizing, args.design, args.kit, args.build, circuit_name=args.circuit)
    if args.out:
        files.write_text(args.out, text)
        print(f"wrote {args.out}")
    else:
        print(text, end="")


def _schematic(args):
    for path in schematic.write(args.kit, args.build):
        print(f"wrote {path}")


def _layout(args):
    from . import layout
    try:
        path = layout.write(args.kit, args.build)
    except layout.LayoutError as error:
        print(f"ken-sizer: {error}", file=sys.stderr)
        raise SystemExit(2) from None
    print(f"wrote {path}")


def _report(args):
    print(f"wrote {report.write(args.kit, args.build, run=args.folder, schematic_run=args.schematic_run)}")


def _beside(args):
    from . import beside
    start = time.monotonic()
    try:
        path = beside.write(args.kit, args.out, args.design, args.build, args.jobs, args.samples, args.crossings)
    except beside.BesideError as error:
        print(f"ken-sizer: {error}", file=sys.stderr)
        raise SystemExit(2) from None
    print(f"wrote {path} in {time.monotonic() - start:.1f} s")


def _square_law(args):
    from . import squarelaw
    start = time.monotonic()
    try:
        path, _ = squarelaw.write(args.kit, args.build, args.out, args.design)
    except squarelaw.SquareLawError as error:
        print(f"ken-sizer: {error}", file=sys.stderr)
        raise SystemExit(2) from None
    print(f"wrote {path} in {time.monotonic() - start:.1f} s")


# exit status of a size run that finds no sizing, apart from every other error's 2
NO_SIZING = 3


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ken-sizer", description="Sizes a chopped bridge-sensor amplifier and writes its views.")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("tables", help="extract the gm/ID, noise and mismatch tables of a kit into build/tables/KIT")
    command.add_argument("--kit", required=True)
    command.add_argument("--design", default="designs/chopamp.toml", help="design description (default designs/chopamp.toml)")
    command.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    command.add_argument("--finger", metavar="W", help="extract the gm/ID and noise tables at a finger of W um "
                         "into build/tables/KIT/finger_Wum instead")
    command.add_argument("--corner", action="append", metavar="NAME",
                         help="with --finger, extract only this corner (repeatable; default every corner)")
    command.set_defaults(run=_tables)

    command = commands.add_parser("plot-tables", help="write docs/tables_KIT.png from the built tables")
    command.add_argument("--kit", required=True, action="append")
    command.add_argument("--out", default="docs", help="folder of the plots (default docs)")
    command.set_defaults(run=_plot)

    command = commands.add_parser("size", help="write build/KIT/sizing.json from the design description")
    command.add_argument("description")
    command.add_argument("--kit", required=True)
    command.set_defaults(run=_size)

    command = commands.add_parser("predict", help="print the sizer's predictions for a sizing file, choosing nothing")
    command.add_argument("sizing", help="sizing file in the sizer's format, for example designs/sky130/sizing.json")
    command.add_argument("--kit", required=True)
    command.add_argument("--design", default="designs/chopamp.toml", help="design description (default designs/chopamp.toml)")
    command.add_argument("--circuit", choices=sorted(sizing.CIRCUITS),
                         help="circuit of the file to predict (default the one placed between the choppers)")
    command.add_argument("--out", help="file to write the predictions to, instead of printing them")
    command.set_defaults(run=_predict)

    command = commands.add_parser("schematic", help="write the xschem schematics and their netlists")
    command.add_argument("--kit", required=True)
    command.set_defaults(run=_schematic)

    command = commands.add_parser("layout", help="draw the block's layout")
    command.add_argument("--kit", required=True)
    command.set_defaults(run=_layout)

    command = commands.add_parser("report", help="write docs/datasheet_KIT.md from the last sign-off run")
    command.add_argument("--kit", required=True)
    command.add_argument("--run", dest="folder", help="sign-off folder (default build/signoff/chopamp_KIT)")
    command.add_argument("--schematic-run", help="folder of a signoff sim --schematic run, for the schematic column")
    command.set_defaults(run=_report)

    command = commands.add_parser("beside", help="run each circuit's testbenches in ngspice at every locked corner "
                                  "and write its predictions beside the figures")
    command.add_argument("--kit", required=True)
    command.add_argument("--out", required=True, help="page to write, for example docs/sizing_sky130.md")
    command.add_argument("--design", default="designs/chopamp.toml", help="design description (default designs/chopamp.toml)")
    command.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    command.add_argument("--samples", type=int, default=5, help="mismatch samples of the offset bench at tt (default 5)")
    command.add_argument("--crossings", action="store_true", help="run the crossings of the design description too")
    command.set_defaults(run=_beside)

    command = commands.add_parser("square-law", help="write the square-law first cut at tt beside the table sizing")
    command.add_argument("--kit", required=True)
    command.add_argument("--out", required=True, help="page to write, for example docs/squarelaw_sky130.md")
    command.add_argument("--design", default="designs/chopamp.toml", help="design description (default designs/chopamp.toml)")
    command.set_defaults(run=_square_law)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except sizing.NoSizing as error:
        print(f"ken-sizer: {error}", file=sys.stderr)
        _searched(args)
        return NO_SIZING
    except (design.DesignError, kits.KitError, sizing.SizingError, opcheck.OpCheckError, spice.SpiceError,
            schematic.SchematicError, report.ReportError, TableError) as error:
        print(f"ken-sizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
