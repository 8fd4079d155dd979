# Composite pairs

import math

import pytest

from conftest import ROOT, need
from ken_sizer import design, kits, lookup, spice
from ken_sizer.sizing import stack, steps
from ken_sizer.tables import noise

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
def point():
    index = ROOT / "build" / "tables" / KIT / "index.json"
    if not index.exists():
        pytest.fail(f"{index} is missing; run make tables before the tests")
    spec = design.load(DESIGN, KIT)
    _, _, points, _ = steps.setting(spec, DESIGN, ROOT / "build", ROOT)
    print(f"read the {KIT} tables of {len(points)} corners")
    return next(point for point in points if point.name == "tt")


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

def pair(module, model, kind, name, gate, drain, bulk):
    """Both devices of one unit from its rail to a drain, the node between them named x<name>."""
    lower_size, upper_size = UNITS[kind]
    rail = "0" if kind == "nmos" else "vdd"
    return [module.instance(f"u{name}", drain, gate, f"x{name}", bulk, model, **upper_size),
            module.instance(f"l{name}", f"x{name}", gate, rail, bulk, model, **lower_size)]


def composite_deck(module, models, corner, cases, diodes):
    """cases: name -> (gate, drain, body) of NMOS composites on sources; diodes: name -> (kind, body) of a
    diode on CURRENT."""
    vdd = corner["vdd"]
    lines = [f"* composite pairs, {KIT} tt", module.corner_lib(corner["process"]), f".temp {corner['temp']:g}",
             f"vdd vdd 0 {vdd:g}"]
    prints = []
    for name, (gate, drain, body) in cases.items():
        lines += [f"vg{name} g{name} 0 {gate:.9g}", f"vd{name} d{name} 0 {drain:.9g}",
                  f"vb{name} b{name} 0 {0.0 - body:g}"]
        lines += pair(module, models["nmos"], "nmos", name, f"g{name}", f"d{name}", f"b{name}")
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
        cases[case_name(body)] = (gate, DRAIN, body)
        cases[case_name(body, "dlow")] = (gate, DRAIN - DRAIN_STEP, body)
        cases[case_name(body, "dhigh")] = (gate, DRAIN + DRAIN_STEP, body)
        cases[case_name(body, "glow")] = (gate - GATE_STEP, DRAIN, body)
        cases[case_name(body, "ghigh")] = (gate + GATE_STEP, DRAIN, body)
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
    gds = (values[f"id_{case_name(body, 'dhigh')}"] - values[f"id_{case_name(body, 'dlow')}"]) / (2 * DRAIN_STEP)
    gm = (values[f"id_{case_name(body, 'ghigh')}"] - values[f"id_{case_name(body, 'glow')}"]) / (2 * GATE_STEP)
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

BEYOND = {
    "diode of 10 mA": lambda chosen: chosen.diode(1e-2),
    "diode of 1 fA": lambda chosen: chosen.diode(1e-15),
    "diode of a negative current": lambda chosen: chosen.diode(-3e-6),
    "diode of NaN": lambda chosen: chosen.diode(math.nan),
    "gate for 10 mA": lambda chosen: chosen.gate(1e-2, DRAIN),
    "gate at a drain above the grid": lambda chosen: chosen.gate(CURRENT, 2.0),
    "gate at a drain below the grid": lambda chosen: chosen.gate(CURRENT, 0.01),
    "current at a gate above the grid": lambda chosen: chosen.current(1.5, DRAIN),
    "current at a negative gate": lambda chosen: chosen.current(-0.2, DRAIN),
    "current at a drain above the grid": lambda chosen: chosen.current(0.47, 2.0),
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
