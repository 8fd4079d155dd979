# Composite pairs

import json
import math

import pytest

from conftest import ROOT, UNIT_CASE, need
from ken_sizer import design, kits, lookup, sizing, spice
from ken_sizer.sizing import stack, steps
from ken_sizer.tables import noise, store

DESIGN = ROOT / "designs" / "chopamp.toml"
KIT = "sg13g2"
CURRENT = 3e-6

# role, and lower and upper device of one unit, of each kind, um
ROLES = {"nmos": "mirror", "pmos": "load"}
UNITS = {
    "nmos": ({"w": 2.0, "l": 8.0, "nf": 1}, {"w": 128.0, "l": 4.0, "nf": 64}),
    "pmos": ({"w": 2.0, "l": 2.0, "nf": 1}, {"w": 128.0, "l": 0.5, "nf": 64}),
}

# the NMOS composite's drain, its steps for the conductances, and the body biases it is run at, V
DRAIN = 0.5
DRAIN_STEP = 0.01
GATE_STEP = 0.001
BODIES = (0.0, 0.1)

# diodes fed by CURRENT: kind and body bias, V
DIODES = {"nmos": ("nmos", 0.0), "pmos": ("pmos", 0.0), "nmosbody": ("nmos", 0.1)}

# round small-signal figures, S
LOWER = dict(gm=10e-6, gds=2e-6)
UPPER = dict(gm=20e-6, gmb=4e-6, gds=0.1e-6)


# Tables and stacks

@pytest.fixture(scope="module")
def points():
    index = ROOT / "build" / "tables" / KIT / "index.json"
    if not index.exists():
        pytest.fail(f"{index} is missing; run make tables before the tests")
    spec = design.load(DESIGN, KIT)
    _, _, found, _ = steps.setting(spec, DESIGN, ROOT / "build", ROOT)
    print(f"read the {KIT} tables of {len(found)} corners")
    return {point.name: point for point in found}


@pytest.fixture(scope="module")
def point(points):
    return points["tt"]


def unit(point, kind, body=0.0, stacked=True):
    lower_size, upper_size = UNITS[kind]
    role = ROLES[kind]
    lower = lookup.Sized(point.models[kind], role, lower_size)
    upper = lookup.Sized(point.models[kind], f"{role}_upper", upper_size) if stacked else None
    return stack.Stack(lower, upper, body)


# Root finder

def test_root_finds_falling_functions():
    found = stack.root(lambda x: 0.3 - x, 0.0, 1.0)
    print(f"linear root {found:.9f} against 0.3")
    assert abs(found - 0.3) <= stack.TOLERANCE

    exact = math.log(5) / 5
    found = stack.root(lambda x: math.exp(-5 * x) - 0.2, 0.0, 1.0)
    print(f"exponential root {found:.9f} against {exact:.9f}")
    assert abs(found - exact) <= stack.TOLERANCE

    found = stack.root(lambda x: math.exp(-5 * x) - 0.2, 0.0, 1.0, tolerance=1e-10)
    assert abs(found - exact) <= 1e-10

    # flat roots, where false position alone keeps moving one end only
    for exact in (0.4, 0.7):
        found = stack.root(lambda x: (exact - x) ** 3, 0.0, 1.0)
        print(f"flat root {found:.9f} against {exact}")
        assert abs(found - exact) <= stack.TOLERANCE


def test_root_refuses_a_function_without_sign_change():
    assert stack.root(lambda x: 1 + x, 0.0, 1.0) is None
    assert stack.root(lambda x: -1 - x, 0.0, 1.0) is None
    assert stack.root(lambda x: x - 0.5, 0.0, 1.0) is None
    print("no root where the function keeps its sign or rises")


def test_root_bisects_past_infinities():
    calls = []

    def excess(x):
        calls.append(x)
        if x < 0.2:
            return math.inf
        if x > 0.7:
            return -math.inf
        return math.log(0.45 / x)

    found = stack.root(excess, 0.0, 1.0)
    print(f"root {found:.9f} against 0.45 after {len(calls)} evaluations")
    assert abs(found - 0.45) <= stack.TOLERANCE
    assert len(calls) < 60


# Small-signal figures

def nodal(lower, upper, lower_gate, upper_gate, drain):
    """Drain current for small voltages at each gate and the drain, by KCL at the node between the devices.

    gm_l vgl + gds_l vx = gm_u (vgu - vx) - gmb_u vx + gds_u (vd - vx)
    """
    node = (upper["gm"] * upper_gate + upper["gds"] * drain - lower["gm"] * lower_gate) \
        / (lower["gds"] + upper["gm"] + upper["gmb"] + upper["gds"])
    return lower["gm"] * lower_gate + lower["gds"] * node


def figures(lower, upper):
    return stack.small_signal(lower["gm"], lower["gds"], upper["gm"], upper["gmb"], upper["gds"])


def close(value, expected, tolerance=1e-9):
    return abs(value - expected) <= tolerance * abs(expected)


def test_small_signal_by_hand():
    gm, gds, weights = figures(LOWER, UPPER)

    # 1/gds = 1/gds_u + 1/gds_l + (gm_u + gmb_u)/(gds_u gds_l) = 1e7 + 5e5 + 1.2e8 ohm
    resistance = 1 / 0.1e-6 + 1 / 2e-6 + (20e-6 + 4e-6) / (0.1e-6 * 2e-6)
    assert resistance == pytest.approx(1.305e8)
    print(f"gds {gds:.6e} S against {1 / resistance:.6e} S by hand")
    assert close(gds, 1 / resistance)

    # gm = gm_l + gds_l (gm_u - gm_l) / (gds_l + gm_u + gmb_u + gds_u)
    hand = 10e-6 + 2e-6 * (20e-6 - 10e-6) / 26.1e-6
    print(f"gm {gm:.9e} S against {hand:.9e} S by hand")
    assert close(gm, hand)
    assert close(gm, 10.766283524904e-6)
    assert close(gm, nodal(LOWER, UPPER, 1, 1, 0))
    assert close(gds, nodal(LOWER, UPPER, 0, 0, 1))

    # each gate's share of the stack's gm
    assert close(weights[0], nodal(LOWER, UPPER, 1, 0, 0) / gm)
    assert close(weights[1], nodal(LOWER, UPPER, 0, 1, 0) / gm)
    assert close(sum(weights), 1.0)


def test_small_signal_in_both_orders():
    swapped_lower = dict(gm=UPPER["gm"], gds=UPPER["gds"])
    swapped_upper = dict(gm=LOWER["gm"], gmb=UPPER["gmb"], gds=LOWER["gds"])
    gm, gds, weights = figures(LOWER, UPPER)
    gm_swapped, gds_swapped, weights_swapped = figures(swapped_lower, swapped_upper)
    print(f"gm {gm:.4e} and {gm_swapped:.4e} S, gds {gds:.4e} and {gds_swapped:.4e} S in the two orders")

    # 20u + 0.1u (10u - 20u) / 16.1u and 0.1u 2u / 16.1u
    assert close(gm_swapped, 20e-6 + 0.1e-6 * (10e-6 - 20e-6) / 16.1e-6)
    assert close(gds_swapped, 0.1e-6 * 2e-6 / 16.1e-6)
    assert close(gm_swapped, nodal(swapped_lower, swapped_upper, 1, 1, 0))
    assert close(gds_swapped, nodal(swapped_lower, swapped_upper, 0, 0, 1))
    assert close(weights_swapped[1], nodal(swapped_lower, swapped_upper, 0, 1, 0) / gm_swapped)
    assert not close(gm, gm_swapped, 0.1)
    assert not close(gds, gds_swapped, 0.1)
    assert not close(weights[0], weights_swapped[0], 0.01)


def test_small_signal_limits():
    gm_lower, gds_lower = LOWER["gm"], LOWER["gds"]

    # an ideal lower device: the upper one only passes its current
    gm, gds, weights = figures(dict(gm=gm_lower, gds=0.0), UPPER)
    assert close(gm, gm_lower) and close(weights[0], 1.0)
    assert gds == 0.0 and weights[1] == 0.0

    # an upper device of no gm: two conductances in series
    gm, gds, weights = figures(LOWER, dict(gm=0.0, gmb=0.0, gds=0.1e-6))
    assert close(gds, gds_lower * 0.1e-6 / (gds_lower + 0.1e-6))
    assert close(gm, gm_lower * 0.1e-6 / (gds_lower + 0.1e-6))
    assert weights[1] == 0.0

    # an upper device that is a wire leaves the lower device alone
    gm, gds, weights = figures(LOWER, dict(UPPER, gds=1e6))
    assert close(gm, gm_lower) and close(gds, gds_lower)
    assert abs(weights[1]) < 1e-9

    # an ideal follower holds the node at the gate, so the lower device's gds adds to its gm
    gm, gds, weights = figures(LOWER, dict(gm=1e6, gmb=0.0, gds=0.1e-6))
    assert close(gm, gm_lower + gds_lower)
    assert gds < 1e-15
    assert close(weights[1], gds_lower / (gm_lower + gds_lower))
    print("ideal lower device, series conductances, wire and follower limits hold")


# Against ngspice

def pair(module, model, kind, name, gate, drain, bulk, sizes=None):
    """Both devices of a stack from its rail to a drain, the node between them named x<name>; sizes is a
    (lower, upper) pair of sizes, one unit of the kind if not given."""
    lower_size, upper_size = sizes or UNITS[kind]
    rail = "0" if kind == "nmos" else "vdd"
    return [module.instance(f"u{name}", drain, gate, f"x{name}", bulk, model, **upper_size),
            module.instance(f"l{name}", f"x{name}", gate, rail, bulk, model, **lower_size)]


def composite_deck(module, models, corner, cases, diodes, sizes=None):
    """cases: name -> (gate, drain, body) of NMOS composites on sources; diodes: name -> (kind, body) of a
    diode on CURRENT; sizes: name -> (lower, upper) sizes of a case that is not the NMOS unit."""
    vdd = corner["vdd"]
    lines = [f"* composite pairs, {KIT} {corner['name']}", module.corner_lib(corner["process"]),
             f".temp {corner['temp']:g}", f"vdd vdd 0 {vdd:g}"]
    prints = []
    for name, (gate, drain, body) in cases.items():
        lines += [f"vg{name} g{name} 0 {gate:.9g}", f"vd{name} d{name} 0 {drain:.9g}",
                  f"vb{name} b{name} 0 {0.0 - body:g}"]
        lines += pair(module, models["nmos"], "nmos", name, f"g{name}", f"d{name}", f"b{name}",
                      (sizes or {}).get(name))
        prints.append((name, "nmos", f"abs(i(vd{name}))", f"v(g{name})"))
    for name, (kind, body) in diodes.items():
        name = f"{name}diode"
        if kind == "nmos":
            lines += [f"i{name} 0 d{name} {CURRENT:g}", f"vb{name} b{name} 0 {0.0 - body:g}"]
        else:
            lines += [f"i{name} d{name} 0 {CURRENT:g}", f"vb{name} b{name} 0 {vdd + body:g}"]
        lines += pair(module, models[kind], kind, name, f"d{name}", f"d{name}", f"b{name}")
        prints.append((name, kind, f"{CURRENT:g}", f"v(d{name})"))

    # magnitudes from each stack's rail
    lines += [".control", "set numdgt=10", "op"]
    for name, kind, current, gate in prints:
        node = f"v(x{name})"
        if kind == "pmos":
            gate, node = f"{vdd:g} - {gate}", f"{vdd:g} - {node}"
        lines += [f"let id_{name} = {current}", f"let vg_{name} = {gate}", f"let vx_{name} = {node}",
                  f"let sat_{name} = abs({module.op_vector(f'l{name}', models[kind], 'vdsat')})",
                  f"let upper_{name} = abs({module.op_vector(f'u{name}', models[kind], 'vdsat')})",
                  f"print id_{name} vg_{name} vx_{name} sat_{name} upper_{name}"]
    return "\n".join(lines + [".endc", ".end", ""])


def kit_models():
    """The kit module and the description's NMOS and PMOS models."""
    spec = design.load(DESIGN, KIT)
    return kits.load(KIT), {"nmos": spec["nmos"], "pmos": spec["pmos"]}


def case_name(body, change=""):
    return f"b{round(body * 1000)}{change}"


def stepped(name, gate, drain, body, drain_step, gate_step):
    """A composite case and a step of its drain and of its gate either side, as cases of composite_deck."""
    return {name: (gate, drain, body),
            f"{name}dlow": (gate, drain - drain_step, body), f"{name}dhigh": (gate, drain + drain_step, body),
            f"{name}glow": (gate - gate_step, drain, body), f"{name}ghigh": (gate + gate_step, drain, body)}


def conductances(values, name, drain_step, gate_step):
    """gm and gds of a stepped case from its simulated currents, S."""
    gm = (values[f"id_{name}ghigh"] - values[f"id_{name}glow"]) / (2 * gate_step)
    gds = (values[f"id_{name}dhigh"] - values[f"id_{name}dlow"]) / (2 * drain_step)
    return gm, gds


@pytest.fixture(scope="module")
def simulated(point, tmp_path_factory):
    """Model points and ngspice operating points of the NMOS composite and of the diodes."""
    need("ngspice")
    module, models = kit_models()
    diodes = {name: unit(point, kind, body).diode(CURRENT) for name, (kind, body) in DIODES.items()}
    gate = diodes["nmos"].vg

    # the NMOS composite at the diode's gate, and a step of its drain and gate either side
    cases = {}
    for body in BODIES:
        cases.update(stepped(case_name(body), gate, DRAIN, body, DRAIN_STEP, GATE_STEP))
    deck = composite_deck(module, models, point.corner, cases, DIODES)
    print(f"running {len(cases)} NMOS composites and {len(diodes)} diodes at {KIT} tt")
    values = spice.run(deck, module.spiceinit(), tmp_path_factory.mktemp("stack"))
    return dict(values=values, diodes=diodes, gate=gate)


@pytest.mark.parametrize("body", BODIES)
def test_composite_current_against_ngspice(point, simulated, body):
    values, name = simulated["values"], case_name(body)
    found = unit(point, "nmos", body).current(simulated["gate"], DRAIN)
    print(f"body {body:g} V: ID {found.current:.5e} A against {values[f'id_{name}']:.5e} A, "
          f"node {found.vx * 1e3:.2f} mV against {values[f'vx_{name}'] * 1e3:.2f} mV")
    assert close(found.current, values[f"id_{name}"], 0.03)
    assert abs(found.vx - values[f"vx_{name}"]) <= 5e-3

    # the upper device's source and body sit on the node
    gate, node = simulated["gate"], found.vx
    assert found.lower_bias == dict(vgs=gate, vds=node, vsb=body)
    assert found.upper_bias == dict(vgs=gate - node, vds=DRAIN - node, vsb=body + node)


@pytest.mark.parametrize("body", BODIES)
def test_composite_conductances_against_ngspice(point, simulated, body):
    values = simulated["values"]
    found = unit(point, "nmos", body).current(simulated["gate"], DRAIN)
    gm, gds = conductances(values, case_name(body), DRAIN_STEP, GATE_STEP)
    print(f"body {body:g} V: gds {found.gds:.4e} S against {gds:.4e} S, gm {found.gm:.4e} S against {gm:.4e} S")
    assert close(found.gds, gds, 0.10)
    assert close(found.gm, gm, 0.05)


@pytest.mark.parametrize("name", DIODES)
def test_diode_gate_against_ngspice(simulated, name):
    found, values = simulated["diodes"][name], simulated["values"]
    simulated_gate = values[f"vg_{name}diode"]
    print(f"{name} diode at {CURRENT:g} A: gate {found.vg:.5f} V against {simulated_gate:.5f} V, "
          f"node {found.vx:.5f} V against {values[f'vx_{name}diode']:.5f} V")
    assert abs(found.vg - simulated_gate) <= 5e-3
    assert found.vd == found.vg


@pytest.mark.parametrize("case", ["composite", *DIODES])
def test_lower_saturation_margin_against_ngspice(point, simulated, case):
    values = simulated["values"]
    if case == "composite":
        found, name = unit(point, "nmos").current(simulated["gate"], DRAIN), case_name(0.0)
    else:
        found, name = simulated["diodes"][case], f"{case}diode"
    margin = found.lower_vds - found.lower_vdsat
    measured = values[f"vx_{name}"] - values[f"sat_{name}"]
    print(f"{case}: lower VDS less VDSsat {margin * 1e3:.2f} mV against {measured * 1e3:.2f} mV "
          f"(VDSsat {found.lower_vdsat:.4f} V against {values[f'sat_{name}']:.4f} V)")
    assert found.lower_vds == found.vx
    assert abs(margin - measured) <= 5e-3

    # the stack's own limit: the node and the upper device's VDSsat
    limit = values[f"vx_{name}"] + values[f"upper_{name}"]
    print(f"{case}: limit {found.limit:.4f} V against {limit:.4f} V")
    assert found.limit == found.vx + found.upper_vdsat
    assert abs(found.limit - limit) <= 5e-3


def test_sigma_weighs_each_device(point):
    chosen = unit(point, "nmos")
    found = chosen.current(chosen.diode(CURRENT).vg, DRAIN)
    lower, upper = chosen.lower, chosen.upper
    table = [lower.total(name, **found.lower_bias) for name in ("gm_w", "gds_w")] \
        + [upper.total(name, **found.upper_bias) for name in ("gm_w", "gmb_w", "gds_w")]
    gm, gds, weights = stack.small_signal(*table)
    assert (found.gm, found.gds) == (gm, gds)

    # one millivolt on one device at a time
    for device, weight in zip((lower, upper), weights):
        sigma = found.sigma(lambda each, gm_id: 1e-3 if each is device else 0.0)
        print(f"{device.role}: {sigma * 1e3:.4f} mV of 1 mV reaches the stack's gate")
        assert close(sigma, abs(weight) * 1e-3)
    assert close(found.sigma(lambda each, gm_id: 1e-3), 1e-3 * math.hypot(*weights))


# The unit-built case against ngspice

CASE = UNIT_CASE

# the case's composites by their lower device's role, the corners and drains they are run at, V
CASE_STACKS = ("mirror", "second")
CASE_CORNERS = ("tt", "ff_hot")
CASE_DRAINS = (0.324, 0.08)

# The upper device of each stack keeps less than 10 mV of VDS at the low drain, so the drain steps by 1 mV
# rather than the unit's 10 mV.
CASE_DRAIN_STEP = 1e-3
CASE_GATE_STEP = 0.5e-3

# node, V, and current, gm and gds, as shares
CASE_NODE = 5e-3
CASE_CURRENT = 0.05
CASE_GM = 0.05
CASE_GDS = 0.15


def case_devices():
    return json.loads(CASE.read_text())["devices"]


def case_sizes():
    """Size of each role of the case, um."""
    return sizing.role_sizes(case_devices())


def case_stack(point, role):
    sizes, model = case_sizes(), point.models["nmos"]
    upper = f"{role}_upper"
    return stack.Stack(lookup.Sized(model, role, sizes[role]), lookup.Sized(model, upper, sizes[upper]))


def case_currents():
    """Current of each stack of the case: the reference in the ratio of the bias units, half the tail's in
    the mirror and the load's in the second stage, A."""
    sizes = case_sizes()
    unit = json.loads(CASE.read_text())["iref"] / sizes["bias"]["w"]
    return {"mirror": unit * sizes["tail"]["w"] / 2, "second": unit * sizes["load"]["w"]}


def case_name_of(role, drain):
    return f"{role}{round(drain * 1000)}"


@pytest.fixture(scope="module", params=CASE_CORNERS)
def case_simulated(request, points, tmp_path_factory):
    """Gates solved for the case's currents at each drain, and the ngspice operating points of one corner."""
    need("ngspice")
    module, models = kit_models()
    point = points[request.param]
    sizes, currents = case_sizes(), case_currents()

    # check that the case draws its stacks in the description's NMOS
    roles = [*CASE_STACKS, *(f"{role}_upper" for role in CASE_STACKS)]
    assert {device["model"] for device in case_devices() if device["role"] in roles} == {models["nmos"]}

    # solve each stack's gate, then step its drain and gate either side
    found, cases, drawn = {}, {}, {}
    for role in CASE_STACKS:
        chosen = case_stack(point, role)
        for drain in CASE_DRAINS:
            name = case_name_of(role, drain)
            found[name] = chosen.gate(currents[role], drain)
            stepped_cases = stepped(name, found[name].vg, drain, 0.0, CASE_DRAIN_STEP, CASE_GATE_STEP)
            cases.update(stepped_cases)
            drawn.update({each: (sizes[role], sizes[f"{role}_upper"]) for each in stepped_cases})

    deck = composite_deck(module, models, point.corner, cases, {}, drawn)
    print(f"running {len(cases)} composites of the case at {KIT} {point.name}")
    values = spice.run(deck, module.spiceinit(), tmp_path_factory.mktemp(f"case_{point.name}"))
    return dict(point=point, found=found, values=values)


@pytest.mark.parametrize("drain", CASE_DRAINS)
@pytest.mark.parametrize("role", CASE_STACKS)
def test_case_stack_against_ngspice(case_simulated, role, drain):
    point, values, name = case_simulated["point"], case_simulated["values"], case_name_of(role, drain)
    found = case_simulated["found"][name]
    gm, gds = conductances(values, name, CASE_DRAIN_STEP, CASE_GATE_STEP)
    where = f"{role} at {point.name}, drain {drain:g} V, gate {found.vg:.5f} V"
    print(f"{where}: node {found.vx * 1e3:.2f} mV against {values[f'vx_{name}'] * 1e3:.2f} mV, "
          f"ID {found.current:.4e} A against {values[f'id_{name}']:.4e} A")
    print(f"{where}: gm {found.gm:.4e} S against {gm:.4e} S ({found.gm / gm - 1:+.2%}), "
          f"gds {found.gds:.4e} S against {gds:.4e} S ({found.gds / gds - 1:+.2%})")

    # check that the upper device carries the current at the solved node
    upper = found.stack.upper.total("id_w", **found.upper_bias)
    print(f"{where}: upper device at {found.upper_bias['vds'] * 1e3:.2f} mV of VDS carries {upper:.4e} A")
    assert close(upper, found.current, 1e-3)

    assert abs(found.vx - values[f"vx_{name}"]) <= CASE_NODE
    assert close(found.current, values[f"id_{name}"], CASE_CURRENT)
    assert close(found.gm, gm, CASE_GM)
    assert close(found.gds, gds, CASE_GDS)


# A single device

@pytest.mark.parametrize("kind", UNITS)
@pytest.mark.parametrize("body", [0.0, 0.1])
def test_plain_stack_is_the_device(point, kind, body):
    plain = unit(point, kind, body, stacked=False)
    device = plain.lower
    gate = device.diode_vgs(CURRENT, body)
    assert plain.diode(CURRENT).vg == gate
    assert plain.gate(CURRENT, DRAIN).vg == device.vgs(CURRENT, DRAIN, body)

    found = plain.current(gate, DRAIN)
    bias = dict(vgs=gate, vds=DRAIN, vsb=body)
    assert found.current == device.total("id_w", **bias)
    assert (found.gm, found.gds) == (device.total("gm_w", **bias), device.total("gds_w", **bias))
    assert (found.vx, found.lower_vds, found.limit) == (0.0, DRAIN, device.at("vdsat", **bias))
    print(f"{kind} at body {body:g} V: the plain stack gives the device's {gate:.5f} V and {found.current:.4e} A")


# Beyond the tables

# a drain this far inside or outside a stack's least drain, V
JUST = 0.5e-3

BEYOND = {
    "diode of 10 mA": lambda chosen: chosen.diode(1e-2),
    "diode of 1 fA": lambda chosen: chosen.diode(1e-15),
    "diode of a negative current": lambda chosen: chosen.diode(-3e-6),
    "diode of NaN": lambda chosen: chosen.diode(math.nan),
    "gate for 10 mA": lambda chosen: chosen.gate(1e-2, DRAIN),
    "gate at a drain above the grid": lambda chosen: chosen.gate(CURRENT, 2.0),
    "gate at a drain below the grid": lambda chosen: chosen.gate(CURRENT, chosen.least_drain() - JUST),
    "current at a gate above the grid": lambda chosen: chosen.current(1.5, DRAIN),
    "current at a negative gate": lambda chosen: chosen.current(-0.2, DRAIN),
    "current at a drain above the grid": lambda chosen: chosen.current(0.47, 2.0),
    "current at a drain below the grid": lambda chosen: chosen.current(0.47, chosen.least_drain() - JUST),
    "current at a NaN gate": lambda chosen: chosen.current(math.nan, DRAIN),
}


@pytest.mark.parametrize("stacked", [True, False], ids=["composite", "plain"])
@pytest.mark.parametrize("what", BEYOND)
def test_beyond_the_table_raises(point, stacked, what):
    chosen = unit(point, "nmos", stacked=stacked)
    with pytest.raises(lookup.LookupError) as raised:
        found = BEYOND[what](chosen)
        print(f"{what} gave {found.vg} V and {found.current} A")
    if stacked:
        assert raised.type is stack.StackError
    print(f"{'composite' if stacked else 'plain'} {what}: {raised.value}")


def test_body_beyond_the_table_raises(point):
    body = float(point.models["nmos"].devices[0].axes["vsb"][-1]) + 0.05
    with pytest.raises(stack.StackError, match="no node"):
        unit(point, "nmos", body=body).diode(CURRENT)
    with pytest.raises(lookup.LookupError):
        unit(point, "nmos", body=body, stacked=False).diode(CURRENT)
    print(f"a body bias of {body:g} V, beyond the table, raises for both stacks")


# At the least VDS

# The case's mirror device alone, and with an equal copy of itself on top: two equal devices split a low
# drain nearly evenly, so their node stays inside the tables just above the least drain.
EDGE_STACKS = ("plain", "composite")
EDGE_GATE = 0.5


def edge_stack(point, kind):
    sizes, model = case_sizes(), point.models["nmos"]
    lower = lookup.Sized(model, "mirror", sizes["mirror"])
    upper = lookup.Sized(model, "mirror_upper", sizes["mirror"]) if kind == "composite" else None
    return stack.Stack(lower, upper)


@pytest.mark.parametrize("kind", EDGE_STACKS)
def test_drain_just_inside_the_least_vds(point, kind):
    chosen = edge_stack(point, kind)
    devices = [chosen.lower] if kind == "plain" else [chosen.lower, chosen.upper]
    step = kits.load(KIT).TABLE_VDS_STEPS[0][0]
    assert [stack.least_vds(device) for device in devices] == [step] * len(devices)
    assert chosen.least_drain() == pytest.approx(step * len(devices), abs=1e-12)

    # solve the current at a gate, then the gate for that current
    drain = chosen.least_drain() + JUST
    found = chosen.current(EDGE_GATE, drain)
    print(f"{kind} at a drain of {drain * 1e3:g} mV: {found.current:.4e} A, node {found.vx * 1e3:.3f} mV")
    assert found.lower_vds >= step
    if kind == "composite":
        assert found.upper_bias["vds"] >= step
        assert close(chosen.upper.total("id_w", **found.upper_bias), found.current, 1e-3)
    gate = chosen.gate(found.current, drain)
    print(f"{kind} at a drain of {drain * 1e3:g} mV: gate {gate.vg:.5f} V for that current against {EDGE_GATE:g} V")
    assert abs(gate.vg - EDGE_GATE) <= 1e-3


@pytest.mark.parametrize("solver", ["current", "gate"])
@pytest.mark.parametrize("kind", EDGE_STACKS)
def test_drain_just_past_the_least_vds(point, kind, solver):
    chosen = edge_stack(point, kind)
    least = chosen.least_drain()
    drain = least - JUST
    with pytest.raises(stack.StackError) as raised:
        if solver == "current":
            chosen.current(EDGE_GATE, drain)
        else:
            chosen.gate(CURRENT, drain)
    print(f"{kind} {solver} at a drain of {drain * 1e3:g} mV: {raised.value}")
    assert f"is below the {least * 1e3:.4g} mV at which" in str(raised.value)
    assert "the tables' least VDS (5 mV" in str(raised.value)


# The M6 stack at its load current needs a drain near 60 mV at tt to keep the tables' least VDS across its
# upper device, so it has no node at 30 mV or 50 mV.
NO_NODE = {
    "gate at 30 mV": ("gate", 0.03),
    "current at 30 mV": ("current", 0.03),
    "current at 50 mV": ("current", 0.05),
    "gate at 50 mV": ("gate", 0.05),
}


# Stack.gate once took the edge where the upper device reaches the tables' least VDS for a node (45.000 mV at
# a drain of 50 mV, where the upper device carried 35.3 uA against 27 uA), which the residual check now refuses.
@pytest.mark.parametrize("what", NO_NODE)
def test_stack_without_a_node_raises(point, what):
    chosen, current = case_stack(point, "second"), case_currents()["second"]
    solver, drain = NO_NODE[what]
    gate = chosen.gate(current, CASE_DRAINS[-1]).vg
    with pytest.raises(stack.StackError) as raised:
        found = chosen.current(gate, drain) if solver == "current" else chosen.gate(current, drain)
        upper = chosen.upper.total("id_w", **found.upper_bias)
        print(f"{what} gave a node at {found.vx * 1e3:.3f} mV, where the upper device carries {upper:.4e} A "
              f"against {found.current:.4e} A")
    print(f"the second stack {what}: {raised.value}")
    expected = f"no node between the devices carries {current:.4g} A" if solver == "gate" \
        else f"no node between the devices at a gate of {gate:.4g} V and a drain of {drain:.4g} V"
    assert expected in str(raised.value)


# Tables without the fine VDS points

def test_table_without_the_fine_vds_points_is_refused(tmp_path):
    model = design.load(DESIGN, KIT)["nmos"]
    header, arrays = store.load(ROOT / "build" / "tables" / KIT, f"{model}_tt", "gmid")

    # keep two lengths and one body bias to keep the copies small
    lengths = [index for index, length in enumerate(arrays["length"]) if length in (1.0, 4.0)]
    arrays = {name: values[lengths][..., :1] if values.ndim == 4 else values for name, values in arrays.items()}
    arrays["length"], arrays["vsb"] = arrays["length"][lengths], arrays["vsb"][:1]
    header = dict(header, grid=dict(header["grid"], length=arrays["length"].tolist(), vsb=arrays["vsb"].tolist()))

    # load the whole VDS axis
    store.save(tmp_path / "whole" / "tables" / KIT, f"{model}_tt", header, arrays)
    whole = lookup.Model(KIT, model, "tt", build=tmp_path / "whole")
    print(f"{len(whole.devices[0].axes['vds'])} VDS points of {model} at tt load")

    # drop the points off the former 25 mV steps
    kept = [index for index, vds in enumerate(arrays["vds"]) if vds >= 0.05 or round(vds * 1e3) % 25 == 0]
    coarse = {name: values[:, :, kept] if values.ndim == 4 else values for name, values in arrays.items()}
    coarse["vds"] = arrays["vds"][kept]
    header = dict(header, grid=dict(header["grid"], vds=coarse["vds"].tolist()))
    store.save(tmp_path / "coarse" / "tables" / KIT, f"{model}_tt", header, coarse)

    with pytest.raises(lookup.LookupError) as raised:
        lookup.Model(KIT, model, "tt", build=tmp_path / "coarse")
    print(f"{len(kept)} VDS points: {raised.value}")
    assert "no VDS points at 5, 10, 15, 20, 30, 35, 40, 45 mV of the kit's grid" in str(raised.value)
    assert f"run ken-sizer tables --kit {KIT} again" in str(raised.value)


# Noise against ngspice

# both frequencies, Hz, as the ends of one two-point sweep: the chopping frequency and 1 MHz
NOISE_FREQUENCIES = (50e3, 1e6)
NOISE_TOLERANCE = 0.15

# the plain PMOS: its size, um, its body bias and its drain below the source, V
PLAIN_PMOS = {"w": 128.0, "l": 2.0, "nf": 64}
PLAIN_BODY = 0.2
PLAIN_DRAIN = 0.3

NOISE_CASES = ("composite", "plain")


def noise_stacks(point):
    """The NMOS composite with its drain at DRAIN and the plain PMOS with its body bias, each at CURRENT."""
    plain = stack.Stack(lookup.Sized(point.models["pmos"], ROLES["pmos"], PLAIN_PMOS), None, PLAIN_BODY)
    return {"composite": unit(point, "nmos").gate(CURRENT, DRAIN), "plain": plain.gate(CURRENT, PLAIN_DRAIN)}


def noise_deck(module, models, corner, found):
    """Each stack's gate on an AC source and its drain on a 0 V meter, whose current an h source makes the output."""
    vdd = corner["vdd"]
    lines = [f"* stack noise, {KIT} tt", module.corner_lib(corner["process"]), f".temp {corner['temp']:g}",
             f"vdd vdd 0 {vdd:g}"]

    # the NMOS composite
    name = "composite"
    lines += [f"vg{name} g{name} 0 {found[name].vg:.9g} ac 1", f"vh{name} h{name} 0 {DRAIN:g}",
              f"vd{name} h{name} d{name} 0", f"h{name} o{name} 0 vd{name} 1"]
    lines += pair(module, models["nmos"], "nmos", name, f"g{name}", f"d{name}", "0")

    # the plain PMOS, its body above its source
    name = "plain"
    lines += [f"vg{name} g{name} 0 {vdd - found[name].vg:.9g} ac 1", f"vh{name} h{name} 0 {vdd - PLAIN_DRAIN:g}",
              f"vd{name} d{name} h{name} 0", f"h{name} o{name} 0 vd{name} 1", f"vb{name} b{name} 0 {vdd + PLAIN_BODY:g}",
              module.instance(f"p{name}", f"d{name}", f"g{name}", "vdd", f"b{name}", models["pmos"], **PLAIN_PMOS)]

    # one noise run per stack, as each output holds one drain current
    low, high = NOISE_FREQUENCIES
    lines += [".control", "set numdgt=10", "op"]
    for name in NOISE_CASES:
        lines += [f"let id_{name} = abs(i(vd{name}))", f"print id_{name}",
                  f"noise v(o{name}) vg{name} lin 2 {low:g} {high:g}", "setplot previous"]
        for index in range(len(NOISE_FREQUENCIES)):
            lines += [f"let drain_{name}_{index} = onoise_spectrum[{index}]",
                      f"let referred_{name}_{index} = inoise_spectrum[{index}]",
                      f"print drain_{name}_{index} referred_{name}_{index}"]
        lines.append("setplot op1")
    return "\n".join(lines + [".endc", ".end", ""])


@pytest.fixture(scope="module")
def noise_simulated(point, tmp_path_factory):
    """Model points of both stacks and their ngspice noise densities at NOISE_FREQUENCIES."""
    need("ngspice")
    module, models = kit_models()
    found = noise_stacks(point)
    deck = noise_deck(module, models, point.corner, found)
    print(f"running the noise of the NMOS composite and the plain PMOS at {KIT} tt")
    values = spice.run(deck, module.spiceinit(), tmp_path_factory.mktemp("stacknoise"))
    return dict(values=values, found=found)


@pytest.mark.parametrize("frequency", NOISE_FREQUENCIES, ids=["50k", "1meg"])
@pytest.mark.parametrize("case", NOISE_CASES)
def test_noise_against_ngspice(point, noise_simulated, case, frequency):
    values, found = noise_simulated["values"], noise_simulated["found"][case]
    index = NOISE_FREQUENCIES.index(frequency)
    print(f"{case}: ID {values[f'id_{case}']:.5e} A against {CURRENT:g} A at a gate of {found.vg:.5f} V")
    assert close(values[f"id_{case}"], CURRENT, 0.03)

    # ngspice refers the drain noise to the gate through the gate's own gain
    temperature = point.corner["temp"] + noise.KELVIN
    thermal = 4 * noise.BOLTZMANN * temperature
    model = math.sqrt(found.noise(thermal, frequency))
    simulated = values[f"referred_{case}_{index}"]
    gain = values[f"drain_{case}_{index}"] / simulated
    print(f"{case} at {frequency:g} Hz, {temperature:g} K: {model * 1e9:.3f} nV/rtHz against {simulated * 1e9:.3f} "
          f"nV/rtHz ({model / simulated - 1:+.1%}), gm {found.gm:.4e} S against {gain:.4e} S")
    assert close(model, simulated, NOISE_TOLERANCE)
