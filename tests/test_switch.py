# Switch tables

import math
import shutil

import numpy as np
import pytest

from conftest import ROOT, need, tables
from ken_sizer import kits, lookup, spice
from ken_sizer.tables import corners, ngspice, store, switch
from ken_sizer.tables.store import TableError

DESIGN = ROOT / "designs" / "chopamp.toml"


def typical(kit_name):
    return next(corner for corner in corners.corners(DESIGN, kit_name, ROOT) if corner["name"] == "tt")


# In-memory tables

WIDTHS = [0.5, 1.0, 2.0]
NODES = [0.0, 0.4, 0.8, 1.2]


def small_table():
    """Three widths and four nodes, the conductance least at mid-supply."""
    width = np.array(WIDTHS)[:, None]
    node = np.array(NODES)
    header = {"kind": "switch", "model": "model", "corner": "tt",
              "grid": {"width": list(WIDTHS), "node": list(NODES), "length": 0.15}}
    arrays = {"width": np.array(WIDTHS), "node": np.array(NODES),
              "g_on": width * (1e-4 + 1e-4 * (node - 0.6) ** 2), "cgg": width * (1e-15 + 0 * node),
              "c_drain_w": 1e-15 / (1 + node)}
    return header, arrays


def refused(header, arrays, expected):
    with pytest.raises(TableError) as error:
        switch.check(header, arrays, "here")
    print(f"refused, as expected: {error.value}")
    assert str(error.value) == f"here: {expected}"


def test_check_accepts_a_good_table():
    header, arrays = small_table()
    switch.check(header, arrays, "here")

    # take both limits exactly
    arrays["g_on"][1, 2] = 0.0
    arrays["c_drain_w"][3] = 1e-21
    print("a table of 3 widths by 4 nodes passes, with g_on = 0 S at one point and c_drain_w = 1e-21 F/um at another")
    switch.check(header, arrays, "here")


def test_check_refuses_nan_in_g_on():
    header, arrays = small_table()
    arrays["g_on"][2, 1] = np.nan
    refused(header, arrays, "g_on is not finite at width 2 um, node 0.4 V")


def test_check_refuses_nan_in_c_drain_w():
    header, arrays = small_table()
    arrays["c_drain_w"][3] = np.nan
    refused(header, arrays, "c_drain_w is not finite at node 1.2 V")


def test_check_refuses_negative_g_on():
    header, arrays = small_table()
    arrays["g_on"][1, 2] = -1e-15
    refused(header, arrays, "g_on is negative at width 1 um, node 0.8 V")


def test_check_refuses_zero_c_drain_w():
    header, arrays = small_table()
    arrays["c_drain_w"][2] = 0.0
    refused(header, arrays, "c_drain_w is not positive at node 0.8 V")


def test_check_refuses_negative_cgg():
    header, arrays = small_table()
    arrays["cgg"][0, 3] = -1e-16
    with pytest.raises(TableError) as error:
        switch.check(header, arrays, "here")
    print(f"refused: {error.value}")
    assert "cgg" in str(error.value) and "width 0.5 um" in str(error.value) and "node 1.2 V" in str(error.value)


def test_check_refuses_g_on_one_node_short():
    header, arrays = small_table()
    arrays["g_on"] = arrays["g_on"][:, :-1]
    refused(header, arrays, "g_on holds 9 points, the grid 12 (3, 4)")


def test_check_refuses_header_without_grid():
    header, arrays = small_table()
    del header["grid"]
    refused(header, arrays, "the header's grid must list width and node, not None")


@pytest.mark.parametrize("axis", ["width", "node"])
def test_check_refuses_axis_off_the_grid(axis):
    header, arrays = small_table()
    arrays[axis] = arrays[axis].copy()
    arrays[axis][2] += 0.01
    refused(header, arrays, f"the {axis} axis differs from the header's grid")


@pytest.mark.parametrize("quantity", list(switch.QUANTITIES))
def test_check_refuses_missing_quantity(quantity):
    header, arrays = small_table()
    del arrays[quantity]
    refused(header, arrays, f"no {quantity}")


# Run folders

RUN_KIT = "sg13g2"


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """The SG13G2 switch deck at tt, run once; tests break copies of its raw files."""
    need("ngspice")
    kit = kits.load(RUN_KIT)
    models = corners.devices(DESIGN, RUN_KIT)
    corner = typical(RUN_KIT)
    folder = tmp_path_factory.mktemp(f"switch_{RUN_KIT}")
    print(f"running the {RUN_KIT} switch deck at tt in {folder}", flush=True)
    ngspice.run(folder, switch.deck(kit, models, corner), kit.spiceinit())
    return folder, kit, models, corner


def collect(folder, run):
    _, kit, models, corner = run
    return switch.collect(folder, kit, models, corner)


def rename(path, old, new, count):
    """Rename a vector in every plot header of a raw file; the names are the same length, so the data stays put."""
    assert len(old) == len(new)
    data = path.read_bytes()
    assert data.count(old.encode()) == count, f"{path.name} names {old} other than once per plot"
    path.write_bytes(data.replace(old.encode(), new.encode()))


def test_collect_reads_the_run_as_stored(run):
    found = collect(run[0], run)
    stored_folder = tables() / "tables" / RUN_KIT
    for stem, header, arrays in found:
        _, stored = store.load(stored_folder, stem, "switch")
        for name in switch.QUANTITIES:
            difference = np.max(np.abs(arrays[name] / stored[name] - 1))
            print(f"{stem} {name}: largest difference to the stored table {difference:.2e}")
            assert difference <= 1e-6
    assert [stem for stem, _, _ in found] == ["sg13_lv_nmos_tt_switch", "sg13_lv_pmos_tt_switch"]


def test_collect_without_switch_raw_fails(run, tmp_path):
    shutil.copy(run[0] / "drain.raw", tmp_path)
    print(f"collecting {tmp_path}, which holds drain.raw alone")
    with pytest.raises(TableError, match=f"ngspice wrote no switch.raw in {tmp_path}"):
        collect(tmp_path, run)


def test_collect_with_ac_run_short_fails(run, tmp_path):
    shutil.copy(run[0] / "switch.raw", tmp_path)
    data = (run[0] / "drain.raw").read_bytes()
    (tmp_path / "drain.raw").write_bytes(data[:data.rfind(b"Title:")])
    nodes = len(switch.node_axis(run[3]["vdd"]))
    print(f"collecting {tmp_path}, whose drain.raw lost its last of {nodes} ac runs")
    with pytest.raises(TableError, match=f"{tmp_path}: {nodes - 1} ac runs in drain.raw, the grid needs {nodes}"):
        collect(tmp_path, run)


def test_collect_without_a_sweep_vector_fails(run, tmp_path):
    shutil.copy(run[0] / "drain.raw", tmp_path)
    shutil.copy(run[0] / "switch.raw", tmp_path)
    rename(tmp_path / "switch.raw", "@n.xsp3.nsg13_lv_pmos[ids]", "@n.xsp3.nsg13_lv_pmos[idz]", 1)
    print(f"collecting {tmp_path}, whose switch.raw lost the current of the fourth PMOS")
    with pytest.raises(TableError, match=f"{tmp_path}: switch.raw has no @n.xsp3.nsg13_lv_pmos\\[ids\\]"):
        collect(tmp_path, run)


def test_collect_without_a_drain_current_fails(run, tmp_path):
    shutil.copy(run[0] / "drain.raw", tmp_path)
    shutil.copy(run[0] / "switch.raw", tmp_path)
    nodes = len(switch.node_axis(run[3]["vdd"]))
    rename(tmp_path / "drain.raw", "i(vcp)", "i(vcq)", nodes)
    print(f"collecting {tmp_path}, whose drain.raw lost the current of the open PMOS")
    with pytest.raises(TableError, match=f"{tmp_path}: drain.raw has no i\\(vcp\\)"):
        collect(tmp_path, run)


# Lookups in the project's tables

LOOKUP_KIT = "sky130"


@pytest.fixture(scope="module")
def switches():
    return lookup.Switch(LOOKUP_KIT, corners.devices(DESIGN, LOOKUP_KIT), "tt", tables())


def test_width_off_the_table_fails(switches):
    shown = "0.42, 0.5, 0.75, 1, 1.5, 2, 3, 4"
    for call, expected in ((lambda: switches.resistance(0.6, 1.0, 0.5), "g_on of the nmos switch at tt: width 0.6 um"),
                           (lambda: switches.resistance(1.0, 0.6, 0.5), "g_on of the pmos switch at tt: width 0.6 um"),
                           (lambda: switches.capacitance(1.0, 2.5, 0.5), "cgg of the pmos switch at tt: width 2.5 um")):
        with pytest.raises(lookup.LookupError) as error:
            call()
        print(f"refused, as expected: {error.value}")
        assert str(error.value) == f"{expected} is not one of the table's widths ({shown} um)"


@pytest.mark.parametrize("node", [1.621, -0.001])
def test_node_outside_the_supply_fails(switches, node):
    for edge in (0.0, 1.62):
        switches.resistance(1.0, 1.0, edge)
        switches.drain_capacitance("pmos", 320, edge)
    print(f"nodes 0 and 1.62 V pass; node {node:g} V must not")
    expected = f"node {node:g} V is outside the table's 0 to 1.62 V"
    with pytest.raises(lookup.LookupError, match=f"g_on of the nmos switch at tt: {expected}"):
        switches.resistance(1.0, 1.0, node)
    with pytest.raises(lookup.LookupError, match=f"c_drain_w of the pmos switch at tt: {expected}"):
        switches.drain_capacitance("pmos", 320, node)


def test_resistance_by_hand(switches):
    models = corners.devices(DESIGN, LOOKUP_KIT)
    folder = tables() / "tables" / LOOKUP_KIT
    conductance = {}
    for kind in ("nmos", "pmos"):
        _, arrays = store.load(folder, f"{models[kind]}_tt_switch", "switch")
        row = list(arrays["width"]).index(1.0)
        conductance[kind] = arrays["g_on"][row]
        node = arrays["node"]
    low = int(np.nonzero(np.isclose(node, 0.48))[0][0])

    # on the grid, then 30 % of the way to the next node
    for level, share in ((0.48, 0.0), (0.486, 0.3)):
        total = sum(values[low] + share * (values[low + 1] - values[low]) for values in conductance.values())
        table = switches.resistance(1.0, 1.0, level)
        print(f"1 um gate at {level:g} V: {1 / total:.3f} ohm by hand, {table:.3f} ohm from Switch.resistance")
        assert table == pytest.approx(1 / total, rel=1e-12)


def test_missing_switch_table_fails(tmp_path):
    models = corners.devices(DESIGN, LOOKUP_KIT)
    source = tables() / "tables" / LOOKUP_KIT
    folder = tmp_path / "tables" / LOOKUP_KIT
    folder.mkdir(parents=True)
    for suffix in (".json", ".npz"):
        shutil.copy(source / f"{models['nmos']}_tt_switch{suffix}", folder)
    with pytest.raises(TableError) as error:
        lookup.Switch(LOOKUP_KIT, models, "tt", tmp_path)
    print(f"without the PMOS table: {error.value}")
    assert str(error.value).startswith(f"{folder / models['pmos']}_tt_switch.json: no such table header")

    # header without its table
    shutil.copy(source / f"{models['pmos']}_tt_switch.json", folder)
    with pytest.raises(TableError) as error:
        lookup.Switch(LOOKUP_KIT, models, "tt", tmp_path)
    print(f"without the PMOS arrays: {error.value}")
    assert str(error.value).startswith(f"{folder / models['pmos']}_tt_switch.npz: no such table")


def test_unknown_kit_fails():
    with pytest.raises(kits.KitError) as error:
        lookup.Switch("nokit", corners.devices(DESIGN, LOOKUP_KIT), "tt", tables())
    print(f"kit nokit: {error.value}")
    assert "nokit" in str(error.value)


@pytest.mark.parametrize("width", [0.0, -320.0, math.nan])
def test_drain_capacitance_of_no_device_fails(switches, width):
    print(f"drain capacitance of a {width:g} um PMOS must fail")
    with pytest.raises(lookup.LookupError, match=f"width {width:g} um"):
        switches.drain_capacitance("pmos", width, 1.0)


# Against a direct operating point

# per kit: the gate's node, the pair (W, L, fingers), its source, drain and gate, and the drain
# capacitance names of the kit's model as probed inside its subcircuit
DIRECT = {
    "sky130": {"node": 0.486, "pair": (320.0, 0.75, 64), "source": 1.3, "drain": 0.73, "gate": 0.45,
               "probe": "@m.x{name}.m{model}[{quantity}]", "drain_names": ("capbd", "cgdo", "cdd")},
    "sg13g2": {"node": 0.324, "pair": (128.0, 1.0, 64), "source": 0.8, "drain": 0.4, "gate": 0.45,
               "probe": "@n.x{name}.n{model}[{quantity}]", "drain_names": ("cjd", "cgdol", "cdd")},
}
RESISTANCE_TOLERANCE = 0.02
DRAIN_TOLERANCE = 0.10


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    """A closed 1 um gate with 1 mV across it and the pair in saturation, one run per kit at tt."""
    need("ngspice")
    found = {}
    for kit_name, case in DIRECT.items():
        kit = kits.load(kit_name)
        models = corners.devices(DESIGN, kit_name)
        corner = typical(kit_name)
        pmos = models["pmos"]
        lines = [f"* switch and pair drain, {kit_name} tt", kit.corner_lib(corner["process"]),
                 f".temp {corner['temp']:g}", f"vhigh high 0 {corner['vdd']:g}",
                 f"vnode a 0 {case['node']:g}", "vacross b a 1m",
                 kit.instance("tn", "b", "high", "a", "0", models["nmos"], 1.0, kit.SWITCH_LENGTH),
                 kit.instance("tp", "b", "0", "a", "high", pmos, 1.0, kit.SWITCH_LENGTH),
                 f"vs s 0 {case['source']:g}", f"vd d 0 {case['drain']:g}", f"vg g 0 {case['gate']:g}",
                 kit.instance("pair", "d", "g", "s", "s", pmos, *case["pair"]),
                 ".control", "op", "let ron = 1m / abs(i(vacross))", "print ron",
                 f"let vdsat = abs({kit.op_vector('pair', pmos, 'vdsat')})", "print vdsat",
                 f"let current = abs({kit.op_vector('pair', pmos, 'id')})", "print current"]
        for name in case["drain_names"]:
            lines += [f"let pair_{name} = {case['probe'].format(name='pair', model=pmos, quantity=name)}",
                      f"print pair_{name}"]
        lines += [".endc", ".end", ""]
        print(f"running the {kit_name} switch and pair at tt", flush=True)
        found[kit_name] = spice.run("\n".join(lines), kit.spiceinit(), tmp_path_factory.mktemp(f"direct_{kit_name}"))
        found[kit_name]["vdd"] = corner["vdd"]
    return found


@pytest.mark.parametrize("kit_name", list(DIRECT))
def test_resistance_against_direct_op(direct, kit_name):
    case, values = DIRECT[kit_name], direct[kit_name]
    switches = lookup.Switch(kit_name, corners.devices(DESIGN, kit_name), "tt", tables())
    table = switches.resistance(1.0, 1.0, case["node"])
    error = table / values["ron"] - 1
    print(f"{kit_name} 1 um / 1 um gate at {case['node']:g} V: {values['ron']:.1f} ohm direct, "
          f"{table:.1f} ohm from the table ({error:+.2%})")
    assert abs(error) <= RESISTANCE_TOLERANCE


@pytest.mark.parametrize("kit_name", list(DIRECT))
def test_pair_drain_capacitance_against_direct_op(direct, kit_name):
    case, values = DIRECT[kit_name], direct[kit_name]
    width, length, fingers = case["pair"]
    vsd = case["source"] - case["drain"]
    print(f"{kit_name} pair {width:g} um / {length:g} um, {fingers} fingers: VSD {vsd:.2f} V, "
          f"VDSsat {values['vdsat']:.3f} V, ID {values['current'] * 1e6:.2f} uA")
    assert values["vdsat"] < vsd, "the pair is not in saturation"

    # sum junction, overlap and intrinsic drain parts
    parts = {name: values[f"pair_{name}"] for name in case["drain_names"]}
    measured = sum(parts.values())
    switches = lookup.Switch(kit_name, corners.devices(DESIGN, kit_name), "tt", tables())
    level = values["vdd"] - vsd
    table = switches.drain_capacitance("pmos", width, level)
    error = table / measured - 1
    shown = " + ".join(f"{name} {value * 1e15:.2f}" for name, value in parts.items())
    print(f"{kit_name} pair drain: {shown} = {measured * 1e15:.2f} fF direct, {table * 1e15:.2f} fF from the table "
          f"at level {level:.2f} V ({error:+.2%})")
    assert abs(error) <= DRAIN_TOLERANCE


def test_threshold_shift_reads_each_device_at_its_own_node(switches):
    # a raised NMOS threshold reads as a higher node, a raised PMOS threshold as a lower one
    table_n, table_p = switches.tables["nmos"], switches.tables["pmos"]
    index = list(table_n["width"]).index(1.0)
    grid = table_n["node"]
    hand = 1 / (np.interp(0.6, grid, table_n["g_on"][index]) + np.interp(0.5, grid, table_p["g_on"][index]))
    found = switches.resistance(1.0, 1.0, 0.55, 0.05, 0.05)
    print(f"1 um gate at 0.55 V with both thresholds 50 mV high: {found:.1f} ohm, by hand {hand:.1f} ohm")
    assert found == pytest.approx(hand, rel=1e-12)
    assert switches.resistance(1.0, 1.0, 0.55, 0.05, 0.0) > switches.resistance(1.0, 1.0, 0.55)
    with pytest.raises(lookup.LookupError, match="node 1.67 V is outside"):
        switches.resistance(1.0, 1.0, 1.62, 0.05, 0.0)


def test_drain_capacitance_of_another_finger_fails():
    switches = lookup.Switch(LOOKUP_KIT, corners.devices(DESIGN, LOOKUP_KIT), "tt", tables())
    assert switches.drain_capacitance("pmos", 320, 1.0, 5.0) == switches.drain_capacitance("pmos", 320, 1.0)
    for finger in (4.99, 1.0):
        with pytest.raises(lookup.LookupError, match=f"holds it for fingers of 5 um, not {finger:g} um"):
            switches.drain_capacitance("pmos", 320, 1.0, finger)
    print("the drain capacitance per um is refused for a finger other than the tables' 5 um")
