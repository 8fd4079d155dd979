# Chopped amplifier block

import math
from dataclasses import dataclass

from . import mim, mos
from .draw import LayoutError, Pin, Sheet, nm


@dataclass
class Group:
    name: str
    kind: str
    body: str
    plans: list


@dataclass
class Track:
    net: str
    y: int
    x0: int
    x1: int


def plan_groups(devices, rules):
    """Rows in their rings, left to right: input chopper, pair, input and output chopper, mirror and the rest."""
    pair = [device for device in devices if device.group == "pair"]
    mirror = [device for device in devices if device.group == "mirror"]
    if len(pair) != 2 or len(mirror) != 2:
        raise LayoutError("the sizing needs two devices in the group pair and two in the group mirror")
    left_gate, right_gate = pair[0].pins["g"], pair[1].pins["g"]
    used = {device.name for device in pair + mirror}

    def take(test):
        found = [device for device in devices if device.kind != "mim" and device.name not in used and test(device)]
        used.update(device.name for device in found)
        return found

    def drives(net):
        return lambda device: net in (device.pins["d"], device.pins["s"])

    inverters = take(lambda device: device.role.startswith("inverter"))
    chopper_left = take(lambda device: device.role.startswith("switch_in") and drives(left_gate)(device))
    chopper_right = take(lambda device: device.role.startswith("switch_in") and drives(right_gate)(device))
    chopper_out = take(lambda device: device.role.startswith("switch_out"))
    rest = take(lambda device: True)

    def of(kind, found):
        return [device for device in found if device.kind == kind]

    pair_rows = mos.shared_source(pair[0], pair[1], "centroid", rules, dummies=1)
    mirror_rows = mos.shared_source(mirror[0], mirror[1], "interdigitated", rules)
    sequence = [
        ("chopper_left_n", "nmos", of("nmos", inverters + chopper_left)),
        ("chopper_left_p", "pmos", of("pmos", inverters + chopper_left)),
        ("pair", pair[0].kind, pair_rows),
        ("chopper_right_p", "pmos", of("pmos", chopper_right + chopper_out)),
        ("chopper_right_n", "nmos", of("nmos", chopper_right + chopper_out) + mirror_rows),
    ]

    # group what is left by kind and body
    for device in rest:
        name = f"{device.kind}_{device.pins['b']}"
        match = next((entry for entry in sequence if entry[0] == name), None)
        if match is None:
            match = (name, device.kind, [])
            sequence.append(match)
        match[2].append(device)

    substrate = {device.pins["b"] for device in devices if device.kind == "nmos"}
    if len(substrate) > 1:
        raise LayoutError(f"nmos bodies {', '.join(sorted(substrate))} would all be the one substrate")
    groups = []
    bodies = {device.name: device.pins["b"] for device in devices if device.kind != "mim"}
    for name, kind, members in sequence:
        if not members:
            continue
        plans = [plan for member in members for plan in ([member] if isinstance(member, mos.RowPlan) else mos.single(member, rules))]
        body = {bodies[owner] for plan in plans for owner in plan.devices()}
        if len(body) != 1:
            raise LayoutError(f"the group {name} holds bodies {', '.join(sorted(body))}")
        groups.append(Group(name, kind, body.pop(), plans))
    return groups


def gap(left, right, rules):
    """Space between the outlines of two neighbouring groups, and whether their wells must be joined."""
    if left.kind == "nmos" and right.kind == "nmos":
        return rules.IMPLANT_SPACE + 2 * rules.IMPLANT_ENCLOSURE, False
    if left.kind == "pmos" and right.kind == "pmos":
        if left.body == right.body:
            return rules.IMPLANT_SPACE + 2 * rules.IMPLANT_ENCLOSURE - 2 * rules.NWELL_ENCLOSURE, True
        return rules.NWELL_SPACE, False
    return rules.PTAP_NWELL_SPACE, False


def pack_tracks(spans, first_y, pitch, space):
    """Nets on metal 3 tracks, left-edge first; nets whose spans do not meet share a track."""
    ends, tracks = [], []
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if end + space <= x0:
                ends[index] = x1
                break
        else:
            index = len(ends)
            ends.append(x1)
        tracks.append(Track(net, first_y + index * pitch, x0, x1))
    return tracks


def draw(layout, sizing, rules):
    """The block in a new top cell: every group, the channel above them and the Miller capacitor to the right."""
    devices = sizing["devices"]
    ports = sizing["ports"]
    top = Sheet(layout, sizing["cell"], rules)
    notes = []

    # draw and place the groups
    groups = plan_groups(devices, rules)
    drawn, x = [], 0
    for group in groups:
        notes += [plan.note for plan in group.plans if plan.note]
        cell = mos.draw_group(layout, f"{sizing['cell']}_{group.name}", group.kind, group.body, group.plans, rules)
        if drawn:
            space, joined = gap(drawn[-1], cell, rules)
            x = drawn[-1].offset + drawn[-1].outline[2] + space - cell.outline[0]
            x = x - x % rules.GRID
            cell.join_well = joined
        cell.offset = x
        drawn.append(cell)
    pins = []
    for cell in drawn:
        top.place(cell.sheet, cell.offset, 0)
        pins += [Pin(pin.net, pin.x + cell.offset, pin.y) for pin in cell.pins]

    # join neighbouring wells of one body
    for before, after in zip(drawn, drawn[1:]):
        if after.join_well:
            low = max(before.outline[1], after.outline[1])
            high = min(before.outline[3], after.outline[3])
            top.box("nwell", before.outline[2] + before.offset, low, after.outline[0] + after.offset, high)
    row_right = drawn[-1].outline[2] + drawn[-1].offset
    row_bottom = min(cell.outline[1] for cell in drawn)

    # Miller capacitor pieces and the nets that reach it
    capacitors = [device for device in devices if device.kind == "mim"]
    if len(capacitors) != 1:
        raise LayoutError("the sizing needs one MIM capacitor")
    capacitor = capacitors[0]
    parts = mim.pieces(capacitor.w, capacitor.l, rules)
    parts.count *= capacitor.mult
    plate_left = row_right + rules.CAPM_PLATE_SPACE + rules.MET3_SPACE
    top_net, bottom_net = capacitor.pins["top"], capacitor.pins["bottom"]

    # spans of every net on metal 3
    via_half = rules.VIA2 // 2 + rules.MET3_VIA2_ENCLOSURE
    spans = {}
    for pin in pins:
        low, high = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = (min(low, pin.x), max(high, pin.x))
    spans = {net: (low - via_half, high + via_half) for net, (low, high) in spans.items()}
    plate_end = plate_left + min(-rules.CAPM_PLATE_SPACE, rules.CAPM_MET3_ENCLOSURE - rules.CAPM_MET3_SPACE)
    for net, end in ((bottom_net, plate_left + 4 * via_half), (top_net, plate_end)):
        low, high = spans.get(net, (end, end))
        spans[net] = (low, max(high, end))
    shortest = -(-rules.MET3_AREA // (2 * via_half))
    spans = {net: (low, max(high, low + shortest + rules.GRID)) for net, (low, high) in spans.items()}
    missing = [port for port in ports if port not in spans]
    if missing:
        raise LayoutError(f"ports with no device: {', '.join(missing)}")

    # route each pin up to its net's track
    pitch = 2 * via_half + rules.MET3_SPACE
    first_y = max(pin.y for pin in pins) + mos.pad_size(rules) + pitch
    tracks = pack_tracks(spans, first_y, pitch, rules.MET3_SPACE)
    track_of = {track.net: track for track in tracks}
    stub = mos.stub_width(rules)
    for pin in pins:
        y = track_of[pin.net].y
        top.box("met2", pin.x - stub // 2, pin.y, pin.x + stub // 2, y + rules.VIA2 // 2 + rules.VIA2_END)
        top.centred("via2", pin.x, y, rules.VIA2)
    for track in tracks:
        top.box("met3", track.x0, track.y - via_half, track.x1, track.y + via_half)
    channel_top = max(track.y for track in tracks) + via_half

    # choose the arrangement of pieces that keeps the bounding box smallest
    height = channel_top - row_bottom
    best = None
    for columns in range(1, parts.count + 1):
        rows = math.ceil(parts.count / columns)
        width = columns * (parts.width + rules.CAPM_SPACE) - rules.CAPM_SPACE + 2 * rules.CAPM_MET3_ENCLOSURE
        length = rows * (parts.length + rules.CAPM_SPACE) - rules.CAPM_SPACE + 2 * rules.CAPM_MET3_ENCLOSURE
        area = (plate_left + width) * max(height, length)
        if best is None or area < best[0]:
            best = (area, columns, length)
    _, columns, length = best
    capacitor_cell = mim.draw_mim(layout, f"{sizing['cell']}_miller", parts, columns, rules)

    # place it across the bottom plate's track
    out_y = track_of[bottom_net].y
    margin = via_half + rules.MET3_SPACE
    low, high = out_y + margin - length, out_y - margin
    wanted = row_bottom + (height - length) // 2
    plate_y = min(max(wanted, low), high)
    plate_y -= plate_y % rules.GRID
    top.place(capacitor_cell.sheet, plate_left, plate_y)

    # bring the top plate's track up to metal 4 beside the plate
    z = track_of[top_net]
    via3_x = z.x1 - rules.VIA3 // 2 - rules.MET3_VIA3_END
    top.centred("via3", via3_x, z.y, rules.VIA3)
    capm = [value + offset for value, offset in zip(capacitor_cell.capm, (plate_left, plate_y) * 2)]
    reach = min(max(z.y, capm[1] + via_half), capm[3] - via_half)
    half = rules.VIA3 // 2 + rules.MET4_VIA3_ENCLOSURE
    top.box("met4", via3_x - half, min(z.y, reach) - half, via3_x + half, max(z.y, reach) + half)
    top.box("met4", via3_x - half, reach - half, capm[0] + 2 * half, reach + half)

    # name the inner nets on their tracks
    for track in tracks:
        if track.net not in ports:
            top.text("met3", track.net, (track.x0 + track.x1) // 2, track.y)

    # label every port on its track
    for port in ports:
        track = track_of[port]
        pin_box = (track.x0, track.y - via_half, min(track.x1, track.x0 + nm(1.0)), track.y + via_half)
        top.label("met3", port, (pin_box[0] + pin_box[2]) // 2, track.y, pin_box)
    return top, notes
