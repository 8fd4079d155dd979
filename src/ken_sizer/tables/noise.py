# Noise tables

from pathlib import Path

import numpy as np

from . import ngspice
from .store import TableError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
DEVICES = ("nmos", "pmos")

# bias points per length, spread evenly in gm/ID between these ends; a kit may name its own count and top
BIAS_POINTS = 7
GM_ID_LOW = 4.5
GM_ID_HIGH = 23.0
VGS_STEP = 0.01

# Cap the top bias point below the peak of the gm/ID curve, because hot corners never reach 22 S/A
# and the curve is too flat near its peak to place a point on it.
PEAK_SHARE = 0.95

# Run the sweep up to 10 GHz, because the SKY130 flicker corner reaches several hundred MHz at the
# shortest lengths, far above the 1 MHz usually taken as white.
SWEEP = "dec 1 10 10g"
FREQUENCIES = [10.0 ** exponent for exponent in range(1, 11)]
FLICKER_FREQUENCIES = [10.0, 100.0, 1000.0]
THERMAL_FREQUENCIES = [10.0 ** exponent for exponent in range(5, 11)]

# Store B at 1 kHz, the flicker frequency nearest the chopping frequency, with the slope fitted
# over the flicker band. The SKY130 NMOS flicker falls as 1/f^0.84, so its B still grows with
# frequency, and a lookup carries it up to the frequency asked for along that slope.
FLICKER_STORED = 1000.0

# Read the white level at the lowest thermal frequency where the extrapolated flicker part is at most
# half the density, then subtract that part. Higher frequencies pick up an excess that rises with
# frequency at long lengths, from about 1 MHz on the SG13G2 PMOS at the cold corners.
FLICKER_SHARE = 0.5
SLOPE_RANGE = (0.7, 1.3)
WHITE_PASSES = 4

ARRAYS = ("vgs", "gm_id", "id_w", "gamma", "flicker", "flicker_slope")
UNITS = {"vgs": "V", "gm_id": "S/A", "id_w": "A/um", "gamma": "1", "flicker": "V^2 um^2", "flicker_slope": "1"}


def bias_points(kit_module):
    """Count of bias points per length and the greatest gm/ID they reach for, of the kit or the default."""
    return getattr(kit_module, "NOISE_BIAS_POINTS", BIAS_POINTS), getattr(kit_module, "NOISE_GM_ID_HIGH", GM_ID_HIGH)


def peak_point(kit_module):
    """Whether the kit's first bias point sits at the gm/ID peak itself, for devices in deep weak inversion."""
    return getattr(kit_module, "NOISE_PEAK_POINT", False)


def _point_lines(kit_module, devices):
    """Operating point and one noise run per device at the gate voltages just set."""
    lines = ["op"]

    # read VGS from the gate sources, as the sweep left vgate at 0
    bias = []
    for kind, index, length, name, model in devices:
        gm, current = (kit_module.op_vector(name, model, quantity) for quantity in ("gm", "id"))
        lines += [f"let vgs{name} = @vg{name}[dc]", f"let gm{name} = {gm}", f"let id{name} = abs({current})"]
        bias += [f"vgs{name}", f"gm{name}", f"id{name}"]
    lines.append("write noise.raw " + " ".join(bias))

    # run one noise analysis per device, as each output holds one drain current
    for kind, index, length, name, model in devices:
        lines += [f"noise v(o{name}) vg{name} {SWEEP}", "setplot previous",
                  f"let s{name} = onoise_spectrum^2", f"write noise.raw s{name}"]
    return lines


def _name(kind, index):
    return f"{kind[0]}{index}"


def _devices(kit_module, models):
    return [(kind, index, length, _name(kind, index), models[kind])
            for kind in DEVICES for index, length in enumerate(kit_module.TABLE_LENGTHS)]


def deck(kit_module, models, corner, finger=None):
    """One deck per corner: every device at every table length, each with its own gate, drain and output.

    A shared VGS sweep places the bias points of each device, then each device's gate source is
    stepped through them with a noise run per device at every point.
    """
    width = kit_module.FINGER_WIDTH if finger is None else finger
    drain = corner["vdd"] / 2
    devices = _devices(kit_module, models)
    count, high = bias_points(kit_module)
    lines = [f"* noise tables, {kit_module.NAME} {corner['name']}", kit_module.corner_lib(corner["process"]),
             f".temp {corner['temp']:g}", "vgate gn 0 0", "egate gp 0 gn 0 -1"]

    # place the devices
    for kind, index, length, name, model in devices:
        if kind == "nmos":
            lines += [f"vg{name} g{name} gn 0 ac 1", f"vd{name} d{name} 0 {drain:g}"]
        else:
            lines += [f"vg{name} gp g{name} 0 ac 1", f"vd{name} 0 d{name} {drain:g}"]
        lines += [kit_module.instance(name, f"d{name}", f"g{name}", "0", "0", model, width, length),
                  f"h{name} o{name} 0 vd{name} 1"]

    # sweep VGS of every device at once
    saves = [kit_module.op_vector(name, model, quantity) for *_, name, model in devices for quantity in ("gm", "id")]
    lines += [".control", "set filetype=binary", *ngspice.save_lines(saves),
              f"dc vgate 0 {corner['vdd'] + VGS_STEP / 10:g} {VGS_STEP:g}", "delete all"]

    # find each device's gm/ID range
    for kind, index, length, name, model in devices:
        gm, current = (kit_module.op_vector(name, model, quantity) for quantity in ("gm", "id"))
        lines += [f"let gmid{name} = {gm} / abs({current})",
                  f"let top{name} = {PEAK_SHARE} * vecmax(gmid{name})",
                  f"if top{name} > {high}", f"let top{name} = {high}", "end",
                  f"if vecmin(gmid{name}) > {GM_ID_LOW}",
                  f"echo error: {model} at L = {length:g} um does not fall to gm/ID {GM_ID_LOW:g} S/A by VGS "
                  f"{corner['vdd']:g} V", "end"]

    # keep the curves, starting the raw file afresh
    lines += ["write noise.raw " + " ".join(f"gmid{name}" for *_, name, model in devices), "set appendwrite"]

    # place a first point at the peak, one VGS step up at least, where the kit asks for it
    shares = [1 - step / (count - 1) for step in range(count)]
    if peak_point(kit_module):
        shares = [1 - step / (count - 2) for step in range(count - 1)]
        lines.append("setplot dc1")
        for kind, index, length, name, model in devices:
            lines += [f"meas dc vpeak{name} max_at gmid{name}",
                      f"if vpeak{name} < {VGS_STEP}", f"let vpeak{name} = {VGS_STEP}", "end",
                      f"alter vg{name} dc = $&vpeak{name}"]
        lines += _point_lines(kit_module, devices)

    # step the gates from the top of the gm/ID range down
    lines.append("foreach share " + " ".join(f"{share:.6g}" for share in shares))
    lines.append("setplot dc1")
    for kind, index, length, name, model in devices:
        lines += [f"let goal = {GM_ID_LOW} + (top{name} - {GM_ID_LOW}) * $share",
                  f"meas dc vbias when gmid{name}=$&goal fall=last",
                  f"alter vg{name} dc = $&vbias"]
    lines += _point_lines(kit_module, devices)
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def white_and_flicker(frequency, density, where):
    """Split a drain noise density into its white level, its flicker part in the flicker band and its slope.

    The flicker part is fitted as a power law in the flicker band and extrapolated up to the thermal
    frequencies, so the white level is found even where flicker still dominates at 1 MHz.
    """
    band = np.array([int(np.argmin(np.abs(frequency - value))) for value in FLICKER_FREQUENCIES])
    candidates = [int(np.argmin(np.abs(frequency - value))) for value in THERMAL_FREQUENCIES]

    # start from the least density above the flicker band, as flicker and excess noise only add to it
    white = float(density[candidates].min())

    # refine the white level and the flicker fit in turn
    for _ in range(WHITE_PASSES):
        part = density[band] - white
        if (part <= 0).any():
            raise TableError(f"{where}: no flicker noise above the white level {white:.3g} A^2/Hz "
                             f"at {frequency[band][int(np.argmin(part))]:g} Hz")
        slope = -np.polyfit(np.log(frequency[band]), np.log(part), 1)[0]
        extrapolated = part[-1] * (frequency[band][-1] / frequency[candidates]) ** slope
        clean = [number for number, index in enumerate(candidates)
                 if extrapolated[number] <= FLICKER_SHARE * density[index]]
        if not clean:
            raise TableError(f"{where}: flicker noise still exceeds {FLICKER_SHARE:.0%} of the density at "
                             f"{frequency[candidates[-1]]:g} Hz")
        chosen = clean[0]
        white = density[candidates[chosen]] - extrapolated[chosen]

    # check the flicker slope between neighbouring frequencies
    part = density[band] - white
    slopes = -np.diff(np.log(part)) / np.diff(np.log(frequency[band]))
    for low, high, slope in zip(frequency[band][:-1], frequency[band][1:], slopes):
        if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
            raise TableError(f"{where}: flicker noise falls as 1/f^{slope:.2f} from {low:g} to {high:g} Hz, "
                             f"outside 1/f^{SLOPE_RANGE[0]:g} to 1/f^{SLOPE_RANGE[1]:g}")
    fitted = float(-np.polyfit(np.log(frequency[band]), np.log(part), 1)[0])
    return white, dict(zip(FLICKER_FREQUENCIES, part)), fitted


def collect(folder, kit_module, models, corner, finger=None):
    """Noise tables of both devices from the run's raw file, as (stem, header, arrays)."""
    folder = Path(folder)
    plots = ngspice.plots(folder, "noise.raw")
    devices = _devices(kit_module, models)
    count, _ = bias_points(kit_module)
    expected = 1 + count * (1 + len(devices))
    if len(plots) != expected:
        raise TableError(f"{folder}: {len(plots)} plots in noise.raw, the sweep and {count} bias points of "
                         f"{len(devices)} devices need {expected}; the run stopped early")

    lengths = np.array(kit_module.TABLE_LENGTHS, dtype=float)
    width = kit_module.FINGER_WIDTH if finger is None else finger
    temperature = corner["temp"] + KELVIN
    shape = (len(lengths), count)
    found = {kind: {name: np.full(shape, np.nan) for name in ARRAYS} for kind in DEVICES}

    # read each bias point of each device
    for point in range(count):
        first = 1 + point * (1 + len(devices))
        bias = plots[first]
        for offset, (kind, index, length, name, model) in enumerate(devices):
            where = f"{folder}: {model} at L = {length:g} um, bias point {point + 1}"
            spectrum = plots[first + 1 + offset]
            missing = [vector for vector, plot in ((f"vgs{name}", bias), (f"gm{name}", bias), (f"id{name}", bias),
                                                   (f"s{name}", spectrum), ("frequency", spectrum))
                       if vector not in plot]
            if missing:
                raise TableError(f"{where}: noise.raw has no {', '.join(missing)}")
            frequency = np.asarray(spectrum["frequency"], dtype=float)
            if len(frequency) != len(FREQUENCIES) or not np.allclose(frequency, FREQUENCIES, rtol=1e-6):
                raise TableError(f"{where}: the noise run does not hold the {len(FREQUENCIES)} frequencies "
                                 f"{FREQUENCIES[0]:g} to {FREQUENCIES[-1]:g} Hz")
            vgs, gm, current = (float(bias[f"{vector}{name}"][0]) for vector in ("vgs", "gm", "id"))
            density = np.asarray(spectrum[f"s{name}"], dtype=float)
            values = [vgs, gm, current, *density]
            if not np.isfinite(values).all() or min(values) <= 0:
                raise TableError(f"{where}: VGS, gm, ID and the noise density must be finite and positive")

            white, part, slope = white_and_flicker(frequency, density, f"{where} (VGS = {vgs:.3f} V)")
            table = found[kind]
            table["vgs"][index, point] = vgs
            table["gm_id"][index, point] = gm / current
            table["id_w"][index, point] = current / width
            table["gamma"][index, point] = white / (4 * BOLTZMANN * temperature * gm)
            table["flicker"][index, point] = part[FLICKER_STORED] / gm ** 2 * FLICKER_STORED * width * length
            table["flicker_slope"][index, point] = slope

    # check and label each table
    tables = []
    for kind in DEVICES:
        arrays = {"length": lengths, **found[kind]}
        header = {"kind": "noise", "kit": kit_module.NAME, "model": models[kind], "device": kind,
                  "corner": corner["name"], "process": corner["process"], "temperature": corner["temp"],
                  "supply": corner["vdd"], "grid": {"length": lengths.tolist(), "bias": count},
                  "vds": corner["vdd"] / 2, "vsb": 0.0,
                  "frequencies": {"flicker": FLICKER_FREQUENCIES, "flicker_stored": FLICKER_STORED,
                                  "thermal": THERMAL_FREQUENCIES},
                  "finger_width_um": width, "quantities": UNITS, "points": int(np.prod(shape)), "run": str(folder)}
        check(header, arrays, f"{folder} ({models[kind]})")
        tables.append((f"{models[kind]}_{corner['name']}_noise", header, arrays))
    return tables


def check(header, arrays, where):
    """Accept a noise table only when it fills its grid with finite positive values in bias order."""
    lengths = np.asarray(arrays.get("length"), dtype=float)
    if not np.array_equal(lengths, np.asarray(header["grid"]["length"], dtype=float)):
        raise TableError(f"{where}: the length axis differs from the header's grid")
    shape = (len(lengths), header["grid"]["bias"])
    for name in ARRAYS:
        if name not in arrays:
            raise TableError(f"{where}: no {name}")
        values = np.asarray(arrays[name], dtype=float)
        if values.shape != shape:
            raise TableError(f"{where}: {name} holds {values.size} points, the grid {shape[0] * shape[1]} {shape}")
        bad = ~(np.isfinite(values) & (values > 0))
        if bad.any():
            row, point = (int(axis[0]) for axis in np.nonzero(bad))
            raise TableError(f"{where}: {name} is not finite and positive at L = {lengths[row]:g} um, "
                             f"bias point {point + 1}")
    falling = np.diff(arrays["gm_id"], axis=1) >= 0
    if falling.any():
        row, point = (int(axis[0]) for axis in np.nonzero(falling))
        raise TableError(f"{where}: gm/ID does not fall from bias point {point + 1} to {point + 2} "
                         f"at L = {lengths[row]:g} um")
