# Chopped amplifier block

import itertools
from dataclasses import dataclass

from . import mim, mos
from .draw import LayoutError, Pin, Sheet, nm

# A plan whose long side exceeds the short one by more than this is set aside while a squarer one exists.
MAX_ASPECT = 2.0

# Groups outside the pair's row are tried in every order up to this many.
PERMUTED = 3

# Clock tracks take the lowest tracks of a channel, and a supply track runs between them and the
# signal tracks. A clock beside one drain of the pair alone moved the offset by 29 uV at tt.
CLOCKS = ("ph1", "ph1b", "ph2", "ph2b")
SHIELDS = ("vss", "vdd")


@dataclass
class Group:
    name: str
    kind: str
    body: str
    plans: list
    core: bool = False     # in the pair's row, which is never split


@dataclass
class Track:
    net: str
    y: int
    x0: int
    x1: int


def plan_groups(devices, rules):
    """Groups in their rings, left to right: input chopper, pair, input and output chopper, mirror, then the rest."""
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

    core = {name for name, _, _ in sequence}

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
        groups.append(Group(name, kind, body.pop(), plans, name in core))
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


@dataclass
class Riser:
    """A metal 4 wire that joins a net's tracks on several channels, or brings one up to the top plate."""
    net: str
    channels: list
    want: int
    capacitor: bool = False
    x: int = 0
    y0: int = 0
    y1: int = 0


@dataclass
class Plan:
    places: list     # drawn group, x, y
    joins: list      # nwell boxes between groups of one body
    pins: list       # channel, pin in the top cell
    tracks: list     # the tracks of each channel
    risers: list
    columns: int     # capacitor pieces in a row
    plate: tuple     # where the capacitor cell goes
    neck: tuple      # metal 3 from the bottom plate's track to the plate
    box: tuple

    def width(self):
        return self.box[2] - self.box[0]

    def height(self):
        return self.box[3] - self.box[1]

    def area(self):
        return self.width() * self.height()

    def aspect(self):
        return max(self.width(), self.height()) / min(self.width(), self.height())


def pack_tracks(spans, first_y, pitch, space):
    """Nets on metal 3 tracks: the clocks lowest, then a supply track over their whole reach, then the rest.

    Each band is packed left-edge first, and nets whose spans do not meet share a track.
    """
    clocks = {net: span for net, span in spans.items() if net in CLOCKS}
    shield = next((net for net in SHIELDS if net in spans), None) if clocks else None
    bands = [clocks]
    if shield:
        low, high = spans[shield]
        reach = (min([low] + [start for start, _ in clocks.values()]), max([high] + [end for _, end in clocks.values()]))
        bands.append({shield: reach})
    bands.append({net: span for net, span in spans.items() if net not in clocks and net != shield})

    tracks, base = [], 0
    for band in bands:
        ends = []
        for net, (x0, x1) in sorted(band.items(), key=lambda item: (item[1][0], item[0])):
            for index, end in enumerate(ends):
                if end + space <= x0:
                    ends[index] = x1
                    break
            else:
                index = len(ends)
                ends.append(x1)
            tracks.append(Track(net, first_y + (base + index) * pitch, x0, x1))
        base += len(ends)
    return tracks


def arrange_row(cells, rules):
    """Offsets of the groups in a row with the first outline at 0, the well joins between them and the width."""
    offsets, joins = [], []
    for index, cell in enumerate(cells):
        if not index:
            offsets.append(-cell.outline[0])
            continue
        before = cells[index - 1]
        space, joined = gap(before, cell, rules)
        x = rules.snap(offsets[-1] + before.outline[2] + space - cell.outline[0])
        if joined:
            low, high = max(before.outline[1], cell.outline[1]), min(before.outline[3], cell.outline[3])
            joins.append((offsets[-1] + before.outline[2], low, x + cell.outline[0], high))
        offsets.append(x)
    return offsets, joins, offsets[-1] + cells[-1].outline[2]


def place_risers(risers, pitch):
    """Give each riser the free x nearest the one it wants; risers that share a channel keep a pitch apart."""
    placed = []
    for riser in sorted(risers, key=lambda riser: (not riser.capacitor, riser.want, riser.net)):
        near = [other for other in placed if other.channels[0] <= riser.channels[-1] and riser.channels[0] <= other.channels[-1]]
        options = [riser.want] + [other.x + side * pitch for other in near for side in (-1, 1)]
        free = [x for x in options if all(abs(x - other.x) >= pitch for other in near)]
        riser.x = min(free, key=lambda x: (abs(x - riser.want), x))
        placed.append(riser)


def floorplan(rows, parts, columns, top_net, bottom_net, rules):
    """Rows stacked bottom up, a channel of tracks above each, and the capacitor above the last channel."""
    via_half = rules.VIA2 // 2 + rules.MET3_VIA2_ENCLOSURE
    pitch = 2 * via_half + rules.MET3_SPACE
    via3_reach = rules.VIA3 // 2 + rules.MET3_VIA3_END
    riser_half = rules.VIA3 // 2 + rules.MET4_VIA3_ENCLOSURE
    edge = rules.CAPM_MET3_ENCLOSURE
    last = len(rows) - 1

    # centre the rows and the capacitor on one width
    arranged = [arrange_row(cells, rules) for cells in rows]
    plate_width, plate_length, first_row_end = mim.extent(parts, columns, rules)
    width = max([row_width for *_, row_width in arranged] + [plate_width])
    shifts = [rules.snap((width - row_width) // 2) for *_, row_width in arranged]
    plate_x = rules.snap((width - plate_width) // 2)

    # span each net over its pins on each channel
    spans = [{} for _ in rows]
    for channel, (cells, (offsets, _, _), shift) in enumerate(zip(rows, arranged, shifts)):
        for cell, offset in zip(cells, offsets):
            for pin in cell.pins:
                x = shift + offset + pin.x
                low, high = spans[channel].get(pin.net, (x, x))
                spans[channel][pin.net] = (min(low, x), max(high, x))
    spans = [{net: (low - via_half, high + via_half) for net, (low, high) in channel.items()} for channel in spans]

    # run the bottom plate's track under the whole plate
    low, high = spans[last].get(bottom_net, (plate_x, plate_x))
    spans[last][bottom_net] = (min(low, plate_x), max(high, plate_x + plate_width))

    # want each riser where its tracks overlap
    risers = []
    for net in sorted({net for channel in spans for net in channel} | {top_net}):
        channels = [index for index, channel in enumerate(spans) if net in channel]
        if net == top_net and last not in channels:
            channels.append(last)
        if len(channels) < 2 and net != top_net:
            continue
        ranges = [spans[index][net] for index in channels if net in spans[index]]
        low = max(start for start, _ in ranges) + via3_reach
        high = min(end for _, end in ranges) - via3_reach
        if net == top_net:
            first, final = plate_x + edge + riser_half, plate_x + first_row_end - riser_half
            low, high = (max(low, first), min(high, final)) if max(low, first) <= min(high, final) else (first, final)
        risers.append(Riser(net, channels, rules.snap((low + high) // 2), net == top_net))
    place_risers(risers, 2 * riser_half + rules.MET4_SPACE)

    # reach each riser from its tracks
    for riser in risers:
        for index in riser.channels:
            low, high = spans[index].get(riser.net, (riser.x, riser.x))
            spans[index][riser.net] = (min(low, riser.x - via3_reach), max(high, riser.x + via3_reach))
    shortest = rules.snap_up(-(-rules.MET3_AREA // (2 * via_half)) + rules.GRID)
    spans = [{net: (low, max(high, low + shortest)) for net, (low, high) in channel.items()} for channel in spans]

    # stack the rows, each under its own channel
    places, joins, pins, tracks = [], [], [], []
    floor = None
    for channel, (cells, (offsets, row_joins, _), shift) in enumerate(zip(rows, arranged, shifts)):
        bottom = min(cell.outline[1] for cell in cells)
        base = -bottom if floor is None else rules.snap_up(floor - bottom)
        places += [(cell, shift + offset, base) for cell, offset in zip(cells, offsets)]
        joins += [(x0 + shift, y0 + base, x1 + shift, y1 + base) for x0, y0, x1, y1 in row_joins]
        row_pins = [Pin(pin.net, shift + offset + pin.x, base + pin.y) for cell, offset in zip(cells, offsets) for pin in cell.pins]
        pins += [(channel, pin) for pin in row_pins]

        # keep the bottom plate's track topmost, under the capacitor; with its neck it is wide metal
        first_y = max(pin.y for pin in row_pins) + mos.pad_size(rules) + pitch
        held = {bottom_net} if channel == last else set()
        packed = pack_tracks({net: span for net, span in spans[channel].items() if net not in held}, first_y, pitch, rules.MET3_SPACE)
        wide_pitch = pitch - rules.MET3_SPACE + rules.MET3_WIDE_SPACE
        for net in held:
            packed.append(Track(net, max([track.y + wide_pitch for track in packed] + [first_y]), *spans[channel][net]))
        tracks.append(packed)
        roof = base + max(cell.outline[3] for cell in cells)
        highest = max(track.y for track in packed) + rules.VIA2 // 2 + rules.VIA2_END
        floor = max(highest + rules.MET2_SPACE, roof + rules.NWELL_SPACE)

    # lift the capacitor clear of the tracks; a metal 3 neck joins the plate to its track
    plate_track = tracks[last][-1]
    plate_y = rules.snap_up(plate_track.y + via_half + rules.CAPM_MET3_SPACE - edge)
    neck = (plate_x, plate_track.y - via_half, plate_x + plate_width, plate_y)

    # run the risers from track to track
    track_of = [{track.net: track for track in channel} for channel in tracks]
    for riser in risers:
        riser.y0 = track_of[riser.channels[0]][riser.net].y - riser_half
        if riser.capacitor:
            riser.y1 = plate_y + edge + 2 * riser_half
        else:
            riser.y1 = track_of[riser.channels[-1]][riser.net].y + riser_half

    # bound everything drawn
    boxes = [(x + cell.outline[0], y + cell.outline[1], x + cell.outline[2], y + cell.outline[3]) for cell, x, y in places]
    boxes += [(track.x0, track.y - via_half, track.x1, track.y + via_half) for channel in tracks for track in channel]
    boxes += [(riser.x - riser_half, riser.y0, riser.x + riser_half, riser.y1) for riser in risers]
    boxes.append((plate_x, plate_y, plate_x + plate_width, plate_y + plate_length))
    box = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
    return Plan(places, joins, pins, tracks, risers, columns, (plate_x, plate_y), neck, box)


def choose(groups, cells, parts, top_net, bottom_net, rules):
    """The smallest floor plan within MAX_ASPECT, or the squarest if none is.

    The pair's row stays whole and at the bottom, so no riser crosses it. The other groups
    may join it or share rows above in any order, and the capacitor may take any number of
    pieces to a row.
    """
    core = [cell for group, cell in zip(groups, cells) if group.core]
    rest = [cell for group, cell in zip(groups, cells) if not group.core]

    # try orders only while they are few, and the narrowest capacitor for each count of rows
    orders = itertools.permutations(rest) if len(rest) <= PERMUTED else [rest]
    widths = sorted({-(-parts.count // rows) for rows in range(1, parts.count + 1)})
    best = None
    for order in orders:
        for breaks in itertools.product((False, True), repeat=len(order)):
            rows = [list(core)]
            for cell, new_row in zip(order, breaks):
                if new_row:
                    rows.append([])
                rows[-1].append(cell)
            for columns in widths:
                plan = floorplan(rows, parts, columns, top_net, bottom_net, rules)
                key = (max(plan.aspect(), MAX_ASPECT), plan.area())
                if best is None or key < best[0]:
                    best = (key, plan)
    return best[1]


def draw(layout, sizing, rules):
    """The block in a new top cell: rows of groups under their channels, the Miller capacitor on top."""
    devices = sizing["devices"]
    ports = sizing["ports"]
    top = Sheet(layout, sizing["cell"], rules)
    notes = []

    # draw every group in its ring
    groups = plan_groups(devices, rules)
    cells = []
    for group in groups:
        notes += [plan.note for plan in group.plans if plan.note]
        cells.append(mos.draw_group(layout, f"{sizing['cell']}_{group.name}", group.kind, group.body, group.plans, rules))

    # split the Miller capacitor into pieces
    capacitors = [device for device in devices if device.kind == "mim"]
    if len(capacitors) != 1:
        raise LayoutError("the sizing needs one MIM capacitor")
    capacitor = capacitors[0]
    parts = mim.pieces(capacitor.w, capacitor.l, rules)
    parts.count *= capacitor.mult
    top_net, bottom_net = capacitor.pins["top"], capacitor.pins["bottom"]
    reached = {pin.net for cell in cells for pin in cell.pins} | {top_net, bottom_net}
    missing = [port for port in ports if port not in reached]
    if missing:
        raise LayoutError(f"ports with no device: {', '.join(missing)}")

    # place the groups of the chosen plan
    plan = choose(groups, cells, parts, top_net, bottom_net, rules)
    for cell, x, y in plan.places:
        top.place(cell.sheet, x, y)
    for box in plan.joins:
        top.box("nwell", *box)

    # route each pin up to its net's track
    via_half = rules.VIA2 // 2 + rules.MET3_VIA2_ENCLOSURE
    track_of = [{track.net: track for track in channel} for channel in plan.tracks]
    stub = mos.stub_width(rules)
    for channel, pin in plan.pins:
        y = track_of[channel][pin.net].y
        top.box("met2", pin.x - stub // 2, pin.y, pin.x + stub // 2, y + rules.VIA2 // 2 + rules.VIA2_END)
        top.centred("via2", pin.x, y, rules.VIA2)
    for channel in plan.tracks:
        for track in channel:
            top.box("met3", track.x0, track.y - via_half, track.x1, track.y + via_half)

    # join the channels on metal 4
    half = rules.VIA3 // 2 + rules.MET4_VIA3_ENCLOSURE
    for riser in plan.risers:
        top.box("met4", riser.x - half, riser.y0, riser.x + half, riser.y1)
        for channel in riser.channels:
            top.centred("via3", riser.x, track_of[channel][riser.net].y, rules.VIA3)

    # place the capacitor on its neck
    capacitor_cell = mim.draw_mim(layout, f"{sizing['cell']}_miller", parts, plan.columns, rules)
    top.place(capacitor_cell.sheet, *plan.plate)
    top.box("met3", *plan.neck)

    # name each net once on a track, a port with its pin shape
    named = set()
    for channel in plan.tracks:
        for track in channel:
            if track.net in named:
                continue
            named.add(track.net)
            if track.net not in ports:
                top.text("met3", track.net, (track.x0 + track.x1) // 2, track.y)
                continue
            pin_box = (track.x0, track.y - via_half, min(track.x1, track.x0 + nm(1.0)), track.y + via_half)
            top.label("met3", track.net, (pin_box[0] + pin_box[2]) // 2, track.y, pin_box)
    return top, notes
