# Device table lookup

import json
import math
import re

import numpy as np
import pytest

from ken_sizer import lookup
from ken_sizer.tables import store

KIT = "sky130"
MODEL = "sky130_fd_pr__nfet_01v8"
NAME = f"{MODEL} at tt"

# Analytic device: EKV-like current with a constant leakage, so gm/ID peaks inside the VGS range
SLOPE = 1.3
THERMAL = 0.025
LEAK = 1e-12
BODY = 0.1

LENGTHS = [0.15, 0.5, 1.0, 2.0]
VGS = np.round(np.arange(0, 181) * 0.01, 6)
VDS = np.round(np.concatenate([np.arange(1, 17) * 0.025, np.arange(5, 18) * 0.1, [1.8]]), 6)
VSB = [0.0, 0.25, 0.5]

NOISE_LENGTHS = [0.15, 0.35, 1.0, 2.0]
NOISE_VDS = 0.6


def threshold(length, vsb):
    return 0.45 + 0.02 / length + BODY * vsb


def device_point(length, vgs, vds, vsb):
    """Closed-form quantities per um of width."""
    scale = 2e-6 / length
    modulation = 0.05 / length
    x = (vgs - threshold(length, vsb)) / (2 * SLOPE * THERMAL)
    charge = np.logaddexp(0, x)
    sigmoid = 1 / (1 + np.exp(-x))
    core = scale * charge ** 2
    gm = scale * charge * sigmoid / (SLOPE * THERMAL) * (1 + modulation * vds)
    cgg = 1e-15 * length * (0.3 + 0.7 * sigmoid)
    return {
        "id_w": core * (1 + modulation * vds) + LEAK,
        "gm_w": gm,
        "gds_w": core * modulation,
        "gmb_w": BODY * gm,
        "cgg_w": cgg,
        "cgd_w": multilinear(length, vgs, vds, vsb),
        "cgs_w": 0.6 * cgg,
        "cdg_w": -0.25 * cgg,
        "vth": threshold(length, vsb) + 0 * vgs + 0 * vds,
        "vdsat": 2 * SLOPE * THERMAL * charge + 0.05,
    }


def multilinear(length, vgs, vds, vsb):
    """A capacitance linear in each axis, which multilinear interpolation reproduces exactly."""
    return 1e-16 * (1 + 0.5 * length + 0.2 * vgs + 0.3 * vds + 0.4 * vsb + 0.1 * length * vgs * vds * vsb)


def gm_id_closed(length, vgs, vds, vsb):
    point = device_point(length, vgs, vds, vsb)
    return point["gm_w"] / point["id_w"]


def gmid_table():
    grid = np.meshgrid(LENGTHS, VGS, VDS, VSB, indexing="ij")
    arrays = {"length": np.array(LENGTHS), "vgs": VGS, "vds": VDS, "vsb": np.array(VSB)}
    arrays.update(device_point(*grid))
    header = {
        "kind": "gmid", "kit": KIT, "model": MODEL, "device": "nmos", "corner": "tt", "process": "tt",
        "temperature": 27, "supply": 1.8,
        "grid": {"length": LENGTHS, "vgs": VGS.tolist(), "vds": VDS.tolist(), "vsb": VSB},
        "finger_width_um": 5.0, "finger_range_um": [1.0, 10.0],
        "quantities": dict(store.QUANTITIES), "points": int(np.prod(grid[0].shape)),
        "model_hash": "0" * 64, "generator": "test_lookup", "run": "none",
    }
    return header, arrays


def noise_table():
    vgs = np.array([np.linspace(0.5, 1.2, 8) + 0.01 * row for row in range(len(NOISE_LENGTHS))])
    length = np.array(NOISE_LENGTHS)[:, None]
    gm_id = gm_id_closed(length, vgs, NOISE_VDS, 0.0)
    arrays = {
        "length": np.array(NOISE_LENGTHS), "vgs": vgs, "gm_id": gm_id,
        "id_w": device_point(length, vgs, NOISE_VDS, 0.0)["id_w"],
        "gamma": gamma_closed(length, gm_id), "flicker": flicker_closed(length, gm_id),
        "flicker_slope": slope_closed(length, gm_id),
    }
    header = {
        "kind": "noise", "kit": KIT, "model": MODEL, "device": "nmos", "corner": "tt", "process": "tt",
        "temperature": 27, "supply": 1.8, "grid": {"length": NOISE_LENGTHS, "bias": 8},
        "vds": NOISE_VDS, "vsb": 0.0,
        "frequencies": {"flicker": [10.0, 100.0, 1000.0], "flicker_stored": 1000.0, "thermal": [1e5, 1e6]},
        "model_hash": "0" * 64, "generator": "test_lookup", "run": "none",
    }
    return header, arrays


def gamma_closed(length, gm_id):
    return 0.6 + 0.01 * gm_id + 0.05 / length


def flicker_closed(length, gm_id):
    return 1e-10 * (1 + 0.02 * gm_id) * (1 + 0.1 / length)


def slope_closed(length, gm_id):
    return 0.8 + 0.01 * gm_id + 0.02 * length


@pytest.fixture(scope="module")
def device():
    return lookup.Device.from_arrays(*gmid_table(), noise=noise_table())


def refused(call, *parts):
    with pytest.raises(lookup.LookupError) as caught:
        call()
    message = str(caught.value)
    print(f"refused: {message}")
    for part in parts:
        assert part in message
    return message


# Stored values and interpolation

def test_grid_points_return_stored_values(device):
    header, arrays = gmid_table()
    for index in [(0, 0, 0, 0), (1, 60, 3, 1), (2, 120, 17, 2), (3, 180, 29, 0)]:
        point = dict(zip(["length", "vgs", "vds", "vsb"], (arrays[axis][i] for axis, i in zip(store.AXES, index))))
        for name in store.QUANTITIES:
            value = device.at(name, point["length"], vgs=point["vgs"], vds=point["vds"], vsb=point["vsb"])
            assert value == pytest.approx(arrays[name][index], rel=1e-12), (name, index)
        print(f"stored values at grid index {index} come back exactly")


def mix(name, values, weights):
    """The interpolation the lookup promises: in log space for quantities that stay positive."""
    values = np.asarray(values)
    if name in lookup.POSITIVE and np.all(values > 0):
        return float(np.exp(np.log(values) @ np.asarray(weights)))
    return float(values @ np.asarray(weights))


def quadratic_weights(points, value):
    return [np.prod([(value - points[j]) / (points[i] - points[j]) for j in range(3) if j != i]) for i in range(3)]


@pytest.mark.parametrize("axis", range(4))
def test_between_grid_points_is_linear(device, axis):
    header, arrays = gmid_table()
    index = [1, 70, 5, 1]
    low = list(index)
    high = list(index)
    high[axis] += 1
    share = 0.3
    point = [arrays[name][i] for name, i in zip(store.AXES, index)]
    point[axis] = (1 - share) * point[axis] + share * arrays[store.AXES[axis]][high[axis]]
    if axis == 0:
        # lengths are weighed in 1/L
        point[0] = 1 / ((1 - share) / arrays["length"][low[0]] + share / arrays["length"][high[0]])
    for name in store.QUANTITIES:
        if axis == 3:
            # the body bias takes the quadratic through its three points
            rows = [tuple(index[:3]) + (k,) for k in range(3)]
            weights = quadratic_weights(arrays["vsb"][:3], point[3])
            expected = mix(name, [arrays[name][row] for row in rows], weights)
        else:
            expected = mix(name, [arrays[name][tuple(low)], arrays[name][tuple(high)]], [1 - share, share])
        value = device.at(name, point[0], vgs=point[1], vds=point[2], vsb=point[3])
        assert value == pytest.approx(expected, rel=1e-12, abs=1e-30), name
    print(f"30 % of the way along {store.AXES[axis]}: every quantity is the mix of its neighbours "
          f"(in 1/L along the length, quadratic along the body bias, in log space where positive)")


def test_multilinear_inside_all_axes(device):
    for point in [(0.3, 0.437, 0.3125, 0.1), (1.7, 1.234, 1.05, 0.4), (0.77, 0.0051, 0.03, 0.49)]:
        value = device.at("cgd_w", point[0], vgs=point[1], vds=point[2], vsb=point[3])
        assert value == pytest.approx(multilinear(*point), rel=1e-12)
    print("a capacitance linear in each axis comes back exactly between grid points")


def test_ratios_at_grid_points(device):
    for length, vgs, vds, vsb in [(0.15, 0.6, 0.4, 0.0), (1.0, 0.9, 1.2, 0.25), (2.0, 1.5, 0.1, 0.5)]:
        point = device_point(length, vgs, vds, vsb)
        expected = {
            "gm_id": point["gm_w"] / point["id_w"],
            "gm_gds": point["gm_w"] / point["gds_w"],
            "ft": point["gm_w"] / (2 * math.pi * point["cgg_w"]),
            "gmb_gm": BODY,
            "vgs": vgs,
        }
        for name, value in expected.items():
            assert device.at(name, length, vgs=vgs, vds=vds, vsb=vsb) == pytest.approx(value, rel=1e-12), name
        print(f"L {length} um, VGS {vgs} V: gm/ID {expected['gm_id']:.3f} S/A, "
              f"gain {expected['gm_gds']:.1f}, ft {expected['ft'] / 1e9:.2f} GHz")


def test_ratios_between_grid_points(device):
    header, arrays = gmid_table()
    # 40 % of the way from VGS 0.70 V to 0.71 V at grid index (1, ., 7, 0)
    vgs = 0.704
    expected = mix("gm_gds", [arrays["gm_w"][1, 70, 7, 0] / arrays["gds_w"][1, 70, 7, 0],
                              arrays["gm_w"][1, 71, 7, 0] / arrays["gds_w"][1, 71, 7, 0]], [0.6, 0.4])
    assert device.at("gm_gds", 0.5, vgs=vgs, vds=VDS[7], vsb=0.0) == pytest.approx(expected, rel=1e-12)
    for length, vgs, vds, vsb in [(1.0, 0.7037, 0.33, 0.1), (2.0, 1.111, 0.75, 0.4)]:
        point = device_point(length, vgs, vds, vsb)
        assert device.at("gm_id", length, vgs=vgs, vds=vds, vsb=vsb) == \
            pytest.approx(point["gm_w"] / point["id_w"], rel=0.01)
        assert device.at("ft", length, vgs=vgs, vds=vds, vsb=vsb) == \
            pytest.approx(point["gm_w"] / (2 * math.pi * point["cgg_w"]), rel=0.01)

    # Between table lengths ft is the straight line in 1/L between them, not the closed form
    ends = [device.at("ft", length, vgs=0.7037, vds=0.33, vsb=0.1) for length in (1.0, 2.0)]
    middle = device.at("ft", 1.2, vgs=0.7037, vds=0.33, vsb=0.1)
    exact = device_point(1.2, 0.7037, 0.33, 0.1)
    exact = exact["gm_w"] / (2 * math.pi * exact["cgg_w"])
    print(f"ft at L 1.2 um: {middle / 1e9:.3f} GHz from the table, {exact / 1e9:.3f} GHz closed form")
    share = (1 / 1.0 - 1 / 1.2) / (1 / 1.0 - 1 / 2.0)
    assert middle == pytest.approx(mix("ft", ends, [1 - share, share]), rel=1e-12)
    print("ratios are interpolated point by point and stay near their closed forms off the grid")


# gm/ID as the input

def test_gm_id_input_at_grid_vgs(device):
    for length, vgs, vds, vsb in [(0.15, 0.55, 0.4, 0.0), (1.0, 0.8, 1.2, 0.25), (2.0, 1.3, 0.1, 0.5)]:
        target = gm_id_closed(length, vgs, vds, vsb)
        solved = device.at("vgs", length, gm_id=target, vds=vds, vsb=vsb)
        print(f"gm/ID {target:.4f} S/A at L {length} um gives VGS {solved:.6f} V, stored at {vgs} V")
        assert solved == pytest.approx(vgs, abs=1e-12)
        stored = device_point(length, vgs, vds, vsb)
        assert device.at("gm_gds", length, gm_id=target, vds=vds, vsb=vsb) == \
            pytest.approx(stored["gm_w"] / stored["gds_w"], rel=1e-9)


def test_gm_id_input_between_grid_points(device):
    header, arrays = gmid_table()
    ratio = arrays["gm_w"][2, 80:82, 4, 1] / arrays["id_w"][2, 80:82, 4, 1]
    target = 0.25 * ratio[0] + 0.75 * ratio[1]
    solved = device.at("vgs", 1.0, gm_id=target, vds=VDS[4], vsb=0.25)
    assert solved == pytest.approx(0.8075, abs=1e-12)
    print(f"gm/ID a quarter of the way from VGS 0.81 V back to 0.80 V gives {solved:.6f} V")

    # Check VGS off the grid in every axis
    for length, vgs, vds, vsb in [(1.2, 0.6037, 0.33, 0.1), (1.4, 1.02, 0.75, 0.4)]:
        target = gm_id_closed(length, vgs, vds, vsb)
        solved = device.at("vgs", length, gm_id=target, vds=vds, vsb=vsb)
        print(f"gm/ID {target:.4f} S/A at L {length} um: VGS {solved:.5f} V against {vgs} V")
        assert solved == pytest.approx(vgs, abs=2e-3)
        assert device.at("gm_id", length, gm_id=target, vds=vds, vsb=vsb) == pytest.approx(target, rel=1e-12)


def test_gm_id_input_matches_vgs_input(device):
    length, vds, vsb = 0.5, VDS[10], 0.25
    solved = device.at("vgs", length, gm_id=12.345, vds=vds, vsb=vsb)
    for name in ["id_w", "gm_gds", "ft", "cgg_w", "vdsat"]:
        assert device.at(name, length, gm_id=12.345, vds=vds, vsb=vsb) == \
            pytest.approx(device.at(name, length, vgs=solved, vds=vds, vsb=vsb), rel=1e-9), name
    print(f"gm/ID 12.345 S/A: VGS {solved:.5f} V, and every quantity agrees with a VGS lookup there")


def test_gm_id_input_takes_the_branch_above_the_peak(device):
    header, arrays = gmid_table()
    column = arrays["gm_w"][0, :, 0, 0] / arrays["id_w"][0, :, 0, 0]
    peak = int(np.argmax(column))
    target = 0.9 * column[peak]
    below = np.nonzero(column[:peak] < target)[0]
    assert below.size, "the synthetic device must reach the target below the peak too"
    solved = device.at("vgs", 0.15, gm_id=target, vds=VDS[0], vsb=0.0)
    print(f"gm/ID peak {column[peak]:.3f} S/A at VGS {VGS[peak]} V; 90 % of it solves to VGS {solved:.4f} V")
    assert solved > VGS[peak]
    assert gm_id_closed(0.15, solved, VDS[0], 0.0) == pytest.approx(target, rel=1e-3)


# Edges of the grid

@pytest.mark.parametrize("axis, value, text", [
    ("length", 0.149, "length = 0.149 um is below the grid's lowest 0.15 um"),
    ("length", 2.001, "length = 2.001 um is above the grid's highest 2 um"),
    ("vgs", -0.001, "vgs = -0.001 V is below the grid's lowest 0 V"),
    ("vgs", 1.801, "vgs = 1.801 V is above the grid's highest 1.8 V"),
    ("vds", 0.024, "vds = 0.024 V is below the grid's lowest 0.025 V"),
    ("vds", 1.801, "vds = 1.801 V is above the grid's highest 1.8 V"),
    ("vsb", -0.001, "vsb = -0.001 V is below the grid's lowest 0 V"),
    ("vsb", 0.501, "vsb = 0.501 V is above the grid's highest 0.5 V"),
])
def test_past_each_edge(device, axis, value, text):
    point = {"length": 1.0, "vgs": 0.9, "vds": 0.5, "vsb": 0.25, axis: value}
    refused(lambda: device.at("gm_gds", point.pop("length"), **point), f"gm_gds of {NAME}: {text}")


def test_just_inside_each_edge(device):
    for point in [(0.15, 0.0, 0.025, 0.0), (2.0, 1.8, 1.8, 0.5), (0.15 + 1e-12, 1.8 - 1e-12, 0.025, 0.5)]:
        value = device.at("id_w", point[0], vgs=point[1], vds=point[2], vsb=point[3])
        assert value == pytest.approx(device_point(*point)["id_w"], rel=1e-9)
    print("the edges themselves are inside the grid")


def test_close_values_are_told_apart():
    message = refused(lambda: lookup.Device.from_arrays(*gmid_table()).at("id_w", 1.0, vgs=1.8000001, vds=0.5),
                      "vgs = 1.8000001 V is above the grid's highest 1.8 V")
    assert "1.8 V is above" not in message


def peaks_at(arrays, vds_index, vsb_index):
    ratio = arrays["gm_w"][:, :, vds_index, vsb_index] / arrays["id_w"][:, :, vds_index, vsb_index]
    return ratio.max(axis=1), np.array([row[np.argmax(row):].min() for row in ratio])


@pytest.mark.parametrize("flip", [False, True])
def test_gm_id_past_the_peak_names_the_binding_length(flip):
    header, arrays = gmid_table()
    if flip:
        for name in store.QUANTITIES:
            arrays[name] = arrays[name][::-1].copy()
    device = lookup.Device.from_arrays(header, arrays)
    peaks, floors = peaks_at(arrays, 3, 0)
    assert peaks[0] != peaks[1]
    target = 0.5 * (peaks[0] + peaks[1])
    binding = int(np.argmin(peaks[:2]))
    print(f"peaks {peaks[0]:.6f} and {peaks[1]:.6f} S/A at L 0.15 and 0.5 um; asking {target:.6f}")
    shown, edge = lookup._pair(target, peaks[binding])
    refused(lambda: device.at("gm_gds", 0.3, gm_id=target, vds=VDS[3], vsb=0.0),
            f"gm_gds of {NAME}: gm_id = {shown} S/A is above the grid's greatest {edge} S/A",
            f"at length = {LENGTHS[binding]:g} um, vds = 0.1 V, vsb = 0 V")
    # Just under the lesser peak the lookup works
    assert device.at("vgs", 0.3, gm_id=peaks[binding] * (1 - 1e-6), vds=VDS[3], vsb=0.0) > 0


@pytest.mark.parametrize("flip", [False, True])
def test_gm_id_below_the_least_names_the_binding_length(flip):
    header, arrays = gmid_table()
    if flip:
        for name in store.QUANTITIES:
            arrays[name] = arrays[name][::-1].copy()
    device = lookup.Device.from_arrays(header, arrays)
    peaks, floors = peaks_at(arrays, 3, 0)
    assert floors[2] != floors[3]
    target = 0.5 * (floors[2] + floors[3])
    binding = 2 + int(np.argmax(floors[2:]))
    print(f"least gm/ID {floors[2]:.6f} and {floors[3]:.6f} S/A at L 1 and 2 um; asking {target:.6f}")
    shown, edge = lookup._pair(target, floors[binding])
    refused(lambda: device.at("id_w", 1.5, gm_id=target, vds=VDS[3], vsb=0.0),
            f"id_w of {NAME}: gm_id = {shown} S/A is below the grid's least {edge} S/A",
            f"at length = {LENGTHS[binding]:g} um")
    assert device.at("vgs", 1.5, gm_id=floors[binding] * (1 + 1e-6), vds=VDS[3], vsb=0.0) < 1.8 + 1e-12


def test_gm_id_above_every_peak(device):
    refused(lambda: device.at("vgs", 0.5, gm_id=40.0, vds=0.5, vsb=0.0),
            f"vgs of {NAME}: gm_id = 40 S/A is above the grid's greatest", "at length = 0.5 um, vds = 0.5 V, vsb = 0 V")


# Bad requests

def test_unknown_quantity(device):
    refused(lambda: device.at("gm_ratio", 1.0, vgs=0.9, vds=0.5), f"{NAME}: unknown quantity 'gm_ratio'", "gm_gds")


def test_both_or_neither_bias(device):
    refused(lambda: device.at("gm_gds", 1.0, vgs=0.9, gm_id=10.0, vds=0.5), "exactly one of vgs and gm_id, not both")
    refused(lambda: device.at("gm_gds", 1.0, vds=0.5), "exactly one of vgs and gm_id, not neither")


def test_no_vds(device):
    refused(lambda: device.at("gm_gds", 1.0, vgs=0.9), f"gm_gds of {NAME}: no vds given")


@pytest.mark.parametrize("axis", ["length", "vgs", "gm_id", "vds", "vsb"])
def test_nan_inputs(device, axis):
    point = {"length": 1.0, "vds": 0.5, "vsb": 0.0}
    point["gm_id" if axis == "gm_id" else "vgs"] = 10.0 if axis == "gm_id" else 0.9
    point[axis] = float("nan")
    refused(lambda: device.at("ft", point.pop("length"), **point), f"ft of {NAME}: {axis} is NaN")


def test_text_input(device):
    refused(lambda: device.at("ft", 1.0, vgs="0.9 V", vds=0.5), "vgs = '0.9 V' is not a number")


def test_infinite_result():
    header, arrays = gmid_table()
    arrays["gds_w"][1, 90, 4, 0] = 0.0
    device = lookup.Device.from_arrays(header, arrays)
    refused(lambda: device.at("gm_gds", 0.5, vgs=0.9, vds=VDS[4]), f"gm_gds of {NAME} is not finite at length = 0.5 um")


# Tables on disk

def saved(tmp_path):
    folder = tmp_path / "tables" / KIT
    store.save(folder, f"{MODEL}_tt", *gmid_table())
    return folder


def test_round_trip_through_disk(tmp_path):
    folder = saved(tmp_path)
    store.save(folder, f"{MODEL}_tt_noise", *noise_table())
    device = lookup.Device(KIT, MODEL, "tt", build=tmp_path)
    memory = lookup.Device.from_arrays(*gmid_table(), noise=noise_table())
    for name in ["id_w", "gm_gds", "ft", "vgs"]:
        assert device.at(name, 0.7, vgs=0.83, vds=0.45, vsb=0.1) == memory.at(name, 0.7, vgs=0.83, vds=0.45, vsb=0.1)
    assert device.at("gamma", 0.7, gm_id=12.0) == memory.at("gamma", 0.7, gm_id=12.0)
    print("a table read back from disk gives the same values as the one in memory")


def test_missing_table(tmp_path):
    with pytest.raises(store.TableError) as caught:
        lookup.Device(KIT, MODEL, "tt", build=tmp_path)
    print(caught.value)
    assert f"{MODEL}_tt.json: no such table header" in str(caught.value)


def test_missing_table_data(tmp_path):
    folder = saved(tmp_path)
    (folder / f"{MODEL}_tt.npz").unlink()
    with pytest.raises(store.TableError) as caught:
        lookup.Device(KIT, MODEL, "tt", build=tmp_path)
    print(caught.value)
    assert f"{MODEL}_tt.npz: no such table" in str(caught.value)


def test_garbled_header(tmp_path):
    folder = saved(tmp_path)
    (folder / f"{MODEL}_tt.json").write_text('{"kind": "gmid", "grid": ')
    with pytest.raises(store.TableError) as caught:
        lookup.Device(KIT, MODEL, "tt", build=tmp_path)
    print(caught.value)
    assert f"{MODEL}_tt.json: garbled table header" in str(caught.value)


def test_point_missing(tmp_path):
    header, arrays = gmid_table()
    arrays["id_w"] = arrays["id_w"].ravel()[:-1]
    folder = tmp_path / "tables" / KIT
    store.save(folder, f"{MODEL}_tt", header, arrays)
    with pytest.raises(store.TableError) as caught:
        lookup.Device(KIT, MODEL, "tt", build=tmp_path)
    print(caught.value)
    total = 4 * 181 * 30 * 3
    assert f"{MODEL}_tt.npz: id_w holds {total - 1} points, the grid {total} (4, 181, 30, 3)" in str(caught.value)


def test_table_of_another_model(tmp_path):
    folder = saved(tmp_path)
    other = "sky130_fd_pr__pfet_01v8"
    for suffix in (".npz", ".json"):
        (folder / f"{MODEL}_tt{suffix}").rename(folder / f"{other}_tt{suffix}")
    with pytest.raises(lookup.LookupError) as caught:
        lookup.Device(KIT, other, "tt", build=tmp_path)
    print(caught.value)
    assert f"{other}_tt.json: holds {MODEL} at tt, not {other} at tt" in str(caught.value)


# Noise

def test_noise_inside(device):
    for length, gm_id in [(0.15, 20.0), (0.35, 10.0), (0.6, 7.5), (1.73, 15.25), (2.0, 5.0)]:
        assert device.at("gamma", length, gm_id=gm_id) == pytest.approx(gamma_closed(length, gm_id), rel=1e-12)
        assert device.at("flicker", length, gm_id=gm_id) == pytest.approx(flicker_closed(length, gm_id), rel=1e-12)
    print("gamma and B come back exactly where they are linear in gm/ID and L")


def test_noise_by_vgs(device):
    header, arrays = noise_table()
    vgs = 0.3 * arrays["vgs"][1, 2] + 0.7 * arrays["vgs"][1, 3]
    expected = 0.3 * arrays["gamma"][1, 2] + 0.7 * arrays["gamma"][1, 3]
    assert device.at("gamma", 0.35, vgs=vgs) == pytest.approx(expected, rel=1e-12)
    print(f"gamma at VGS {vgs:.4f} V, L 0.35 um: {expected:.4f}")


@pytest.mark.parametrize("length, gm_id, text", [
    (0.149, 10.0, "gamma of {name}: length = 0.149 um is below the noise table's lowest 0.15 um"),
    (2.001, 10.0, "gamma of {name}: length = 2.001 um is above the noise table's highest 2 um"),
])
def test_noise_past_length(device, length, gm_id, text):
    refused(lambda: device.at("gamma", length, gm_id=gm_id), text.format(name=NAME))


@pytest.mark.parametrize("flip", [False, True])
def test_noise_gm_id_past_either_end(flip):
    header, arrays = noise_table()
    if flip:
        for name in ["vgs", "gm_id", "id_w", "gamma", "flicker"]:
            arrays[name] = arrays[name][::-1].copy()
    device = lookup.Device.from_arrays(*gmid_table(), noise=(header, arrays))
    greatest = arrays["gm_id"][:2, 0]
    least = arrays["gm_id"][:2, -1]
    assert greatest[0] != greatest[1] and least[0] != least[1]
    binding = int(np.argmin(greatest))
    shown, edge = lookup._pair(greatest.mean(), greatest[binding])
    refused(lambda: device.at("flicker", 0.2, gm_id=greatest.mean()),
            f"flicker of {NAME}: gm_id = {shown} S/A is above the noise table's greatest {edge} S/A",
            f"at length = {NOISE_LENGTHS[binding]:g} um")
    binding = int(np.argmax(least))
    shown, edge = lookup._pair(least.mean(), least[binding])
    refused(lambda: device.at("flicker", 0.2, gm_id=least.mean()),
            f"flicker of {NAME}: gm_id = {shown} S/A is below the noise table's least {edge} S/A",
            f"at length = {NOISE_LENGTHS[binding]:g} um")
    # Both edges themselves are inside
    assert device.at("flicker", 0.2, gm_id=greatest.min()) > 0
    assert device.at("flicker", 0.2, gm_id=least.max()) > 0


def test_noise_vgs_past_the_end(device):
    refused(lambda: device.at("gamma", 1.0, vgs=0.4),
            f"gamma of {NAME}: vgs = 0.4 V is below the noise table's least 0.52 V at length = 1 um")


def test_no_noise_table():
    device = lookup.Device.from_arrays(*gmid_table())
    refused(lambda: device.at("gamma", 1.0, gm_id=10.0), f"{NAME}: no noise table was given")


def test_noise_table_missing_on_disk(tmp_path):
    saved(tmp_path)
    device = lookup.Device(KIT, MODEL, "tt", build=tmp_path)
    assert device.at("id_w", 1.0, vgs=0.9, vds=0.5) > 0
    with pytest.raises(store.TableError) as caught:
        device.at("gamma", 1.0, gm_id=10.0)
    print(caught.value)
    assert f"{MODEL}_tt_noise.json: no such table header" in str(caught.value)


def short_array(header, arrays):
    arrays["gamma"] = arrays["gamma"][:, :-1]
    return "gamma holds 28 points, the grid 32 (4, 8)"


def missing_array(header, arrays):
    del arrays["flicker"]
    return "no flicker"


def not_finite(header, arrays):
    arrays["flicker"][2, 3] = np.nan
    return "flicker is not finite and positive at L = 1 um, bias point 4"


def gm_id_rising(header, arrays):
    arrays["gm_id"][1, 4] = arrays["gm_id"][1, 3] + 1
    return "gm/ID does not fall from bias point 4 to 5 at L = 0.35 um"


def vgs_falling(header, arrays):
    arrays["vgs"][0, 5] = arrays["vgs"][0, 4] - 0.01
    return "VGS does not rise along the bias points"


def lengths_falling(header, arrays):
    header["grid"]["length"] = [0.15, 1.0, 0.35, 2.0]
    arrays["length"] = np.array(header["grid"]["length"])
    return "the lengths do not rise"


def other_length_axis(header, arrays):
    arrays["length"] = np.array([0.15, 0.35, 1.0, 3.0])
    return "the length axis differs from the header's grid"


def other_model(header, arrays):
    header["model"] = "sky130_fd_pr__pfet_01v8"
    return f"holds sky130_fd_pr__pfet_01v8 at tt, not {NAME}"


def other_kind(header, arrays):
    header["kind"] = "gmid"
    return "a gmid table, not a noise table"


@pytest.mark.parametrize("garble", [short_array, missing_array, not_finite, gm_id_rising, vgs_falling,
                                    lengths_falling, other_length_axis, other_model, other_kind])
def test_garbled_noise_table(garble):
    header, arrays = noise_table()
    text = garble(header, arrays)
    refused(lambda: lookup.Device.from_arrays(*gmid_table(), noise=(header, arrays)), f"in-memory noise table: {text}")


def test_garbled_noise_table_on_disk(tmp_path):
    folder = saved(tmp_path)
    header, arrays = noise_table()
    text = short_array(header, arrays)
    store.save(folder, f"{MODEL}_tt_noise", header, arrays)
    device = lookup.Device(KIT, MODEL, "tt", build=tmp_path)
    refused(lambda: device.at("flicker", 1.0, gm_id=10.0), f"{MODEL}_tt_noise.npz: {text}")
    (folder / f"{MODEL}_tt_noise.json").write_text(json.dumps(header)[:-5])
    with pytest.raises(store.TableError) as caught:
        lookup.Device(KIT, MODEL, "tt", build=tmp_path).at("flicker", 1.0, gm_id=10.0)
    print(caught.value)
    assert f"{MODEL}_tt_noise.json: garbled table header" in str(caught.value)


# Finger width

def test_finger_inside_the_range(device):
    header, arrays = gmid_table()
    header = dict(header, finger_range_um=[4.5, 6.0])
    ranged = lookup.Device.from_arrays(header, arrays)
    assert ranged.check_finger(4.5) == 4.5
    assert ranged.check_finger(6.0) == 6.0
    for width in (4.49, 6.01):
        with pytest.raises(lookup.LookupError, match=f"a finger of {width:g} um is outside the range 4.5 to 6 um"):
            ranged.check_finger(width)
    del header["finger_range_um"]
    with pytest.raises(lookup.LookupError, match="holds no finger_range_um"):
        lookup.Device.from_arrays(header, arrays).check_finger(5.0)
    print("fingers just past either end of the range are refused")


def ranged_device(finger, span, scale=1.0):
    """A device table of one finger and range whose currents are scaled, to tell tables apart."""
    header, arrays = gmid_table()
    arrays = dict(arrays, id_w=arrays["id_w"] * scale)
    return lookup.Device.from_arrays(dict(header, finger_width_um=finger, finger_range_um=span), arrays)


def test_sized_device_checks_its_finger():
    model = lookup.Model.from_devices([ranged_device(5.0, [4.5, 6.0])])
    inside = lookup.Sized(model, "pair", {"w": 54.0, "l": 1.0, "nf": 9})
    assert inside.finger == 6.0
    assert inside.total("id_w", vgs=0.8, vds=0.5) == pytest.approx(
        inside.device.at("id_w", 1.0, vgs=0.8, vds=0.5) * 54.0, rel=1e-12)
    for size, finger in (({"w": 54.09, "l": 1.0, "nf": 9}, 6.01), ({"w": 4.49, "l": 1.0, "nf": 1}, 4.49)):
        with pytest.raises(lookup.LookupError) as caught:
            lookup.Sized(model, "pair", size)
        print(caught.value)
        assert f"the pair ({size['w']:g}/1 um, {size['nf']} finger" in str(caught.value)
        assert f"a finger of {finger:g} um is outside the finger range of every table" in str(caught.value)
        assert "(4.5 to 6 um)" in str(caught.value)


def test_sized_device_takes_the_table_of_its_finger():
    # the other table's currents are twice as large, so the value shows which table was read
    kit_finger, other = ranged_device(5.0, [4.5, 6.0]), ranged_device(1.0, [0.9, 1.1], scale=2.0)
    for order in ([kit_finger, other], [other, kit_finger]):
        model = lookup.Model.from_devices(order)
        narrow = lookup.Sized(model, "mirror", {"w": 3.3, "l": 1.0, "nf": 3})
        wide = lookup.Sized(model, "mirror", {"w": 15.0, "l": 1.0, "nf": 3})
        assert narrow.device is other and wide.device is kit_finger
        assert narrow.total("id_w", vgs=0.8, vds=0.5) / 3.3 == pytest.approx(
            2 * wide.total("id_w", vgs=0.8, vds=0.5) / 15.0, rel=1e-9)
        with pytest.raises(lookup.LookupError, match=r"a finger of 1.11 um .*\(4.5 to 6 um, 0.9 to 1.1 um\)|"
                                                     r"a finger of 1.11 um .*\(0.9 to 1.1 um, 4.5 to 6 um\)"):
            lookup.Sized(model, "mirror", {"w": 1.11, "l": 1.0, "nf": 1})
    print("a 1.1 um finger reads the 1 um table and a 5 um finger the kit's, in either order; 1.11 um is refused")


def test_nearest_of_two_tables_that_hold_the_finger():
    low, high = ranged_device(4.0, [3.0, 6.0]), ranged_device(5.5, [3.0, 6.0], scale=2.0)
    for order in ([low, high], [high, low]):
        model = lookup.Model.from_devices(order)
        assert model.device(4.5) is low and model.device(5.0) is high
        # a tie goes to the narrower table's finger
        assert model.device(4.75) is low
    print("the table nearest to the finger is taken, in either order")


@pytest.mark.parametrize("size, message", [
    ({"w": 5.0, "l": 1.0, "nf": 0}, "finger count 0 is not a whole number"),
    ({"w": 5.0, "l": 1.0, "nf": 1.5}, "finger count 1.5 is not a whole number"),
    ({"w": "wide", "l": 1.0, "nf": 1}, "has no numeric w and l"),
    ({"l": 1.0, "nf": 1}, "has no numeric w and l"),
    ({"w": -5.0, "l": 1.0, "nf": 1}, "must be positive"),
    ({"w": 5.0, "l": 2.001, "nf": 1}, "L = 2.001 um is outside the table lengths"),
])
def test_sized_device_refuses_a_bad_size(size, message):
    model = lookup.Model.from_devices([ranged_device(5.0, [4.5, 6.0])])
    with pytest.raises(lookup.LookupError, match=re.escape(message)):
        lookup.Sized(model, "tail", size)
    print(f"{size} is refused: {message}")


def test_flicker_at_a_frequency_follows_the_slope(device):
    # take a bias point of the table, where the stored values are read exactly
    header, arrays = noise_table()
    length, gm_id = NOISE_LENGTHS[1], float(arrays["gm_id"][1][3])
    stored = device.at("flicker", length, gm_id=gm_id)
    slope = device.at("flicker_slope", length, gm_id=gm_id)
    assert slope == pytest.approx(slope_closed(length, gm_id), rel=1e-9)
    for frequency in (50e3, 100.0):
        hand = flicker_closed(length, gm_id) * (frequency / 1000.0) ** (1 - slope_closed(length, gm_id))
        found = device.at("flicker", length, gm_id=gm_id, frequency=frequency)
        print(f"B at {frequency:g} Hz: {found:.6g}, hand {hand:.6g}, stored {stored:.6g} at 1 kHz")
        assert found == pytest.approx(hand, rel=1e-9)
    assert device.at("flicker", length, gm_id=gm_id, frequency=1000.0) == pytest.approx(stored, rel=1e-12)


@pytest.mark.parametrize("quantity, frequency, message", [
    ("gamma", 50e3, "a frequency is only taken by flicker"),
    ("gm_w", 50e3, "a frequency is only taken by flicker"),
    ("flicker", 0.0, "is not a positive frequency"),
    ("flicker", -1.0, "is not a positive frequency"),
    ("flicker", "fast", "frequency = 'fast' is not a number"),
])
def test_flicker_frequency_refused(device, quantity, frequency, message):
    with pytest.raises(lookup.LookupError, match=re.escape(message)):
        device.at(quantity, 1.0, gm_id=10.0, vds=0.5, frequency=frequency)
    print(f"{quantity} at {frequency!r} Hz is refused: {message}")


def test_flicker_without_a_stored_frequency_fails():
    header, arrays = noise_table()
    header = dict(header, frequencies={"flicker": [10.0, 100.0, 1000.0]})
    device = lookup.Device.from_arrays(*gmid_table(), noise=(header, arrays))
    with pytest.raises(lookup.LookupError, match="names no stored flicker frequency"):
        device.at("flicker", 1.0, gm_id=10.0, frequency=50e3)
    print("a noise table without its stored flicker frequency is refused for B at another frequency")
