# Choice between the circuits

import math

# tolerance of each binding row's prediction; noise and current as a share of the predicted value,
# the offset as a share of its predicted sigma
TOLERANCES = {"gain": (3.0, "dB"), "phase_margin": (5.0, "deg"), "supply_current": (0.05, "share"),
              "noise": (0.15, "share"), "offset": (0.30, "sigma")}

# the yield row has no prediction, so it takes no part
ROWS = tuple(TOLERANCES)


class ChoiceError(ValueError):
    pass


def _number(figures, name):
    value = figures.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ChoiceError(f"{figures.get('corner', 'a corner')}: {name} is {value!r}, not a finite number")
    return float(value)


def _limit(rows, name, key):
    row = rows.get(name)
    if not isinstance(row, dict) or key not in row:
        raise ChoiceError(f"the limits have no {key} of the {name} row")
    value = row[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ChoiceError(f"the {key} of the {name} row is {value!r}, not a number")
    return float(value)


def corner_margins(figures, rows):
    """Margin of each binding row at one corner, in units of its prediction's tolerance."""
    gain, phase = _number(figures, "gain_db"), _number(figures, "pm_deg")
    current, noise = _number(figures, "idd"), _number(figures, "noise")
    low, high, sigma = (_number(figures, name) for name in ("offset_low", "offset_high", "offset_sigma"))
    if current <= 0 or noise <= 0 or sigma <= 0:
        raise ChoiceError(f"{figures.get('corner')}: current, noise and offset sigma must be positive")
    offset = min(_limit(rows, "offset", "max") - high, low - _limit(rows, "offset", "min"))
    return {
        "gain": (gain - _limit(rows, "gain", "min")) / TOLERANCES["gain"][0],
        "phase_margin": (phase - _limit(rows, "phase_margin", "min")) / TOLERANCES["phase_margin"][0],
        "supply_current": (_limit(rows, "supply_current", "max") - current) / (TOLERANCES["supply_current"][0] * current),
        "noise": (_limit(rows, "noise", "max") - noise) / (TOLERANCES["noise"][0] * noise),
        "offset": offset / (TOLERANCES["offset"][0] * sigma),
    }


def margins(figures, rows):
    """Each binding row's least margin over the corners, as {row: (units, corner)}."""
    if not figures:
        raise ChoiceError("no corner figures to take margins from")
    found = {}
    for corner in figures:
        for row, units in corner_margins(corner, rows).items():
            if row not in found or units < found[row][0]:
                found[row] = (units, corner["corner"])
    return found


def least(found):
    """The least margin of a variant, as (units, row, corner)."""
    row = min(found, key=lambda name: (found[name][0], ROWS.index(name)))
    return found[row][0], row, found[row][1]


def recommend(variants):
    """The name of the variant whose least margin is larger; variants maps a name to its margins,
    or to None where the variant has no sizing. A tie keeps the first one given."""
    sized = {name: least(found)[0] for name, found in variants.items() if found is not None}
    if not sized:
        raise ChoiceError("no variant has a sizing")
    best = max(sized.values())
    return next(name for name, units in sized.items() if units == best)


def trail(chosen, variants):
    """How many tolerance units the chosen variant's least margin trails the best other one (0 where it leads)."""
    if variants.get(chosen) is None:
        raise ChoiceError(f"the chosen circuit {chosen} has no sizing")
    own = least(variants[chosen])[0]
    others = [least(found)[0] for name, found in variants.items() if name != chosen and found is not None]
    return max([0.0] + [other - own for other in others])


# the chosen variant may trail the other by up to this many tolerance units
ALLOWED_TRAIL = 1.0


def check(chosen, variants):
    """Refuse a chosen variant that trails the other by more than one tolerance unit."""
    behind = trail(chosen, variants)
    if behind > ALLOWED_TRAIL:
        units, row, corner = least(variants[chosen])
        other = recommend(variants)
        raise ChoiceError(f"the chosen circuit {chosen} trails {other} by {behind:.2f} tolerance units (its least "
                          f"margin is {units:+.2f} units, {row} at {corner}); change the circuit of the kit in the "
                          f"design description only together with its layout and a full sign-off")
    return behind
