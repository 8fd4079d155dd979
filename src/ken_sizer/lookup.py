# Device table lookup

import bisect
import math
from pathlib import Path

import numpy as np

from . import kits
from .tables import noise, store, switch
from .tables.gmid import falling_branch, vds_axis, vds_steps
from .tables.store import TableError

DERIVED = ("gm_id", "gm_gds", "ft", "gmb_gm", "vgs")
POSITIVE = ("id_w", "gm_w", "gds_w", "gmb_w", "cgg_w", "gm_id", "gm_gds", "ft", "gmb_gm")
NOISE = ("gamma", "flicker", "flicker_slope")
NOISE_ARRAYS = ("vgs", "gm_id", "id_w", "gamma", "flicker", "flicker_slope")
UNITS = {"length": "um", "vgs": "V", "vds": "V", "vsb": "V", "gm_id": "S/A", "id_w": "A/um"}


class LookupError(TableError):
    pass


def _pair(value, edge):
    """Print a value and an edge with just enough digits to tell them apart."""
    for digits in range(6, 18):
        shown, limit = f"{value:.{digits}g}", f"{edge:.{digits}g}"
        if shown != limit:
            return shown, limit
    return repr(value), repr(edge)


# weight of a value on a grid point; no caller writes into it
ON_POINT = np.array([1.0])
ON_POINT.flags.writeable = False


def _weights(t):
    return ON_POINT if t == 0.0 else np.array([1.0 - t, t])


def _lagrange(grid, value):
    """Start index and weights of the quadratic through the three grid points nearest value."""
    index = bisect.bisect_right(grid, value) - 1
    if grid[index] == value:
        return index, np.array([1.0])
    start = min(max(index - 1 if value - grid[index] < grid[index + 1] - value else index, 0), len(grid) - 3)
    first, second, third = grid[start:start + 3]
    weights = [(value - second) / (first - second) * ((value - third) / (first - third)),
               (value - first) / (second - first) * ((value - third) / (second - third)),
               (value - first) / (third - first) * ((value - second) / (third - second))]
    return start, np.array(weights)


def _combine(quantity, values, weights):
    """Contract a block with the weights of each axis, in log space for quantities that stay positive.

    Currents and conductances change exponentially below threshold and with body bias, where a
    straight line between grid points is several percent off.
    """
    logarithmic = quantity in POSITIVE and bool(np.all(values > 0))
    value = np.log(values) if logarithmic else values
    for weight in reversed(weights):
        value = value @ weight
    return float(np.exp(value)) if logarithmic else float(value)


def noise_value(header, arrays, quantity, length, gm_id, frequency=None):
    """gamma or B of a checked noise table held in memory, by the same rule as Device.at."""
    device = Device.__new__(Device)
    device.name = f"{header['model']} at {header['corner']}"
    device._noise = (header, {name: np.asarray(values, dtype=float) for name, values in arrays.items()})
    return device._noise_at(quantity, float(length), "gm_id", float(gm_id), frequency)


class Device:
    """One device model at one corner, read from its gm/ID table and, when asked, its noise table."""

    def __init__(self, kit, model, corner, build="build", folder=None):
        folder = Path(folder) if folder is not None else Path(build) / "tables" / kit
        stem = f"{model}_{corner}"
        header, arrays = store.load(folder, stem, "gmid")
        self._setup(header, arrays)
        if header["model"] != model or header["corner"] != corner:
            raise LookupError(f"{folder / stem}.json: holds {header['model']} at {header['corner']}, "
                              f"not {model} at {corner}")
        self._noise = None
        self._noise_source = (folder, f"{stem}_noise")

    @classmethod
    def from_arrays(cls, header, arrays, noise=None):
        """A device from a table held in memory; noise is a (header, arrays) pair or None."""
        device = cls.__new__(cls)
        store.check_gmid(header, arrays, "in-memory gm/ID table")
        device._setup(header, arrays)
        device._noise = None
        device._noise_source = None
        if noise is not None:
            device._noise = device._check_noise(*noise, "in-memory noise table")
        return device

    def _setup(self, header, arrays):
        self.header = header
        self.model = header["model"]
        self.corner = header["corner"]
        self.name = f"{self.model} at {self.corner}"
        self.axes = {axis: np.asarray(arrays[axis], dtype=float) for axis in store.AXES}
        self._lists = {axis: (values.tolist(), float(values[0]), float(values[-1]), 1e-9 * max(1.0, abs(float(values[0]))),
                              1e-9 * max(1.0, abs(float(values[-1])))) for axis, values in self.axes.items()}
        self.arrays = {name: np.asarray(arrays[name], dtype=float) for name in store.QUANTITIES}

    # Columns over the VGS grid

    def column(self, quantity, length, vds, vsb=0.0):
        """A stored quantity or ratio over the whole VGS grid at one length, VDS and VSB."""
        blocks, weights = [], []
        for axis, value in (("length", length), ("vds", vds), ("vsb", vsb)):
            index, weight = self._axis(quantity, axis, self._number(quantity, axis, value))
            blocks.append(slice(index, index + len(weight)))
            weights.append(weight)
        where = (blocks[0], slice(None), blocks[1], blocks[2])
        logs = self._logs(quantity)
        if logs is not None:
            return np.exp(np.einsum("ivjk,i,j,k->v", logs[where], *weights))
        values = self._block(quantity, where)
        logarithmic = quantity in POSITIVE and bool(np.all(values > 0))
        values = np.log(values) if logarithmic else values
        values = np.einsum("ivjk,i,j,k->v", values, *weights)
        return np.exp(values) if logarithmic else values

    def _logs(self, quantity):
        """The log of a stored quantity that is positive over the whole table, kept after its first use, or None."""
        cache = self.__dict__.setdefault("_log_arrays", {})
        if quantity not in cache:
            values = self.arrays.get(quantity)
            positive = quantity in POSITIVE and values is not None and bool(np.all(values > 0))
            cache[quantity] = np.log(values) if positive else None
        return cache[quantity]

    def vgs_at_current(self, length, id_w, vds, vsb=0.0):
        """The VGS at which the device carries id_w (A/um) at one length, VDS and VSB."""
        current = self.column("id_w", length, vds, vsb)
        target = self._number("vgs", "id_w", id_w)
        if not current[0] <= target <= current[-1]:
            edge = "below the least" if target < current[0] else "above the greatest"
            limit = current[0] if target < current[0] else current[-1]
            raise LookupError(f"vgs of {self.name}: id_w = {target:.4g} A/um is {edge} {limit:.4g} A/um of the grid "
                              f"at length = {length:g} um, vds = {vds:g} V, vsb = {vsb:g} V")
        return float(np.interp(np.log(target), np.log(current), self.axes["vgs"]))

    def diode_vgs(self, length, id_w, vsb=0.0, passes=6):
        """VGS of a diode-connected device (VDS = VGS) carrying id_w, by a few fixed-point passes."""
        vgs = self.vgs_at_current(length, id_w, float(self.axes["vds"][-1]) / 2, vsb)
        for _ in range(passes):
            vgs = self.vgs_at_current(length, id_w, vgs, vsb)
        return vgs

    # Finger width

    def finger_range(self):
        """(least, greatest) finger width in um whose current per um matches the table's finger."""
        span = self.header.get("finger_range_um")
        if not (isinstance(span, list) and len(span) == 2
                and all(isinstance(edge, (int, float)) and math.isfinite(edge) for edge in span)):
            raise LookupError(f"{self.name}: the table header holds no finger_range_um")
        return float(span[0]), float(span[1])

    def holds(self, width):
        low, high = self.finger_range()
        return low - 1e-9 <= width <= high + 1e-9

    def check_finger(self, width):
        """Refuse a finger width (um) outside the range whose current per um matches the table's finger."""
        width = self._number("finger", "width", width)
        if not self.holds(width):
            low, high = self.finger_range()
            raise LookupError(f"{self.name}: a finger of {width:g} um is outside the range {low:g} to "
                              f"{high:g} um whose ID/W stays within 2 % of the table's finger")
        return width

    # Noise table

    def noise(self):
        """The noise table as (header, arrays), read on first use."""
        if self._noise is None:
            if self._noise_source is None:
                raise LookupError(f"{self.name}: no noise table was given")
            folder, stem = self._noise_source
            header, arrays = store.load(folder, stem, "noise")
            self._noise = self._check_noise(header, arrays, f"{folder / stem}.npz")
        return self._noise

    def _check_noise(self, header, arrays, where):
        if header.get("kind") != "noise":
            raise LookupError(f"{where}: a {header.get('kind')} table, not a noise table")
        if header.get("model") != self.model or header.get("corner") != self.corner:
            raise LookupError(f"{where}: holds {header.get('model')} at {header.get('corner')}, not {self.name}")
        try:
            noise.check(header, arrays, where)
        except TableError as error:
            raise LookupError(str(error)) from None
        except (KeyError, TypeError) as error:
            raise LookupError(f"{where}: garbled noise table: no {error}") from None
        lengths = np.asarray(arrays["length"], dtype=float)
        checked = {"length": lengths, **{name: np.asarray(arrays[name], dtype=float) for name in NOISE_ARRAYS}}
        if (np.diff(lengths) <= 0).any():
            raise LookupError(f"{where}: the lengths do not rise")
        if (np.diff(checked["vgs"], axis=1) <= 0).any():
            raise LookupError(f"{where}: VGS does not rise along the bias points")
        return header, checked

    # Lookup

    def at(self, quantity, length, *, vgs=None, gm_id=None, id_w=None, vds=None, vsb=0.0, frequency=None):
        """A quantity at (length in um, vgs or gm_id, vds, vsb), per um of width for the *_w ones.

        The noise quantities come from the noise table, which holds a single drain and body bias,
        so vds and vsb are not used for them; they can also be read at a current per um (id_w),
        for a device whose body bias moves its gm/ID away from the table's. B is read at frequency
        (Hz) along the table's flicker slope, or at the table's own 1 kHz when none is given.
        """
        if id_w is not None:
            if quantity not in NOISE or vgs is not None or gm_id is not None:
                raise LookupError(f"{quantity} of {self.name}: id_w is a bias of the noise quantities alone, "
                                  "given without vgs and gm_id")
            return self._noise_at(quantity, self._number(quantity, "length", length), "id_w",
                                  self._number(quantity, "id_w", id_w), frequency)
        if quantity not in store.QUANTITIES and quantity not in DERIVED and quantity not in NOISE:
            known = ", ".join([*store.QUANTITIES, *DERIVED, *NOISE])
            raise LookupError(f"{self.name}: unknown quantity {quantity!r}; the known ones are {known}")
        if (vgs is None) == (gm_id is None):
            given = "both" if vgs is not None else "neither"
            raise LookupError(f"{quantity} of {self.name}: give exactly one of vgs and gm_id, not {given}")
        length = self._number(quantity, "length", length)
        bias = ("vgs", self._number(quantity, "vgs", vgs)) if vgs is not None \
            else ("gm_id", self._number(quantity, "gm_id", gm_id))

        # Take noise from its own table
        if quantity in NOISE:
            return self._noise_at(quantity, length, *bias, frequency)
        if frequency is not None:
            raise LookupError(f"{quantity} of {self.name}: a frequency is only taken by flicker")

        if vds is None:
            raise LookupError(f"{quantity} of {self.name}: no vds given")
        vds = self._number(quantity, "vds", vds)
        vsb = self._number(quantity, "vsb", vsb)
        if bias[0] == "gm_id":
            value = self._at_gm_id(quantity, length, bias[1], vds, vsb)
        else:
            value = self._at_vgs(quantity, length, bias[1], vds, vsb)
        if not math.isfinite(value):
            raise LookupError(f"{quantity} of {self.name} is not finite at length = {length:g} um, "
                              f"{bias[0]} = {bias[1]:g} {UNITS[bias[0]]}, vds = {vds:g} V, vsb = {vsb:g} V")
        return value

    def _number(self, quantity, axis, value):
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise LookupError(f"{quantity} of {self.name}: {axis} = {value!r} is not a number") from None
        if math.isnan(number):
            raise LookupError(f"{quantity} of {self.name}: {axis} is NaN")
        return number

    def _bracket(self, quantity, axis, grid, value, table="grid"):
        """Index of the grid point at or below value and the weights of it and the next."""
        # search the axes as Python lists, which is several times faster than numpy on so few points
        lists = self.__dict__.get("_lists")
        if lists is not None and grid is self.axes.get(axis):
            grid, low, high, near_low, near_high = lists[axis]
        else:
            low, high = float(grid[0]), float(grid[-1])
            near_low, near_high = 1e-9 * max(1.0, abs(low)), 1e-9 * max(1.0, abs(high))
        unit = UNITS[axis]
        # Take a value within rounding of an edge as on it, since grids written in steps carry float error.
        if abs(value - low) <= near_low:
            value = low
        if abs(value - high) <= near_high:
            value = high
        if value < low:
            shown, edge = _pair(value, low)
            raise LookupError(f"{quantity} of {self.name}: {axis} = {shown} {unit} is below the {table}'s lowest {edge} {unit}")
        if value > high:
            shown, edge = _pair(value, high)
            raise LookupError(f"{quantity} of {self.name}: {axis} = {shown} {unit} is above the {table}'s highest {edge} {unit}")
        index = bisect.bisect_right(grid, value) - 1
        if grid[index] == value:
            return index, ON_POINT

        # Weigh lengths in 1/L, in which currents and conductances are nearly straight lines
        if axis == "length":
            return index, _weights((1 / grid[index] - 1 / value) / (1 / grid[index] - 1 / grid[index + 1]))
        return index, _weights((value - grid[index]) / (grid[index + 1] - grid[index]))

    def _block(self, quantity, where):
        """A quantity on a block of the grid, ratios taken point by point."""
        arrays = self.arrays
        if quantity in arrays:
            return arrays[quantity][where]
        if quantity == "vgs":
            return np.broadcast_to(self.axes["vgs"][None, :, None, None], arrays["id_w"].shape)[where]
        gm = arrays["gm_w"][where]
        with np.errstate(divide="ignore", invalid="ignore"):
            if quantity == "gm_id":
                return gm / arrays["id_w"][where]
            if quantity == "gm_gds":
                return gm / arrays["gds_w"][where]
            if quantity == "ft":
                return gm / (2 * math.pi * arrays["cgg_w"][where])
            return arrays["gmb_w"][where] / gm

    def _at_vgs(self, quantity, length, vgs, vds, vsb):
        blocks, weights = [], []
        for axis, value in (("length", length), ("vgs", vgs), ("vds", vds), ("vsb", vsb)):
            index, weight = self._axis(quantity, axis, value)
            blocks.append(slice(index, index + len(weight)))
            weights.append(weight)
        logs = self._logs(quantity)
        if logs is not None:
            value = logs[tuple(blocks)]
            for weight in reversed(weights):
                value = value @ weight
            return float(np.exp(value))
        return _combine(quantity, self._block(quantity, tuple(blocks)), weights)

    def _axis(self, quantity, axis, value):
        """Bracket a value on one axis; the body bias, with its few points, takes a quadratic."""
        index, weight = self._bracket(quantity, axis, self.axes[axis], value)
        if axis == "vsb" and len(weight) == 2 and len(self.axes["vsb"]) >= 3:
            return _lagrange(self._lists["vsb"][0], value)
        return index, weight

    def _at_gm_id(self, quantity, length, gm_id, vds, vsb):
        blocks, weights = [], []
        for axis, value in (("length", length), ("vds", vds), ("vsb", vsb)):
            index, weight = self._axis(quantity, axis, value)
            blocks.append(slice(index, index + len(weight)))
            weights.append(weight)
        where = (blocks[0], slice(None), blocks[1], blocks[2])
        ratio = self._block("gm_id", where)
        values = self._block(quantity, where)

        # Find the falling branch at each corner
        corners = np.zeros((ratio.shape[0], ratio.shape[2], ratio.shape[3]))
        peaks, limits = {}, {}
        for corner in np.ndindex(corners.shape):
            column = ratio[corner[0], :, corner[1], corner[2]]
            peaks[corner] = falling_branch(column)
            at_length, at_vds, at_vsb = (self.axes[axis][block.start + offset]
                                         for axis, block, offset in zip(("length", "vds", "vsb"), blocks, corner))
            place = f"length = {at_length:g} um, vds = {at_vds:g} V, vsb = {at_vsb:g} V"
            limits[place] = (float(column[peaks[corner]:].min()), float(column[peaks[corner]]))
        self._within(quantity, "gm_id", gm_id, limits, "grid")
        if quantity == "gm_id":
            return gm_id

        # Solve VGS on that branch and take the quantity there
        for corner in np.ndindex(corners.shape):
            column = ratio[corner[0], :, corner[1], corner[2]]
            line = values[corner[0], :, corner[1], corner[2]]
            peak = peaks[corner]
            index = peak + int(np.argmax(column[peak:] <= gm_id))
            if index == peak:
                corners[corner] = line[index]
            else:
                share = (column[index - 1] - gm_id) / (column[index - 1] - column[index])
                ends = line[index - 1:index + 1]
                if quantity in POSITIVE and np.all(ends > 0):
                    corners[corner] = np.exp(np.log(ends[0]) + share * (np.log(ends[1]) - np.log(ends[0])))
                else:
                    corners[corner] = ends[0] + share * (ends[1] - ends[0])

        return _combine(quantity, corners, weights)

    def _within(self, quantity, axis, value, limits, table):
        """Refuse a value past the tightest of several (least, greatest) ranges, naming where it binds."""
        unit = UNITS[axis]
        place, high = min(((place, high) for place, (low, high) in limits.items()), key=lambda item: item[1])
        if value > high:
            shown, edge = _pair(value, high)
            raise LookupError(f"{quantity} of {self.name}: {axis} = {shown} {unit} is above the {table}'s greatest "
                              f"{edge} {unit} at {place}")
        place, low = max(((place, low) for place, (low, high) in limits.items()), key=lambda item: item[1])
        if value < low:
            shown, edge = _pair(value, low)
            raise LookupError(f"{quantity} of {self.name}: {axis} = {shown} {unit} is below the {table}'s least "
                              f"{edge} {unit} at {place}")

    def _noise_at(self, quantity, length, axis, bias, frequency=None):
        if frequency is not None and quantity != "flicker":
            raise LookupError(f"{quantity} of {self.name}: a frequency is only taken by flicker")
        if quantity == "flicker" and frequency is not None:
            frequency = self._number(quantity, "frequency", frequency)
            if not frequency > 0 or math.isinf(frequency):
                raise LookupError(f"flicker of {self.name}: frequency = {frequency:g} Hz is not a positive frequency")
            header, _ = self.noise()
            frequencies = header.get("frequencies")
            stored = frequencies.get("flicker_stored") if isinstance(frequencies, dict) else None
            if not isinstance(stored, (int, float)) or not stored > 0:
                raise LookupError(f"flicker of {self.name}: the noise table names no stored flicker frequency")
            slope = self._noise_at("flicker_slope", length, axis, bias)
            return self._noise_at("flicker", length, axis, bias) * (frequency / stored) ** (1 - slope)
        header, arrays = self.noise()
        index, weight = self._bracket(quantity, "length", arrays["length"], length, "noise table")
        rows = range(index, index + len(weight))

        # Turn the falling gm/ID axis round
        columns, lines = {}, {}
        for row in rows:
            columns[row], lines[row] = arrays[axis][row], arrays[quantity][row]
            if axis == "gm_id":
                columns[row], lines[row] = columns[row][::-1], lines[row][::-1]
        limits = {f"length = {arrays['length'][row]:g} um": (float(columns[row][0]), float(columns[row][-1]))
                  for row in rows}
        self._within(quantity, axis, bias, limits, "noise table")

        value = 0.0
        for row, share in zip(rows, weight):
            point, inner = self._bracket(quantity, axis, columns[row], bias, "noise table")
            value += share * float(lines[row][point:point + len(inner)] @ inner)
        return value


class Model:
    """One device model at one corner, read from the kit finger's tables and any extracted at another finger."""

    def __init__(self, kit, model, corner, build="build"):
        folder = Path(build) / "tables" / kit
        self.kit = kit
        self.name = f"{model} at {corner}"
        self.devices = [Device(kit, model, corner, build)]

        # take every finger table of this model and corner
        for extra in sorted(folder.glob("finger_*um")):
            if (extra / f"{model}_{corner}.json").exists():
                self.devices.append(Device(kit, model, corner, folder=extra))
        for device in self.devices:
            _check_vds(kit, device)

    @classmethod
    def from_devices(cls, devices):
        found = cls.__new__(cls)
        found.devices = list(devices)
        found.kit = found.devices[0].header.get("kit", "KIT")
        found.name = found.devices[0].name
        return found

    def device(self, finger, who=None):
        """The table whose finger range holds finger (um), nearest to its own finger where several do."""
        who = who or self.name
        try:
            finger = float(finger)
        except (TypeError, ValueError):
            raise LookupError(f"{who}: finger width {finger!r} is not a number") from None
        if not finger > 0 or math.isinf(finger):
            raise LookupError(f"{who}: finger width {finger:g} um is not a positive width")
        holding = [device for device in self.devices if device.holds(finger)]
        if not holding:
            spans = ", ".join(f"{low:g} to {high:g} um" for low, high in (device.finger_range() for device in self.devices))
            raise LookupError(f"{who}: a finger of {finger:g} um is outside the finger range of every table of "
                              f"{self.name} ({spans}); extract one with ken-sizer tables --kit {self.kit} --finger {finger:g}")
        return min(holding, key=lambda device: (abs(device.header["finger_width_um"] - finger),
                                                device.header["finger_width_um"]))


def _check_vds(kit, device):
    """Refuse a table that lacks a VDS point of the kit's grid, as one extracted before the grid was refined."""
    supply = device.header.get("supply")
    if not isinstance(supply, (int, float)):
        raise LookupError(f"{device.name}: the table header holds no supply")
    expected = vds_axis(supply, vds_steps(kits.load(kit)))
    held = device._lists["vds"][0]
    missing = [value for value in expected if not any(abs(value - point) <= 1e-9 for point in held)]
    if missing:
        shown = ", ".join(f"{value * 1e3:g}" for value in missing[:12]) + (", ..." if len(missing) > 12 else "")
        raise LookupError(f"{device.name}: the gm/ID table has no VDS points at {shown} mV of the kit's grid; "
                          f"run ken-sizer tables --kit {kit} again")


class Sized:
    """A device of a drawn width, length and finger count, read from the table that holds its finger.

    total() gives the device's value of a per-um quantity and at() a quantity that does not scale
    with width; currents are given and returned for the whole device.
    """

    def __init__(self, model, role, size):
        try:
            width, length, fingers = float(size["w"]), float(size["l"]), size.get("nf", 1)
        except (KeyError, TypeError, ValueError):
            raise LookupError(f"the {role}: size {size!r} has no numeric w and l") from None
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise LookupError(f"the {role}: finger count {fingers!r} is not a whole number of at least 1")
        if not width > 0 or not length > 0 or math.isinf(width) or math.isinf(length):
            raise LookupError(f"the {role}: W = {width:g} um and L = {length:g} um must be positive")
        self.role, self.width, self.length, self.fingers = role, width, length, fingers
        self.finger = width / fingers
        who = f"the {role} ({width:g}/{length:g} um, {fingers} finger{'' if fingers == 1 else 's'})"
        self.device = model.device(self.finger, who)

        # refuse a length outside the table here, where the role can be named
        lengths = self.device.axes["length"]
        if not lengths[0] - 1e-9 <= length <= lengths[-1] + 1e-9:
            raise LookupError(f"{who}: L = {length:g} um is outside the table lengths of {self.device.name} "
                              f"({lengths[0]:g} to {lengths[-1]:g} um)")

    def total(self, quantity, **bias):
        if not quantity.endswith("_w"):
            raise LookupError(f"the {self.role}: {quantity} is not a per-um quantity")
        return self.device.at(quantity, self.length, **bias) * self.width

    def at(self, quantity, **bias):
        if quantity.endswith("_w"):
            raise LookupError(f"the {self.role}: {quantity} is a per-um quantity; take total()")
        return self.device.at(quantity, self.length, **bias)

    def vgs(self, current, vds, vsb=0.0):
        return self.device.vgs_at_current(self.length, current / self.width, vds, vsb)

    def diode_vgs(self, current, vsb=0.0):
        return self.device.diode_vgs(self.length, current / self.width, vsb)


class Switch:
    """Closed transmission gates of one kit at one corner, read from the switch tables of both devices."""

    def __init__(self, kit, models, corner, build="build"):
        self.finger = kits.load(kit).FINGER_WIDTH
        folder = Path(build) / "tables" / kit
        self.corner = corner
        self.tables = {}
        for kind in ("nmos", "pmos"):
            stem = f"{models[kind]}_{corner}_switch"
            header, arrays = store.load(folder, stem, "switch")
            switch.check(header, arrays, f"{folder / stem}.npz")
            if header["model"] != models[kind] or header["corner"] != corner:
                raise LookupError(f"{folder / stem}.json: holds {header['model']} at {header['corner']}, "
                                  f"not {models[kind]} at {corner}")
            self.tables[kind] = {name: np.asarray(values, dtype=float) for name, values in arrays.items()}
        self.name = f"the switches at {corner}"

    def _value(self, quantity, kind, width, node):
        table = self.tables[kind]
        try:
            width, node = float(width), float(node)
        except (TypeError, ValueError):
            raise LookupError(f"{quantity} of {self.name}: width {width!r} or node {node!r} is not a number") from None
        grid = table["node"]
        if not grid[0] - 1e-9 <= node <= grid[-1] + 1e-9 or math.isnan(node):
            raise LookupError(f"{quantity} of the {kind} switch at {self.corner}: node {node:g} V is outside the "
                              f"table's {grid[0]:g} to {grid[-1]:g} V")
        if quantity == "c_drain_w":
            return float(np.interp(node, grid, table[quantity]))
        found = np.nonzero(np.abs(table["width"] - width) <= 1e-9)[0]
        if not len(found):
            shown = ", ".join(f"{value:g}" for value in table["width"])
            raise LookupError(f"{quantity} of the {kind} switch at {self.corner}: width {width:g} um is not one of "
                              f"the table's widths ({shown} um)")
        return float(np.interp(node, grid, table[quantity][found[0]]))

    def resistance(self, width_n, width_p, node, shift_n=0.0, shift_p=0.0):
        """On-resistance of an NMOS and a PMOS in parallel passing node (ohm); a width of None is no device.

        A threshold raised by shift_n on the NMOS takes away as much gate drive as the node rising
        by it, and one raised by shift_p on the PMOS as much as the node falling by it, so each is
        read there; the change of body effect over the shift is left out.
        """
        conductance = self._value("g_on", "nmos", width_n, node + shift_n) \
            + (0.0 if width_p is None else self._value("g_on", "pmos", width_p, node - shift_p))
        if conductance <= 0:
            raise LookupError(f"{self.name}: no conductance at node {node:g} V")
        return 1 / conductance

    def capacitance(self, width_n, width_p, node):
        """Gate capacitance of both closed devices passing node (F); a PMOS width of None is no device."""
        return self._value("cgg", "nmos", width_n, node) + (0.0 if width_p is None else self._value("cgg", "pmos", width_p, node))

    def drain_capacitance(self, kind, width, level, finger=None):
        """Drain junction and overlap capacitance of a multi-finger device of width um (F).

        level is the drain voltage of an NMOS with its body at ground, or the supply less the
        body-to-drain voltage of a PMOS, as the table holds them. The table's device has fingers of
        the kit's finger width, so a finger (um) of another width is refused.
        """
        if finger is not None and abs(float(finger) - self.finger) > 1e-9:
            raise LookupError(f"drain capacitance of the {kind} at {self.corner}: the switch table holds it for "
                              f"fingers of {self.finger:g} um, not {float(finger):g} um")
        try:
            width = float(width)
        except (TypeError, ValueError):
            raise LookupError(f"drain capacitance of the {kind} at {self.corner}: width {width!r} is not a number") from None
        if not width > 0:
            raise LookupError(f"drain capacitance of the {kind} at {self.corner}: width {width:g} um is not positive")
        return self._value("c_drain_w", kind, width, level) * width
