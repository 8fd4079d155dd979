# Composite pairs

import math

import numpy as np

from ..lookup import LookupError

# the node between the devices is solved to this, V, or until the currents agree within SMALL_RATIO in log
# or the gates within SMALL_VOLTAGE
TOLERANCE = 1e-6
SMALL_RATIO = 1e-6
SMALL_VOLTAGE = 1e-7

# A node found where the currents still differ by more than this in log, or the gates by more than this
# in V, is the edge of the upper device's least VDS and not a node.
RESIDUAL_RATIO = 1e-3
RESIDUAL_VOLTAGE = 1e-4


class StackError(LookupError):
    pass


def root(function, low, high, tolerance=TOLERANCE, count=60, small=0.0):
    """Root of a function that falls from positive at low to negative at high, or None.

    Steps by false position with the Illinois halving while both ends have finite values, and by
    bisection where the function returns an infinity for a point it cannot evaluate. It stops where
    the bracket is narrower than tolerance or the function is within small of zero.
    """
    f_low, f_high = function(low), function(high)
    if f_low < 0 or f_high > 0:
        return None
    side = 0
    for _ in range(count):
        if high - low < tolerance:
            break
        if math.isfinite(f_low) and math.isfinite(f_high) and f_low != f_high:
            middle = high - f_high * (high - low) / (f_high - f_low)
            middle = min(max(middle, low + tolerance / 4), high - tolerance / 4)
        else:
            middle = (low + high) / 2
        value = function(middle)
        if abs(value) <= small:
            return middle
        if value > 0:
            low, f_low = middle, value
            if side == 1 and math.isfinite(f_high):
                f_high /= 2
            side = 1
        else:
            high, f_high = middle, value
            if side == -1 and math.isfinite(f_low):
                f_low /= 2
            side = -1
    return (low + high) / 2


def small_signal(gm_lower, gds_lower, gm_upper, gmb_upper, gds_upper):
    """Transconductance and output conductance of a composite pair, and the weights of each device's gate
    voltage (noise or threshold mismatch) in the stack's gate-referred voltage, as (gm, gds, (lower, upper)).

    One node between the devices: the lower device's current leaves it, and the upper device's
    enters it from the drain, with the node as the upper device's source and body bias.
    """
    conductance = gds_lower + gm_upper + gmb_upper + gds_upper
    from_lower = gm_lower * (gm_upper + gmb_upper + gds_upper) / conductance
    from_upper = gm_upper * gds_lower / conductance
    gm = from_lower + from_upper
    return gm, gds_lower * gds_upper / conductance, (from_lower / gm, from_upper / gm)


class Point:
    """Operating point and small-signal figures of a stack; voltages are magnitudes from its source."""

    def __init__(self, stack, vg, vd, vx, current):
        self.stack, self.vg, self.vd, self.vx, self.current = stack, vg, vd, vx, current

    def __getattr__(self, name):
        # take the small-signal figures from the tables on first use, since the solvers only need the voltages
        if name.startswith("_") or "_done" in self.__dict__:
            raise AttributeError(name)
        self._done = True
        try:
            self._small_signal()
        except Exception:
            del self._done
            raise
        return getattr(self, name)

    def _small_signal(self):
        stack, vg, vd, vx = self.stack, self.vg, self.vd, self.vx
        lower, upper, body = stack.lower, stack.upper, stack.body
        at_lower = dict(vgs=vg, vds=vx if upper else vd, vsb=body)
        self.lower_bias = at_lower
        gm_lower, gds_lower = lower.total("gm_w", **at_lower), lower.total("gds_w", **at_lower)
        self.lower_vdsat = lower.at("vdsat", **at_lower)
        self.lower_vds = at_lower["vds"]
        self.cgg = lower.total("cgg_w", **at_lower)
        if upper is None:
            self.gm, self.gds = gm_lower, gds_lower
            self.cgd, self.cdg = lower.total("cgd_w", **at_lower), abs(lower.total("cdg_w", **at_lower))
            self.limit = self.lower_vdsat
            self.parts = [(lower, 1.0, gm_lower)]
            self.drain = lower
            return

        # the upper device sees the gate less the node, with the node as its body bias
        at_upper = dict(vgs=vg - vx, vds=vd - vx, vsb=body + vx)
        self.upper_bias = at_upper
        gm_upper, gds_upper = upper.total("gm_w", **at_upper), upper.total("gds_w", **at_upper)
        gmb_upper = upper.total("gmb_w", **at_upper)
        self.upper_vdsat = upper.at("vdsat", **at_upper)
        self.cgg += upper.total("cgg_w", **at_upper)
        self.cgd, self.cdg = upper.total("cgd_w", **at_upper), abs(upper.total("cdg_w", **at_upper))
        self.drain = upper

        self.gm, self.gds, weights = small_signal(gm_lower, gds_lower, gm_upper, gmb_upper, gds_upper)
        self.limit = vx + self.upper_vdsat
        self.parts = [(lower, weights[0], gm_lower), (upper, weights[1], gm_upper)]

    def noise(self, thermal, frequency):
        key = ("noise", thermal, frequency)
        if key not in self.__dict__.setdefault("_memo", {}):
            self._memo[key] = self._noise(thermal, frequency)
        return self._memo[key]

    def _noise(self, thermal, frequency):
        """Gate-referred noise density (V^2/Hz) of the stack at a frequency; thermal is 4kT.

        The noise table holds no body bias, and a body bias raises gm/ID beyond the table's peak in weak
        inversion, so a device with its source off the body is read at its current per um instead.
        """
        total = 0.0
        for device, weight, gm in self.parts:
            biased = device is self.stack.upper or self.stack.body != 0.0
            bias = {"id_w": self.current / device.width} if biased else {"gm_id": gm / self.current}
            density = thermal * device.at("gamma", **bias) / gm \
                + device.at("flicker", frequency=frequency, **bias) / (frequency * device.width * device.length)
            total += weight ** 2 * density
        return total

    def sigma(self, spread, key=None):
        """Gate-referred sigma of one stack's threshold mismatch; spread(device, gm_id) gives one device's.

        A key names the spread, so the sigma is kept for the next candidate with the same stack.
        """
        if key is not None and ("sigma", key) in self.__dict__.setdefault("_memo", {}):
            return self._memo[("sigma", key)]
        found = math.sqrt(sum((weight * spread(device, gm / self.current)) ** 2 for device, weight, gm in self.parts))
        if key is not None:
            self._memo[("sigma", key)] = found
        return found


class Stack:
    """One device, or a composite pair: a lower device with its source at the rail under an upper one on the same gate.

    lower and upper are lookup.Sized devices; body is the lower device's VSB, and the upper one's is
    that plus the node between them.
    """

    def __init__(self, lower, upper=None, body=0.0):
        self.lower, self.upper, self.body = lower, upper, body
        self.role = lower.role

    def least_drain(self):
        """Least drain voltage at which every device keeps the tables' least VDS."""
        lowest = least_vds(self.lower)
        return lowest if self.upper is None else lowest + least_vds(self.upper)

    def _greatest_node(self, vd):
        vsb_high = float(self.upper.device.axes["vsb"][-1])
        return min(vd - least_vds(self.upper), vsb_high - self.body)

    def _fail(self, what):
        raise StackError(f"the {self.role} stack: {what}")

    def _check_drain(self, vd):
        if vd < self.least_drain() - 1e-12:
            shown = " and ".join(f"{least_vds(device) * 1e3:.4g} mV" for device in (self.lower, self.upper) if device)
            self._fail(f"a drain of {vd * 1e3:.4g} mV is below the {self.least_drain() * 1e3:.4g} mV at which "
                       f"{'its device keeps' if self.upper is None else 'its devices keep'} the tables' least VDS "
                       f"({shown})")

    def _no_node(self, what, vx, vd):
        """Refuse a stack with no node, naming the upper device's least VDS where the node reaches it."""
        if vx is not None and vd is not None and vd - vx <= least_vds(self.upper) + 2 * TOLERANCE:
            what += (f"; the nearest leaves the upper device the tables' least VDS of "
                     f"{least_vds(self.upper) * 1e3:.4g} mV, too little for its current")
        self._fail(what)

    def current(self, vg, vd):
        """Drain current at a gate and drain voltage."""
        self._check_drain(vd)
        if self.upper is None:
            current = self.lower.total("id_w", vgs=vg, vds=vd, vsb=self.body)
            return Point(self, vg, vd, 0.0, current)

        def excess(vx):
            try:
                lower = self.lower.total("id_w", vgs=vg, vds=vx, vsb=self.body)
            except LookupError:
                return math.inf
            try:
                upper = self.upper.total("id_w", vgs=vg - vx, vds=vd - vx, vsb=self.body + vx)
            except LookupError:
                return -math.inf
            return math.log(upper / lower)

        vx = root(excess, least_vds(self.lower), self._greatest_node(vd), small=SMALL_RATIO)
        if vx is None or not abs(excess(vx)) <= RESIDUAL_RATIO:
            self._no_node(f"no node between the devices at a gate of {vg:.4g} V and a drain of {vd:.4g} V", vx, vd)
        return Point(self, vg, vd, vx, self.lower.total("id_w", vgs=vg, vds=vx, vsb=self.body))

    def gate(self, current, vd):
        """Gate voltage at which the stack carries a current with its drain at vd."""
        self._check_drain(vd)
        if self.upper is None:
            return Point(self, self.lower.vgs(current, vd, self.body), vd, 0.0, current)
        return self._gate(current, lambda vg: vd)

    def diode(self, current):
        """Gate voltage of the diode-connected stack carrying a current."""
        if self.upper is None:
            vg = self.lower.diode_vgs(current, self.body)
            return Point(self, vg, vg, 0.0, current)
        return self._gate(current, lambda vg: vg)

    def _gate(self, current, drain):
        found = {}

        def excess(vx):
            try:
                vg = _vgs(self.lower, current, vx, self.body)
            except LookupError:
                return math.inf
            if not math.isfinite(vg):
                return vg
            vd = drain(vg)
            if vd - vx < least_vds(self.upper):
                return -math.inf
            try:
                upper = vx + _vgs(self.upper, current, vd - vx, self.body + vx)
            except LookupError:
                return -math.inf
            found[vx] = vg
            return vg - upper

        greatest = float(self.upper.device.axes["vsb"][-1]) - self.body
        vx = root(excess, least_vds(self.lower), greatest, small=SMALL_VOLTAGE)
        if vx is None or not abs(excess(vx)) <= RESIDUAL_VOLTAGE:
            self._no_node(f"no node between the devices carries {current:.4g} A", vx,
                          drain(found[vx]) if vx in found else None)
        vg = found[vx]
        return Point(self, vg, drain(vg), vx, current)


def least_vds(device):
    """Least VDS of a sized device's table, V."""
    return float(device.device.axes["vds"][0])


def _vgs(device, current, vds, vsb):
    """VGS of a sized device carrying a current, or an infinity of the side where the grid cannot hold it.

    Interpolates in log current along the VGS grid, as lookup.Device.vgs_at_current does.
    """
    column = device.device.column("id_w", device.length, vds, vsb) * device.width
    if current < column[0]:
        return -math.inf
    if current > column[-1]:
        return math.inf
    return float(np.interp(math.log(current), np.log(column), device.device.axes["vgs"]))
