"""CCCDBA core layout, with device sizes and connections read from cells/cccdba.spice."""

import re
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "cccdba.spice"
CELL = "cccdba"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
THICKGATEOX = (44, 0)

# placement groups, rows from the bottom
# a group is matched as a whole (interdigitated and common-centroid), and every
# diffusion island in it ends in a dummy finger; "part" splits its fingers over two rows
FLOORPLAN = [
    [("xbias xtap xsink_p xsink_n xsink_w", 1, 2), ("xndiode_p xnout_p", 1, 1)],
    [("xbias xtap xsink_p xsink_n xsink_w", 2, 2), ("xndiode_n xnout_n", 1, 1)],
    [("xtapcasc", 1, 1), ("xbiastop", 1, 1)],
    [("xbottom_p xbottomcopy_p xinv1_bottom xinv2_bottom", 1, 1),
     ("xbottomcasc_p xinv1_casc xinv2_casc xzcasc_n xzcasc_p", 1, 1), ("xndiode_w xnout_w1 xnout_w2", 1, 1)],
    [("xbottom_n xzbottom_n", 1, 1), ("xtopturn_p xzbottom_p", 1, 1), ("xwbottom", 1, 1)],
    [("xpdiode_p xpout_p", 1, 1), ("xpdiode_n xpout_n", 1, 1), ("xpdiode_w xpout_w1 xpout_w2", 1, 1),
     ("xwtop", 1, 1)],
    [("xpref xfeed_p xfeed_n xfeed_w", 1, 2), ("xtop_p xtopcopy_p xinv1_top xinv2_top", 1, 1)],
    [("xpref xfeed_p xfeed_n xfeed_w", 2, 2), ("xtop_n xztop_n", 1, 1), ("xbottomturn_p xztop_p", 1, 1)],
]

# drawn rules, in nm (kit values or above)
CONT_SIZE = 160
CONT_SPACE = 180
CONT_IN_ACTIV = 70
CONT_TO_GATE = 110
POLY_END = 180
GATE_CONT_TO_ACTIV = 140
STRIP = 260
VIA = 190
TRACK = 300
SUPPLY_TRACK = 600
TRACK_SPACE = 350
TRACK_END = 250
TRUNK = 300
SUPPLY_TRUNK = 1500
TRUNK_PITCH = 700
ISLAND_GAP = 500
GROUP_GAP = 1500
WELL_GAP = 3800  # leaves 2.2 um of PWell between wells of different nets (NW.b1)
TAP = 440
TAP_TO_PSD = 400
PSD_AROUND = 300
NWELL_AROUND = 800
TIE = 500
TAP_SPAN = 30000

# nets held by a supply or a bias, where a dummy's load costs nothing
HELD = {"vdd", "vss", "vmid", "ib"}


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([0-9.eE+-]+)(meg|[fpnumk])?", text.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_netlist(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = {}
    ports = []
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == CELL
            if inside:
                ports = words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 5 and words[5] in ("sg13_hv_nmos", "sg13_hv_pmos"):
            params = dict(word.split("=") for word in words[6:])
            fingers = int(params.get("ng", "1"))
            width = round(value(params["w"]) * 1e9 / fingers)
            devices[words[0]] = {
                "kind": "pmos" if words[5] == "sg13_hv_pmos" else "nmos",
                "drain": words[1], "gate": words[2], "source": words[3], "bulk": words[4],
                "width": width - width % 5, "length": round(value(params["l"]) * 1e9),
                "fingers": fingers,
            }
    return devices, ports


def pattern(names, devices, part, parts):
    counts = {}
    for name in names:
        total = devices[name]["fingers"]
        if total % parts:
            raise SystemExit(f"{name}: {total} fingers do not split over {parts} rows")
        counts[name] = total // parts
    order = names[part - 1:] + names[:part - 1]
    left = {name: counts[name] // 2 for name in order}
    middle = [name for name in order if counts[name] % 2]

    # In a mirror, where every device has the same source, a lone finger of the diode (listed
    # first) goes to the centre to pair with its mirror image, and the other lone fingers go to
    # the outer ends. Every drain but the outermost then lies between two fingers of its own device.
    outer = []
    centre = []
    if len({devices[name]["source"] for name in names}) == 1:
        for name in order:
            if left[name] % 2:
                left[name] -= 1
                if name == names[0] and not middle:
                    centre.append(name)
                else:
                    outer.append(name)

    half = list(outer)
    while any(left.values()):
        for name in order:
            take = min(2, left[name])
            half += [name] * take
            left[name] -= take
    half += centre
    return half + middle + half[::-1]


def dummy(neighbour, net):
    # The gate joins the abutted net as well, so the dummy never conducts. The sign-off LVS drops
    # a device with gate, source and drain on one net, but keeps one with its gate on a rail.
    return dict(neighbour, name="dummy", drain=net, gate=net, source=net)


def sides(finger, flip):
    return (finger["drain"], finger["source"]) if flip else (finger["source"], finger["drain"])


def joins(first, second):
    return first["width"] == second["width"] and first["bulk"] == second["bulk"]


def edge_cost(net, finger, signals):
    # An island edge gets a dummy whose junction and gate load the edge's net. That load is free
    # on a held net or on the well's own net, and costs least on a port, which a low impedance
    # drives or loads. Inside the cell it costs most on a mirror's drain.
    if net in HELD or net == finger["bulk"]:
        return 0
    if net in signals:
        return 1
    return 2 if net == finger["source"] else 3


def junction(before, before_flip, after, after_flip, split, signals):
    """Islands opened and dummy cost added where two fingers meet."""
    right = sides(before, before_flip)[1]
    left = sides(after, after_flip)[0]
    if split or right != left or not joins(before, after):
        return 1, edge_cost(right, before, signals) + edge_cost(left, after, signals)
    return 0, 0


def cost(sequence, flips, splits, signals):
    breaks = 0
    penalty = edge_cost(sides(sequence[0], flips[0])[0], sequence[0], signals)
    for position in range(1, len(sequence)):
        opened, added = junction(sequence[position - 1], flips[position - 1], sequence[position],
                                 flips[position], position in splits, signals)
        breaks += opened
        penalty += added
    penalty += edge_cost(sides(sequence[-1], flips[-1])[1], sequence[-1], signals)
    return breaks, penalty


def best_flips(sequence, splits, closed, signals):
    """Orientation of each finger with the fewest islands, then the cheapest dummies."""
    states = {}
    for flip in (False, True):
        states[flip] = ((0, edge_cost(sides(sequence[0], flip)[0], sequence[0], signals)), [flip])
    for position in range(1, len(sequence)):
        following = {}
        for flip in (False, True):
            options = []
            for previous, ((breaks, penalty), flips) in states.items():
                opened, added = junction(sequence[position - 1], previous, sequence[position], flip,
                                         position in splits, signals)
                options.append(((breaks + opened, penalty + added), flips + [flip]))
            following[flip] = min(options, key=lambda option: option[0])
        states = following
    if closed:
        for flip, ((breaks, penalty), flips) in states.items():
            last = edge_cost(sides(sequence[-1], flip)[1], sequence[-1], signals)
            states[flip] = ((breaks, penalty + last), flips)
    return min(states.values(), key=lambda state: state[0])[1]


def arrange(sequence, splits, signals):
    """Splits a row group into islands, each closed by a dummy at both ends."""
    flips = best_flips(sequence, splits, True, signals)
    names = [finger["name"] for finger in sequence]
    half = len(sequence) // 2
    if len(sequence) % 2 == 0 and names == names[::-1] and half:
        # mirrored about the centre when that costs nothing
        left = best_flips(sequence[:half], splits, half in splits, signals)
        mirrored = left + [not flip for flip in left[::-1]]
        if cost(sequence, mirrored, splits, signals) <= cost(sequence, flips, splits, signals):
            flips = mirrored

    islands = []
    for position, (finger, flip) in enumerate(zip(sequence, flips)):
        left, right = sides(finger, flip)
        if islands and position not in splits and islands[-1][-1][2] == left \
                and joins(islands[-1][-1][0], finger):
            islands[-1].append((finger, left, right))
        else:
            islands.append(Island([(finger, left, right)]))
            islands[-1].tapped = position in splits
    for island in islands:
        first, left, _ = island[0]
        last, _, right = island[-1]
        island.insert(0, (dummy(first, left), left, left))
        island.append((dummy(last, right), right, right))
    return islands


class Island(list):
    tapped = False


class Row:
    """One row of fingers in local coordinates, the active bottom at y = 0."""

    def __init__(self, kind):
        self.kind = kind
        self.shapes = []
        self.up = []
        self.down = []
        self.wells = []
        self.height = 0
        self.x = 0

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, x0, y0, x1, y1))

    def contacts_column(self, x, height):
        count = (height - 2 * CONT_IN_ACTIV + CONT_SPACE) // (CONT_SIZE + CONT_SPACE)
        span = count * CONT_SIZE + (count - 1) * CONT_SPACE
        y = (height - span) // 2 // 5 * 5
        for index in range(count):
            y0 = y + index * (CONT_SIZE + CONT_SPACE)
            self.rect(CONT, x, y0, x + CONT_SIZE, y0 + CONT_SIZE)
        return y

    def column(self, x, height, net):
        bottom = self.contacts_column(x, height)
        center = x + CONT_SIZE // 2
        self.up.append((center, bottom - 50, net))
        return bottom

    def island(self, fingers):
        height = fingers[0][0]["width"]
        x0 = self.x
        x = x0 + CONT_IN_ACTIV
        bottom = self.column(x, height, fingers[0][1])
        for index, (finger, _, right) in enumerate(fingers):
            gate = x + CONT_SIZE + CONT_TO_GATE
            length = finger["length"]
            self.rect(GATPOLY, gate, -(GATE_CONT_TO_ACTIV + CONT_SIZE + 70), gate + length, height + POLY_END)
            center = gate + length // 2 // 5 * 5
            self.rect(CONT, center - 80, -(GATE_CONT_TO_ACTIV + CONT_SIZE), center + 80, -GATE_CONT_TO_ACTIV)
            outer = x if index == 0 else gate + length + CONT_TO_GATE
            if finger["name"] == "dummy":
                self.tie(center, outer + CONT_SIZE // 2, bottom)
            else:
                self.down.append((center, -GATE_CONT_TO_ACTIV + 50, finger["gate"]))
            x = gate + length + CONT_TO_GATE
            self.column(x, height, right)
        x1 = x + CONT_SIZE + CONT_IN_ACTIV
        self.rect(ACTIV, x0, 0, x1, height)
        if self.kind == "pmos":
            self.rect(PSD, x0 - PSD_AROUND, -550, x1 + PSD_AROUND, height + 400)
        self.height = max(self.height, height)
        self.x = x1

    def tie(self, gate, column, bottom):
        # a dummy's gate contact joins its outer column on Metal1 under the active
        low = -(GATE_CONT_TO_ACTIV + CONT_SIZE + 50)
        high = -GATE_CONT_TO_ACTIV + 50
        self.rect(METAL1, min(gate, column) - STRIP // 2, low, max(gate, column) + STRIP // 2, high)
        self.rect(METAL1, column - STRIP // 2, low, column + STRIP // 2, bottom)

    def tap(self, net, height):
        x0 = self.x
        self.rect(ACTIV, x0, 0, x0 + TAP, height)
        self.column(x0 + (TAP - CONT_SIZE) // 2, height, net)
        self.x = x0 + TAP


def build_row(groups, devices, signals):
    kinds = {devices[name]["kind"] for names, _, _ in groups for name in names.split()}
    if len(kinds) != 1:
        raise SystemExit(f"row mixes {kinds}")
    row = Row(kinds.pop())
    for index, (names, part, parts) in enumerate(groups):
        if index:
            row.x += WELL_GAP if row.kind == "pmos" else GROUP_GAP
        sequence = [dict(devices[name], name=name) for name in pattern(names.split(), devices, part, parts)]

        # a long well gets taps inside it, between finger pairs and placed symmetrically, so
        # that no tapped stretch with its dummies runs longer than TAP_SPAN
        splits = set()
        if row.kind == "pmos":
            pitch = sequence[0]["length"] + CONT_SIZE + 2 * CONT_TO_GATE
            total = len(sequence)
            segments = 1
            while (-(-total // segments) + 2) * pitch > TAP_SPAN and segments < total:
                segments += 1
            for index in range(1, (segments + 1) // 2):
                split = 2 * round(index * total / segments / 2)
                splits |= {split, total - split}
            if segments % 2 == 0:
                splits.add(total // 2)

        islands = arrange(sequence, splits, signals)

        wells = []
        for island in islands:
            bulk = island[0][0]["bulk"]
            if row.kind == "pmos" and wells and wells[-1][0] == bulk:
                wells[-1][1].append(island)
            else:
                wells.append((bulk, [island]))

        for number, (bulk, members) in enumerate(wells):
            if number:
                row.x += WELL_GAP if row.kind == "pmos" else ISLAND_GAP
            height = max(member[0][0]["width"] for member in members)
            start = row.x
            if row.kind == "pmos":
                row.tap(bulk, height)
                row.x += TAP_TO_PSD + PSD_AROUND
            for count, member in enumerate(members):
                if count and member.tapped:
                    row.x += TAP_TO_PSD + PSD_AROUND
                    row.tap(bulk, height)
                    row.x += TAP_TO_PSD + PSD_AROUND
                elif count:
                    row.x += ISLAND_GAP
                row.island(member)
            if row.kind == "pmos":
                row.x += TAP_TO_PSD + PSD_AROUND
                row.tap(bulk, height)
                row.wells.append((start - NWELL_AROUND, row.x + NWELL_AROUND, height))
    return row


def pack(intervals):
    """Left-edge channel packing; returns the track of each net."""
    tracks = []
    place = {}
    for net, (low, high) in sorted(intervals.items(), key=lambda item: item[1]):
        for index, end in enumerate(tracks):
            if low - end >= 2 * TRACK_END + TRACK_SPACE:
                tracks[index] = high
                place[net] = index
                break
        else:
            tracks.append(high)
            place[net] = len(tracks) - 1
    return place, len(tracks)


def width_of(net, supply, narrow):
    return supply if net in ("vdd", "vss") else narrow


def build(path):
    devices, ports = read_netlist(NETLIST)
    share = defaultdict(float)
    for groups in FLOORPLAN:
        for names, _, parts in groups:
            for name in names.split():
                share[name] += 1 / parts
    unknown = sorted(set(share) - set(devices))
    unplaced = sorted(name for name in devices if abs(share[name] - 1) > 1e-9)
    if unknown or unplaced:
        raise SystemExit(f"floorplan and netlist differ: not in the netlist {unknown}, "
                         f"not placed exactly once {unplaced}")
    signals = set(ports) - HELD
    rows = [build_row(groups, devices, signals) for groups in FLOORPLAN]

    # Each drain and source column rises on Metal1 to a Metal2 track above its row, and each
    # gate drops to a track below it. Nets that leave a channel, and the ports, get a Metal3 trunk.
    width = max(row.x for row in rows)
    left_edge = -SUPPLY_TRUNK - 2000
    right_edge = width + SUPPLY_TRUNK + 2000
    channels = []
    for number, row in enumerate(rows):
        channels.append(("down", number, row.down))
        channels.append(("up", number, row.up))
    used = defaultdict(set)
    spots = defaultdict(list)
    for index, (_, _, strips) in enumerate(channels):
        for x, _, net in strips:
            used[net].add(index)
            spots[net].append(x)
    trunk_x = {"vss": left_edge + SUPPLY_TRUNK // 2, "vdd": right_edge - SUPPLY_TRUNK // 2}
    taken = set()
    slots = range(TRUNK_PITCH, width - TRUNK_PITCH, TRUNK_PITCH)
    for net in sorted(used, key=lambda net: -len(spots[net])):
        if net in trunk_x or (len(used[net]) < 2 and net not in ports):
            continue
        middle = sorted(spots[net])[len(spots[net]) // 2]
        slot = min((slot for slot in slots if slot not in taken), key=lambda slot: abs(slot - middle))
        taken.add(slot)
        trunk_x[net] = slot

    # tracks of each channel
    layouts = []
    for index, (_, _, strips) in enumerate(channels):
        intervals = {}
        for x, _, net in strips:
            low, high = intervals.get(net, (x, x))
            intervals[net] = (min(low, x), max(high, x))
        for net in intervals:
            if net in trunk_x:
                low, high = intervals[net]
                intervals[net] = (min(low, trunk_x[net]), max(high, trunk_x[net]))
        place, count = pack(intervals)
        offsets = []
        y = TRACK_SPACE
        for track in range(count):
            nets = [net for net in place if place[net] == track]
            size = max(width_of(net, SUPPLY_TRACK, TRACK) for net in nets)
            offsets.append(y + size // 2)
            y += size + TRACK_SPACE
        layouts.append((intervals, place, offsets, y))

    cell = gdstk.Cell(CELL)

    def rect(layer, x0, y0, x1, y1):
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))

    def via(layer, x, y):
        rect(layer, x - VIA // 2, y - VIA // 2, x + VIA // 2 + VIA % 2, y + VIA // 2 + VIA % 2)

    ties = []
    trunk_span = defaultdict(list)
    y = 0
    tie_center = y + TIE // 2
    ties.append(tie_center)
    y = tie_center + TIE // 2 + 600
    for number, row in enumerate(rows):
        down = layouts[2 * number]
        up = layouts[2 * number + 1]
        bottom = y + down[3] + 600
        top = bottom + row.height

        for layer, x0, y0, x1, y1 in row.shapes:
            rect(layer, x0, bottom + y0, x1, bottom + y1)
        for x0, x1, height in row.wells:
            rect(NWELL, x0, bottom - 900, x1, bottom + height + NWELL_AROUND)

        for (strips, layout, direction) in ((row.down, down, -1), (row.up, up, 1)):
            intervals, place, offsets, _ = layout
            base = bottom - 600 if direction < 0 else top + 600
            track_y = {net: base + direction * offsets[place[net]] for net in place}
            for x, start, net in strips:
                ty = track_y[net]
                if direction < 0:
                    rect(METAL1, x - STRIP // 2, ty - 150, x + STRIP // 2, bottom + start)
                else:
                    rect(METAL1, x - STRIP // 2, bottom + start, x + STRIP // 2, ty + 150)
                via(VIA1, x, ty)
            for net, (low, high) in intervals.items():
                half = width_of(net, SUPPLY_TRACK, TRACK) // 2
                ty = track_y[net]
                rect(METAL2, low - TRACK_END, ty - half, high + TRACK_END, ty + half)
                if net in trunk_x:
                    via(VIA2, trunk_x[net], ty)
                    trunk_span[net].append(ty)

        y = top + 600 + up[3]
        if row.kind == "pmos":
            y = max(y, top + NWELL_AROUND + 600)
        tie_center = y + 600 + TIE // 2
        ties.append(tie_center)
        y = tie_center + TIE // 2 + 600
        if number + 1 < len(rows) and rows[number + 1].kind == "pmos":
            y += 900

    # substrate ties, each a strip across the cell tied to the vss trunk
    for center in ties:
        x0, x1 = left_edge + 200, right_edge - SUPPLY_TRUNK - 600
        rect(ACTIV, x0, center - TIE // 2, x1, center + TIE // 2)
        rect(PSD, x0 - 100, center - TIE // 2 - 100, x1 + 100, center + TIE // 2 + 100)
        for x in range(x0 + 200, x1 - 360, 1000):
            rect(CONT, x, center - 80, x + CONT_SIZE, center + 80)
        rect(METAL1, x0 + 100, center - 130, x1 - 100, center + 130)
        via(VIA1, trunk_x["vss"], center)
        rect(METAL2, trunk_x["vss"] - 250, center - 150, trunk_x["vss"] + 250, center + 150)
        via(VIA2, trunk_x["vss"], center)
        trunk_span["vss"].append(center)

    for net, spans in trunk_span.items():
        half = (SUPPLY_TRUNK if net in ("vdd", "vss") else TRUNK) // 2
        low, high = min(spans), max(spans)
        if net in ("vdd", "vss"):
            low, high = 0, y
        rect(METAL3, trunk_x[net] - half, low - 200, trunk_x[net] + half, high + 200)
        if net in ports:
            cell.add(gdstk.Label(net, (trunk_x[net] / 1000, (low + high) / 2000),
                                 layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))
    missing = [net for net in ports if net not in trunk_span]
    if missing:
        raise SystemExit(f"ports without a trunk: {' '.join(missing)}")

    rect(THICKGATEOX, left_edge - 1000, -1000, right_edge + 1000, y + 1000)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    box = cell.bounding_box()
    print(f"{CELL}: {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um, {len(devices)} devices, "
          f"{len(rows)} rows, {len(trunk_x)} trunks")


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / "cccdba.gds"))
