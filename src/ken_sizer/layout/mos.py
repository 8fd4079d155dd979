# MOS rows, tap rings and guarded groups

from dataclasses import dataclass, field

from .draw import LayoutError, Pin, Sheet, nm, spread

DUMMY = ""


@dataclass
class Finger:
    owner: str     # device name, DUMMY for a dummy
    gate: str      # gate net


@dataclass
class RowPlan:
    """Fingers in one diffusion; columns[i] is the net left of fingers[i], columns[-1] the last."""
    name: str
    kind: str
    length: float
    width: float   # of one finger, um
    fingers: list
    columns: list
    note: str = ""

    def devices(self):
        return sorted({finger.owner for finger in self.fingers if finger.owner != DUMMY})


@dataclass
class Drawn:
    """A drawn row or group: its pins, and the boxes that neighbours keep clear of."""
    pins: list = field(default_factory=list)
    diff: tuple = None          # x0 y0 x1 y1
    top: int = 0                # highest poly or li
    left: int = 0               # outermost stubs
    right: int = 0
    outline: tuple = None       # outer edge of the ring or well
    sheet: Sheet = None
    kind: str = ""
    body: str = ""
    rows: list = field(default_factory=list)


def drawn_fingers(device, rules):
    """Fingers drawn for a device: nf for each of its m copies, each split again where it is too long."""
    split = -(-nm(device.w / device.nf) // rules.MAX_FINGER_WIDTH)
    return device.nf * device.mult * split, device.w / (device.nf * split)


def _with_dummies(plan, source, count):
    """Dummies at both ends of a row, as plans left to right.

    An end on the source shares its column with the dummies. An end on a drain gets its
    dummies on a diffusion of their own, tied to the source, so no drain carries them.
    """
    if not count:
        return [plan]
    plans = [plan]
    for side in (0, -1):
        net = plan.columns[side]
        if net == source:
            dummies = [Finger(DUMMY, net)] * count
            plan.fingers = dummies + plan.fingers if side == 0 else plan.fingers + dummies
            plan.columns = [net] * count + plan.columns if side == 0 else plan.columns + [net] * count
        else:
            island = RowPlan(f"{plan.name}_dummy{len(plans)}", plan.kind, plan.length, plan.width,
                             [Finger(DUMMY, source)] * count, [source] * (count + 1))
            plans.insert(0 if side == 0 else len(plans), island)
    return plans


def single(device, rules, dummies=0):
    """One device, its sources and drains alternating from the left; a list of plans with any dummies."""
    pins = device.pins
    count, width = drawn_fingers(device, rules)
    fingers = [Finger(device.name, pins["g"]) for _ in range(count)]
    columns = [pins["s"] if index % 2 == 0 else pins["d"] for index in range(count + 1)]
    return _with_dummies(RowPlan(device.name, device.kind, device.l, width, fingers, columns), pins["s"], dummies)


def shared_source(first, second, style, rules, dummies=0):
    """Two devices with one source net in one diffusion, 'centroid' or 'interdigitated'; a list of plans.

    Adjacent fingers that share a drain column must belong to one device, so fingers go in
    pairs around their drain, with a single finger at each end when the row ends on drains.
    """
    if first.pins["s"] != second.pins["s"] or (first.w, first.l, first.nf, first.mult) != (second.w, second.l, second.nf, second.mult):
        raise LayoutError(f"{first.name} and {second.name} differ in source, size or fingers; they cannot share a row")
    (count, width), source, note = drawn_fingers(first, rules), first.pins["s"], ""
    a, b = first.name, second.name

    # choose the pairs and the end singles
    if style == "centroid" and count % 4 == 0:
        half = [a if index % 2 == 0 else b for index in range(count // 2)]
        ends, units = None, half + half[::-1]
    elif style == "centroid" and count % 2 == 0:
        half = [b if index % 2 == 0 else a for index in range((count - 2) // 2)]
        ends, units = (a, a), half + [b] + half[::-1]
    elif count % 2 == 0:
        ends, units = None, [a if index % 2 == 0 else b for index in range(count)]
    else:
        if style == "centroid":
            note = f"{a} and {b} have an odd finger count; the row is interdigitated, not common centroid"
        ends, units = (a, b), [b if index % 2 == 0 else a for index in range(count - 1)]

    # spell out fingers and columns
    drain = {a: first.pins["d"], b: second.pins["d"]}
    gate = {a: first.pins["g"], b: second.pins["g"]}
    owners = ([ends[0]] if ends else []) + [owner for unit in units for owner in (unit, unit)] + ([ends[1]] if ends else [])
    fingers = [Finger(owner, gate[owner]) for owner in owners]
    columns = []
    for index in range(len(owners) + 1):
        on_drain = (index % 2 == 0) == bool(ends)
        columns.append(drain[owners[min(index, len(owners) - 1)]] if on_drain else source)
    return _with_dummies(RowPlan(f"{a}_{b}", first.kind, first.l, width, fingers, columns, note), source, dummies)


def _gate_levels(plan):
    """Level of each gate net above the diffusion: 0 for dummies, then one per gate net."""
    nets = []
    for finger in plan.fingers:
        if finger.owner != DUMMY and finger.gate not in nets:
            nets.append(finger.gate)
    if len(nets) > 2:
        raise LayoutError(f"{plan.name}: a row takes at most two gate nets, not {', '.join(nets)}")
    offset = 1 if any(finger.owner == DUMMY for finger in plan.fingers) else 0
    return {net: offset + index for index, net in enumerate(nets)}, nets


def draw_row(sheet, plan, x, y, rules):
    """Draw plan with the bottom of its diffusion at y and its leftmost stub at x."""
    length, width = rules.snap(nm(plan.length)), rules.snap(nm(plan.width))
    if width < rules.MIN_FINGER_WIDTH:
        raise LayoutError(f"{plan.name}: a finger of {width / 1000:g} um is below {rules.MIN_FINGER_WIDTH / 1000:g} um")
    levels, gate_nets = _gate_levels(plan)
    pitch = length + 2 * rules.LICON_GATE_SPACE + rules.LICON
    end = rules.LICON_DIFF_ENCLOSURE + rules.LICON + rules.LICON_GATE_SPACE
    count = len(plan.fingers)
    stub_pitch = stub_spacing(rules)

    # place the diffusion after the left stub
    diff_left = x + row_offset(plan, rules)
    diff_right = diff_left + 2 * end + count * length + (count - 1) * (pitch - length)
    columns_x = [diff_left + rules.LICON_DIFF_ENCLOSURE + rules.LICON // 2 + index * pitch for index in range(count + 1)]
    fingers_x = [diff_left + end + index * pitch for index in range(count)]
    top_diff = y + width
    sheet.box("diff", diff_left, y, diff_right, top_diff)

    # column contacts, then gate levels above them
    licon_rows = spread(y + rules.LICON_DIFF_END, top_diff - rules.LICON_DIFF_END, rules.LICON, rules.LICON + rules.LICON_SPACE)
    li_bottom = licon_rows[0] - rules.LI_END
    li_top = max(licon_rows[-1] + rules.LICON + rules.LI_END, li_bottom + rules.LI_LENGTH)
    head = rules.LICON // 2 + rules.LICON_POLY_END
    strap = rules.LICON // 2 + rules.LI_END
    level_pitch = 2 * strap + rules.LI_SPACE
    level_y0 = max(top_diff + rules.POLY_LICON_DIFF_SPACE + rules.LICON // 2, li_top + rules.LI_SPACE + strap)
    level_y = {level: level_y0 + level * level_pitch for level in range(max(levels.values(), default=0) + 1)}

    # draw fingers and their contact heads
    heads = []
    for index, finger in enumerate(plan.fingers):
        level = 0 if finger.owner == DUMMY else levels[finger.gate]
        centre_y = level_y[level]
        left = fingers_x[index]
        licon_x = rules.snap(left + (length - rules.LICON) // 2)
        sheet.box("poly", left, y - rules.GATE_EXTENSION, left + length, centre_y - head)
        head_left = min(left, licon_x - rules.LICON_POLY_ENCLOSURE)
        head_right = max(left + length, licon_x + rules.LICON + rules.LICON_POLY_ENCLOSURE)
        heads.append((level, head_left, head_right, licon_x))
        sheet.box("licon", licon_x, centre_y - rules.LICON // 2, licon_x + rules.LICON, centre_y + rules.LICON // 2)
    for start in range(count):
        level, head_left, head_right, _ = heads[start]
        if start + 1 < count and heads[start + 1][0] == level:
            head_right = heads[start + 1][1]
        sheet.box("poly", head_left, level_y[level] - head, head_right, level_y[level] + head)

    # cover the heads with nitride poly cut
    licons = [licon_x for *_, licon_x in heads]
    sheet.box("npc", min(licons) - rules.NPC_ENCLOSURE, level_y0 - rules.LICON // 2 - rules.NPC_ENCLOSURE,
              max(licons) + rules.LICON + rules.NPC_ENCLOSURE, max(level_y.values()) + rules.LICON // 2 + rules.NPC_ENCLOSURE)

    # contact every source and drain column
    pins = []
    dummy_columns = _dummy_columns(plan)
    for index, net in enumerate(plan.columns):
        centre = columns_x[index]
        for row in licon_rows:
            sheet.box("licon", centre - rules.LICON // 2, row, centre + rules.LICON // 2, row + rules.LICON)
        sheet.box("li", centre - rules.LI_WIDTH // 2, li_bottom, centre + rules.LI_WIDTH // 2, li_top)
        if index not in dummy_columns or (index == 0 and not gate_nets):
            pins.append(_column_stub(sheet, net, centre, li_bottom, li_top, rules))

    # tie each end's dummies to their outer column
    for group in _dummy_runs(plan):
        first, last = columns_x[group[0]], columns_x[group[-1]]
        centre_y = level_y[0]
        sheet.box("li", first - rules.LI_WIDTH // 2, centre_y - strap, last + rules.LI_WIDTH // 2, centre_y + strap)
        for index in group:
            sheet.box("li", columns_x[index] - rules.LI_WIDTH // 2, li_top - rules.LI_WIDTH, columns_x[index] + rules.LI_WIDTH // 2, centre_y)

    # strap each gate net to its stub
    stubs = {}
    if gate_nets:
        stubs[gate_nets[0]] = columns_x[0] - stub_pitch
    if len(gate_nets) > 1:
        stubs[gate_nets[1]] = columns_x[-1] + stub_pitch
    for net, stub_x in stubs.items():
        centre_y = level_y[levels[net]]
        owned = [heads[index][3] for index, finger in enumerate(plan.fingers) if finger.owner != DUMMY and finger.gate == net]
        low, high = min(min(owned), stub_x - strap), max(max(owned) + rules.LICON, stub_x + strap)
        sheet.box("li", low, centre_y - strap, high, centre_y + strap)
        pins.append(stack(sheet, net, stub_x, centre_y, rules))

    top = max(level_y.values()) + max(head, strap)
    left = min([columns_x[0]] + list(stubs.values()))
    right = max([columns_x[-1]] + list(stubs.values()))
    return Drawn(pins, (diff_left, y, diff_right, top_diff), top, left, right, kind=plan.kind)


def _dummy_columns(plan):
    """Columns that touch nothing but dummies."""
    found = set()
    for index in range(len(plan.columns)):
        sides = [plan.fingers[i] for i in (index - 1, index) if 0 <= i < len(plan.fingers)]
        if all(finger.owner == DUMMY for finger in sides):
            found.add(index)
    return found


def _dummy_runs(plan):
    """Column indexes of each end's dummies, their shared inner column included."""
    runs, count = [], len(plan.fingers)
    left = next((index for index, finger in enumerate(plan.fingers) if finger.owner != DUMMY), count)
    if left == count:
        return [list(range(count + 1))]
    if left:
        runs.append(list(range(0, left + 1)))
    right = next((index for index in range(count - 1, -1, -1) if plan.fingers[index].owner != DUMMY), -1)
    if right < count - 1:
        runs.append(list(range(right + 1, count + 1)))
    return runs


def row_offset(plan, rules):
    """Left edge of a row's diffusion from its leftmost stub: the gate's, or the first column's in a row of dummies."""
    gated = any(finger.owner != DUMMY for finger in plan.fingers)
    return (stub_spacing(rules) if gated else 0) - rules.LICON_DIFF_ENCLOSURE - rules.LICON // 2


def stub_spacing(rules):
    """Centre distance of two stubs: metal 1 pad beside a column, or metal 2 beside metal 2."""
    return max(pad_size(rules) // 2 + column_width(rules) // 2 + rules.MET1_SPACE, stub_width(rules) + rules.MET2_SPACE)


def pad_size(rules):
    return rules.VIA1 + 2 * rules.VIA1_END


def column_width(rules):
    return rules.VIA1 + 2 * rules.VIA1_ENCLOSURE


def stub_width(rules):
    return rules.VIA2 + 2 * rules.VIA2_ENCLOSURE


def stack(sheet, net, x, y, rules):
    """li to metal 2 at one point: mcon, a metal 1 pad and via 1; the stub begins below the via."""
    size = pad_size(rules)
    sheet.centred("mcon", x, y, rules.MCON)
    sheet.centred("met1", x, y, size)
    sheet.centred("via1", x, y, rules.VIA1)
    bottom = y - rules.VIA1 // 2 - rules.VIA1_END
    sheet.box("met2", x - stub_width(rules) // 2, bottom, x + stub_width(rules) // 2, y + size // 2)
    return Pin(net, x, bottom)


def _column_stub(sheet, net, x, li_bottom, li_top, rules):
    """mcons up a column's li, metal 1 over them and via 1 at the top mcon."""
    rows = spread(li_bottom, li_top, rules.MCON, rules.MCON + rules.MCON_SPACE)
    top_centre = rows[-1] + rules.MCON // 2
    for row in rows:
        sheet.box("mcon", x - rules.MCON // 2, row, x + rules.MCON // 2, row + rules.MCON)
    half = column_width(rules) // 2
    low = rows[0] - rules.MET1_MCON_END
    high = top_centre + rules.VIA1 // 2 + rules.VIA1_END
    length = max(high - low, -(-rules.MET1_AREA // column_width(rules)) + rules.GRID)
    sheet.box("met1", x - half, high - length, x + half, high)
    sheet.centred("via1", x, top_centre, rules.VIA1)
    bottom = top_centre - rules.VIA1 // 2 - rules.VIA1_END
    sheet.box("met2", x - stub_width(rules) // 2, bottom, x + stub_width(rules) // 2, top_centre + rules.VIA1 // 2 + rules.VIA1_END)
    return Pin(net, x, bottom)


def draw_group(layout, name, kind, body, plans, rules):
    """Rows side by side in one tap ring: a p-tap ring on the substrate for nmos, an nwell and n-tap ring for pmos."""
    sheet = Sheet(layout, name, rules)
    stub_pitch = stub_spacing(rules)
    tap_half = rules.TAP_WIDTH // 2
    bottom_clear = rules.DIFF_SPACE + tap_half
    diff_y = bottom_clear + tap_half

    # place the rows left to right
    rows, x = [], 0
    for plan in plans:
        if plan.kind != kind:
            raise LayoutError(f"{plan.name} is {plan.kind}, in a group of {kind}")
        if rows:
            x = max(rows[-1].right + stub_pitch, rows[-1].diff[2] + rules.DIFF_SPACE - row_offset(plan, rules))
        rows.append(draw_row(sheet, plan, x, diff_y, rules))

    # ring centre lines
    left = min(min(row.left for row in rows) - stub_pitch, min(row.diff[0] for row in rows) - bottom_clear)
    right = max(max(row.right for row in rows) + stub_pitch, max(row.diff[2] for row in rows) + bottom_clear)
    top = max(row.top for row in rows) + rules.POLY_LICON_DIFF_SPACE + rules.LICON_POLY_END + tap_half
    top = rules.snap_up(top)
    bottom = tap_half
    pins = [pin for row in rows for pin in row.pins]
    pins.append(draw_ring(sheet, kind, body, left, bottom, right, top, rules))

    # implants inside and around the ring
    inner = (left + tap_half + rules.IMPLANT_ENCLOSURE, bottom + tap_half + rules.IMPLANT_ENCLOSURE,
             right - tap_half - rules.IMPLANT_ENCLOSURE, top - tap_half - rules.IMPLANT_ENCLOSURE)
    sheet.box("nsdm" if kind == "nmos" else "psdm", *inner)
    outline = (left - tap_half, bottom - tap_half, right + tap_half, top + tap_half)
    if kind == "pmos":
        grow = rules.NWELL_ENCLOSURE
        outline = (outline[0] - grow, outline[1] - grow, outline[2] + grow, outline[3] + grow)
        sheet.box("nwell", *outline)
    return Drawn(pins, None, top + tap_half, left, right, outline, sheet, kind, body, rows)


def draw_ring(sheet, kind, body, left, bottom, right, top, rules):
    """Tap ring on the centre lines given, contacted all round; its stub rises from the top left corner."""
    half = rules.TAP_WIDTH // 2
    for x0, y0, x1, y1 in ((left, bottom, right, bottom), (left, top, right, top), (left, bottom, left, top), (right, bottom, right, top)):
        sheet.box("tap", x0 - half, y0 - half, x1 + half, y1 + half)
        sheet.box("li", x0 - rules.LI_WIDTH // 2, y0 - rules.LI_WIDTH // 2, x1 + rules.LI_WIDTH // 2, y1 + rules.LI_WIDTH // 2)

    # keep contacts a pitch away from the corners
    pitch = rules.LICON + rules.LICON_SPACE
    corner = pitch
    for position in spread(left + corner - rules.LICON // 2, right - corner + rules.LICON // 2, rules.LICON, pitch):
        for y in (bottom, top):
            sheet.box("licon", position, y - rules.LICON // 2, position + rules.LICON, y + rules.LICON // 2)
    for position in spread(bottom + corner - rules.LICON // 2, top - corner + rules.LICON // 2, rules.LICON, pitch):
        for x in (left, right):
            sheet.box("licon", x - rules.LICON // 2, position, x + rules.LICON // 2, position + rules.LICON)

    # implant the ring
    grow = half + rules.IMPLANT_ENCLOSURE
    implant = "psdm" if kind == "nmos" else "nsdm"
    for x0, y0, x1, y1 in ((left, bottom, right, bottom), (left, top, right, top), (left, bottom, left, top), (right, bottom, right, top)):
        sheet.box(implant, x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    return stack(sheet, body, left, top, rules)
