# ladder_core layout

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
CORE_NETLIST = ROOT / "cells" / "ladder_core.spice"
CELL_NETLIST = ROOT / "cells" / "gm_kj.spice"

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

# Devices, in nm
CONTACT = 170
CONTACT_PITCH = 340
MCON_PITCH = 360
STRIP = 360
ISLAND_GAP = 600
ENDCAP = 200
HEAD = 650
HEAD_WIDTH = 500
GATE_CONTACT = 300
IMPLANT = 130
TAP_HEIGHT = 500
TAP_TO_DIFF = 600
WELL_ENCLOSURE = 300

# Fingers come from the schematic: a device written as instances XM1P_0, XM1P_1 is
# drawn as that many fingers, and any other device whole. The kit's models move a
# narrower finger's current by 3 to 9% (width bins), so folding only what the
# schematic folds keeps the drawn cells, the replica and trim_dac's copies alike.

# Routing, in nm
STUB = 330
TRACK = 300
TRACK_PITCH = 600
GROUP_SPACE = 1400
CHANNEL_START = 1000
TRUNK = 400
TRUNK_PITCH = 1000
SUPPLY_TRACK = 1000
GLOBAL_TRACK = 400
GLOBAL_PITCH = 1000

# Capacitor array, in nm
CAP_SPACE = 1600
PLATE_SURROUND = 200
TAB = 500
STRAP = 900
CHANNEL_OFFSET = 1750
ARRAY_TRACK_PITCH = 1200
ARRAY_TRUNK_PITCH = 2000

# Net orders, related nets side by side and node groups apart
CELL_ORDER = ["INP", "INN", "SP", "SN", "TAIL", "SENSEP", "SENSEN", "BN", "VSS", "BP", "VDD", "OUTP", "OUTN"]
CORE_ORDER = ["VDD", "INP", "INN", "BP", "S1P", "N1P", "N1N", "S1N", "BN",
              "S2P", "N2P", "N2N", "S2N", "VSS", "S3P", "OUTP", "OUTN", "S3N"]
NODE_GROUPS = [{"INP", "INN"}, {"S1P", "N1P", "N1N", "S1N"}, {"S2P", "N2P", "N2N", "S2N"},
               {"S3P", "OUTP", "OUTN", "S3N"}]


def nm(value_um):
    return int(round(value_um * 200)) * 5


def snap(value):
    return int(round(value / 5)) * 5


def ordered(nets, preferred):
    return [net for net in preferred if net in nets] + sorted(set(nets) - set(preferred))


def group_of(net):
    return next((index for index, group in enumerate(NODE_GROUPS) if net in group), net)


def spaced(nets, pitch):
    """Offsets of parallel tracks, with extra room wherever one node group ends."""
    offsets, at = {}, 0
    for index, net in enumerate(nets):
        if index and group_of(net) != group_of(nets[index - 1]):
            at += GROUP_SPACE
        offsets[net] = at
        at += pitch
    return offsets


# Read the netlists

@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict
    fingers: int = 1

    def size(self, key):
        text = self.params.get(key)
        if text is None:
            raise SystemExit(f"{self.name} has no {key}")
        try:
            return nm(float(text))
        except ValueError:
            raise SystemExit(f"{self.name}: cannot read {key}={text}") from None


def read_subcircuit(path, name):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, elements, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0] in "Xx":
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            elements.append(Element(words[0], plain[:-1], plain[-1], params))
        elif inside and words[0][0] in "CcRrLlMm":
            raise SystemExit(f"{path.name}: {words[0]} is no subcircuit call, which the layout cannot draw")
    if ports is None:
        raise SystemExit(f"{path} holds no .subckt {name}")
    return ports, elements


# Draw on the kit's layers

class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, 150)

    def via2(self, x, y):
        self.square(VIA2, x, y, 200)

    def via3(self, x, y):
        self.square(VIA3, x, y, 200)

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*MET2_LABEL)).insert(db.Text(text, x, y))


# Plan a matched pair's fingers

@dataclass
class Finger:
    device: str
    left: str
    gate: str
    right: str


def oriented(device, previous, following):
    """The finger with its drain and source in the order that shares diffusion with its neighbours."""
    drain, gate, source = device.nodes[:3]
    if previous == drain:
        return Finger(device.name, drain, gate, source)
    if previous == source:
        return Finger(device.name, source, gate, drain)
    if following and drain in following.nodes[::2][:2]:
        return Finger(device.name, source, gate, drain)
    if following and source in following.nodes[::2][:2]:
        return Finger(device.name, drain, gate, source)
    return Finger(device.name, drain, gate, source)


def plan_pair(first, second):
    """Fingers of two matched devices: AB for one finger each, else ABBA from both ends about one centroid."""
    kind = "pfet" if "pfet" in first.model else "nfet"
    pair = first.name[:-1]
    if first.size("l") < HEAD_WIDTH:
        raise SystemExit(f"{pair}: gates under {HEAD_WIDTH / 1000:g} um long would need staggered contact heads")
    count = first.fingers
    if count > 1 and count % 2:
        raise SystemExit(f"{pair}: {count} fingers on each side cannot be drawn ABBA, give an even count")
    order = [first if k % 4 in (0, 3) else second for k in range(count)] if count > 1 else [first, second]
    fingers, previous = [], None
    for index, device in enumerate(order):
        following = order[index + 1] if index + 1 < len(order) else None
        finger = oriented(device, previous, following)
        fingers.append(finger)
        previous = finger.right
    if count > 1:
        fingers += [Finger(f.device, f.right, f.gate, f.left) for f in reversed(fingers)]
    islands = [[fingers[0]]]
    for finger in fingers[1:]:
        if finger.left == islands[-1][-1].right:
            islands[-1].append(finger)
        else:
            islands.append([finger])
    return Row(pair, kind, count, first.size("w"), first.size("l"), islands)


# Draw transistor rows and taps

@dataclass
class Row:
    pair: str
    kind: str
    count: int
    finger_width: int
    length: int
    islands: list
    width: int = 0
    stubs: list = field(default_factory=list)

    def __post_init__(self):
        fingers = sum(len(island) for island in self.islands)
        strips = sum(len(island) + 1 for island in self.islands)
        self.width = fingers * self.length + strips * STRIP + (len(self.islands) - 1) * ISLAND_GAP

    def nets(self, order):
        return ordered({stub[1] for stub in self.stubs}, order)


def contact_column(canvas, layer, x, bottom, top, pitch):
    count = max(1, (top - bottom + pitch - CONTACT) // pitch)
    span = count * CONTACT + (count - 1) * (pitch - CONTACT)
    start = snap(bottom + (top - bottom - span) / 2)
    for index in range(count):
        y = start + index * pitch
        canvas.box(layer, x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
    return start, start + span


def draw_row(canvas, row, x0, y0):
    """Draw a row's diffusion, gates and contacts with the diffusion's bottom at y0, and record each terminal's stub."""
    w, length = row.finger_width, row.length
    implant = PSDM if row.kind == "pfet" else NSDM
    canvas.box(implant, x0 - IMPLANT, y0 - IMPLANT, x0 + row.width + IMPLANT, y0 + w + IMPLANT)
    row.stubs = []
    x = x0
    for island in row.islands:
        island_width = len(island) * length + (len(island) + 1) * STRIP
        canvas.box(DIFF, x, y0, x + island_width, y0 + w)

        # Contact the source and drain strips
        nets = [island[0].left] + [finger.right for finger in island]
        for index, net in enumerate(nets):
            centre = x + index * (STRIP + length) + STRIP // 2
            low, high = contact_column(canvas, LICON, centre, y0 + 60, y0 + w - 60, CONTACT_PITCH)
            canvas.box(LI, centre - STUB // 2, low - 80, centre + STUB // 2, high + 80)
            mcon_low, _ = contact_column(canvas, MCON, centre, low - 80, high + 80, MCON_PITCH)
            row.stubs.append((centre, net, mcon_low - 80))

        # Draw the gates, each with a contact head above the diffusion
        for index, finger in enumerate(island):
            left = x + STRIP + index * (STRIP + length)
            centre = left + length // 2
            contact = y0 + w + GATE_CONTACT
            canvas.box(POLY, left, y0 - ENDCAP, left + length, y0 + w + ENDCAP)
            canvas.box(POLY, centre - HEAD_WIDTH // 2, y0 + w + 100, centre + HEAD_WIDTH // 2, y0 + w + HEAD)
            canvas.box(LICON, centre - CONTACT // 2, contact, centre + CONTACT // 2, contact + CONTACT)
            canvas.box(NPC, centre - 185, contact - 100, centre + 185, contact + CONTACT + 100)
            canvas.box(LI, centre - STUB // 2, contact - 80, centre + STUB // 2, contact + CONTACT + 80)
            canvas.box(MCON, centre - CONTACT // 2, contact, centre + CONTACT // 2, contact + CONTACT)
            row.stubs.append((centre, finger.gate, contact - 80))
        x += island_width + ISLAND_GAP


def draw_tap(canvas, kind, x1, x2, y):
    """A substrate or well tap strip from x1 to x2 with its bottom at y. Returns its centre line."""
    implant = NSDM if kind == "well" else PSDM
    canvas.box(TAP, x1, y, x2, y + TAP_HEIGHT)
    canvas.box(implant, x1 - IMPLANT, y - IMPLANT, x2 + IMPLANT, y + TAP_HEIGHT + IMPLANT)
    centre = y + TAP_HEIGHT // 2
    for index in range((x2 - x1 - 240 + 500 - CONTACT) // 500):
        cx = x1 + 120 + CONTACT // 2 + index * 500
        canvas.square(LICON, cx, centre, CONTACT)
        canvas.square(MCON, cx, centre, CONTACT)
    canvas.box(LI, x1 + 40, centre - STUB // 2, x2 - 40, centre + STUB // 2)
    return centre


def draw_tap_column(canvas, kind, x1, y1, y2):
    """A tap column from x1 joining the tap strips with bottoms at y1 and y2, which close the ring around a row."""
    implant = NSDM if kind == "well" else PSDM
    x2 = x1 + TAP_HEIGHT
    canvas.box(TAP, x1, y1, x2, y2 + TAP_HEIGHT)
    canvas.box(implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + TAP_HEIGHT + IMPLANT)
    centre = x1 + TAP_HEIGHT // 2
    contact_column(canvas, LICON, centre, y1 + TAP_HEIGHT + 200, y2 - 200, 500)
    canvas.box(LI, centre - STUB // 2, y1 + TAP_HEIGHT // 2, centre + STUB // 2, y2 + TAP_HEIGHT // 2)


# Draw the transconductor cell

@dataclass
class CellPlan:
    cell: object
    ports: list
    trunk_x: dict
    width: int
    bottom: int


def read_transconductor():
    """gm_kj's ports and its devices in matched pairs, loads first."""
    ports, elements = read_subcircuit(CELL_NETLIST, "gm_kj")
    odd = [element.name for element in elements if "fet_01v8" not in element.model]
    if odd:
        raise SystemExit(f"gm_kj holds devices that the layout does not draw: {' '.join(odd)}")

    # Merge the fingers of each device
    devices, groups = [], {}
    for element in elements:
        groups.setdefault(element.name.split("_")[0], []).append(element)
    for name, group in groups.items():
        first = group[0]
        for finger in group[1:]:
            if (finger.nodes, finger.model, finger.size("w"), finger.size("l")) != \
                    (first.nodes, first.model, first.size("w"), first.size("l")):
                raise SystemExit(f"{finger.name} differs from {first.name} in nodes, model or size")
        devices.append(Element(name, first.nodes, first.model, first.params, len(group)))
    for device in devices:
        body = "VSS" if "nfet" in device.model else "VDD"
        if device.nodes[3] != body:
            raise SystemExit(f"{device.name} has its body on {device.nodes[3]}, not {body}")

    named = {device.name: device for device in devices}
    pairs = []
    for device in devices:
        if device.name.endswith("P"):
            partner = named.get(device.name[:-1] + "N")
            if partner is None:
                raise SystemExit(f"{device.name} has no partner {device.name[:-1]}N")
            if (device.size("w"), device.size("l"), device.model, device.fingers) != \
                    (partner.size("w"), partner.size("l"), partner.model, partner.fingers):
                raise SystemExit(f"{device.name} and {partner.name} differ in size or model")
            pairs.append((device, partner))
    if 2 * len(pairs) != len(devices):
        raise SystemExit("every device of gm_kj needs a twin, named as XM1P and XM1N")
    loads = [pair for pair in pairs if "pfet" in pair[0].model]
    return ports, devices, loads + [pair for pair in pairs if pair not in loads]


def draw_transconductor(layout):
    """Draw gm_kj with its loads nearest the bottom edge, where its port trunks leave."""
    ports, devices, pairs = read_transconductor()
    rows = [plan_pair(*pair) for pair in pairs]
    for row in rows:
        print(f"  {row.pair}: {row.count} finger(s) of {row.finger_width / 1000:g}/{row.length / 1000:g} um "
              f"on each side, {len(row.islands)} diffusion island(s)")

    cell = layout.create_cell("gm_kj")
    canvas = Canvas(layout, cell)
    nets = ordered({node for device in devices for node in device.nodes[:3]} | set(ports), CELL_ORDER)
    device_width = max(row.width for row in rows)
    tap_left, tap_right = -600 - TAP_HEIGHT, device_width + 600 + TAP_HEIGHT
    trunk_x = {net: tap_right + 1500 + index * TRUNK_PITCH + TRUNK // 2 for index, net in enumerate(nets)}
    landings = {net: [] for net in nets}

    def track_to_trunk(net, y, left):
        canvas.box(MET2, left - 200, y - TRACK // 2, trunk_x[net] + 200, y + TRACK // 2)
        canvas.via2(trunk_x[net], y)
        landings[net].append(y)

    def tap_to_trunk(net, y):
        canvas.box(MET1, tap_left, y - STUB // 2, tap_right, y + STUB // 2)
        canvas.via1(tap_right - 200, y)
        track_to_trunk(net, y, tap_right - 200)

    def close_well(y):
        tap_to_trunk("VDD", draw_tap(canvas, "well", tap_left, tap_right, y))
        y += TAP_HEIGHT + WELL_ENCLOSURE
        canvas.box(NWELL, tap_left - WELL_ENCLOSURE, well_bottom, tap_right + WELL_ENCLOSURE, y)
        return y + 800

    # Stack the rows upwards, each in a ring of taps
    y = 0
    well_bottom = None
    for row in rows:
        tap_kind = "well" if row.kind == "pfet" else "substrate"
        if row.kind == "pfet" and well_bottom is None:
            well_bottom = y
            y += WELL_ENCLOSURE
        if row.kind == "nfet" and well_bottom is not None:
            y = close_well(y)
            well_bottom = None
        tap_to_trunk("VDD" if tap_kind == "well" else "VSS", draw_tap(canvas, tap_kind, tap_left, tap_right, y))
        ring_bottom = y
        y += TAP_HEIGHT + TAP_TO_DIFF

        x0 = snap((device_width - row.width) / 2)
        draw_row(canvas, row, x0, y)
        channel = y + row.finger_width + CHANNEL_START
        tracks = {net: channel + TRACK_PITCH // 2 + index * TRACK_PITCH for index, net in enumerate(row.nets(nets))}
        for x, net, start in row.stubs:
            canvas.box(MET1, x - STUB // 2, start, x + STUB // 2, tracks[net] + 160)
            canvas.via1(x, tracks[net])
        for net, track_y in tracks.items():
            track_to_trunk(net, track_y, min(x for x, name, _ in row.stubs if name == net))
        y = channel + len(tracks) * TRACK_PITCH + 400
        for x in (x0 - 600 - TAP_HEIGHT, x0 + row.width + 600):
            draw_tap_column(canvas, tap_kind, x, ring_bottom, y)
    if well_bottom is None:
        tap_to_trunk("VSS", draw_tap(canvas, "substrate", tap_left, tap_right, y))
    else:
        close_well(y)

    # Draw the trunks, the ports' down to the bottom edge
    bottom = -1000
    for net, ys in landings.items():
        low = bottom if net in ports else min(ys) - 200
        canvas.box(MET3, trunk_x[net] - TRUNK // 2, low, trunk_x[net] + TRUNK // 2, max(ys) + 200)
    missing = [port for port in ports if not landings.get(port)]
    if missing:
        raise SystemExit(f"gm_kj ports with no device: {' '.join(missing)}")
    return CellPlan(cell, ports, trunk_x, trunk_x[nets[-1]] + 1000, bottom)


# Arrange and draw the capacitor array

@dataclass
class Unit:
    name: str
    top: str
    bottom: str


def spread(counts):
    """An order of group indices in which each group recurs evenly."""
    total, order, taken = sum(counts), [], [0] * len(counts)
    for step in range(total):
        need = [(step + 1) * count / total - done for count, done in zip(counts, taken)]
        pick = max(range(len(counts)), key=lambda index: (need[index], counts[index]))
        taken[pick] += 1
        order.append(pick)
    return order


def arrange_capacitors(units, ground, width_limit, pitch):
    """Place the units in point-symmetric pairs, so that every node capacitor has the array's centre as its
    centroid, inside a ring of dummies. Returns {(row, column): Unit} and the array's rows and columns."""
    groups = {}
    for unit in units:
        groups.setdefault(tuple(sorted((unit.top, unit.bottom))), []).append(unit)
    pair_lists = []
    for key, members in groups.items():
        forward = [unit for unit in members if unit.top == key[0]]
        backward = [unit for unit in members if unit.top != key[0]]
        members = [unit for couple in zip(forward, backward) for unit in couple]
        members += forward[len(backward):] + backward[len(forward):]
        if len(members) % 2:
            members.append(None)
        pair_lists.append([members[index:index + 2] for index in range(0, len(members), 2)])

    # Take the fewest even number of rows that fits the width, at most five columns to a row
    count = 2 * sum(len(pairs) for pairs in pair_lists)
    rows = 2
    while (math.ceil(count / rows) + 2 > width_limit // pitch or math.ceil(count / rows) > 5 * rows) and rows < count:
        rows += 2
    columns = math.ceil(count / rows)

    half = [(row, column) for row in range(rows // 2) for column in range(columns)]
    used = [0] * len(pair_lists)
    grid = {}
    for place, group in zip(half, spread([len(pairs) for pairs in pair_lists])):
        pair = pair_lists[group][used[group]]
        if used[group] % 2:
            pair = pair[::-1]
        used[group] += 1
        row, column = place
        grid[row + 1, column + 1] = pair[0]
        grid[rows - row, columns - column] = pair[1]
    for row in range(rows + 2):
        for column in range(columns + 2):
            if grid.get((row, column)) is None:
                grid[row, column] = Unit("dummy", ground, ground)
    return grid, rows + 2, columns + 2


def draw_unit(canvas, unit, left, bottom, side, tracks, upward, shift):
    """One unit capacitor with its bottom left corner at (left, bottom), tabbed up or down to its channel's
    tracks. shift moves the tabs along the row, so that the two rows sharing a channel never meet."""
    canvas.box(CAPM, left, bottom, left + side, bottom + side)
    canvas.box(MET3, left - PLATE_SURROUND, bottom - PLATE_SURROUND, left + side + PLATE_SURROUND, bottom + side + PLATE_SURROUND)
    edge = bottom + side if upward else bottom
    inward = -1 if upward else 1

    # Tab the bottom plate to its track
    x = left + 1500 + shift
    track = tracks[unit.bottom]
    canvas.box(MET3, x - TAB // 2, track - 250 * inward, x + TAB // 2, edge)
    canvas.via2(x, track)

    # Take the top plate to its track through a strap and a metal 3 landing.
    # The strap covers only four vias, because Magic counts metal 4 over the plate as
    # coupling to the bottom plate, about 9.6 fF for a whole-plate cover.
    x = left + side - 2500 - shift
    track = tracks[unit.top]
    for dx in (-200, 200):
        for dy in (500, 900):
            canvas.via3(x + dx, edge + inward * dy)
    canvas.box(MET4, x - STRAP // 2, track - 250 * inward, x + STRAP // 2, edge + inward * 1250)
    canvas.via3(x, track)
    canvas.box(MET3, x - 250, track - 250, x + 750, track + 250)
    canvas.via2(x + 500, track)


def draw_capacitors(canvas, units, side, ground, x0, y_top, width_limit):
    """Draw the array below y_top, two rows to each routing channel. Returns the arrangement and
    {net: (trunk x, lowest track, highest track)}."""
    pitch_x = side + CAP_SPACE
    grid, rows, columns = arrange_capacitors(units, ground, width_limit, pitch_x)
    nets = ordered({net for unit in grid.values() for net in (unit.top, unit.bottom)}, CORE_ORDER)
    trunk_x = {net: x0 + columns * pitch_x + 2000 + offset for net, offset in spaced(nets, ARRAY_TRUNK_PITCH).items()}
    reach = {}

    def row_nets(row):
        return {net for column in range(columns) for net in (grid[row, column].top, grid[row, column].bottom)}

    # Place the row pairs from the top down, each around its channel
    y = y_top
    for lower in reversed(range(0, rows, 2)):
        upper = lower + 1 if lower + 1 < rows else None
        if upper is not None:
            y -= side
            upper_bottom = y
        used = ordered(row_nets(lower) | (row_nets(upper) if upper is not None else set()), nets)
        offsets = spaced(used, ARRAY_TRACK_PITCH)
        tracks = {net: y - CHANNEL_OFFSET - offset for net, offset in offsets.items()}
        y -= 2 * CHANNEL_OFFSET + max(offsets.values()) + side
        for column in range(columns):
            left = x0 + column * pitch_x
            if upper is not None:
                draw_unit(canvas, grid[upper, column], left, upper_bottom, side, tracks, False, 2000)
            draw_unit(canvas, grid[lower, column], left, y, side, tracks, True, 0)
        for net, track in tracks.items():
            canvas.box(MET2, x0 - 500, track - TRACK // 2, trunk_x[net] + 200, track + TRACK // 2)
            canvas.via1(trunk_x[net], track)
            low, high = reach.get(net, (track, track))
            reach[net] = (min(low, track), max(high, track))
        y -= CAP_SPACE
    return grid, {net: (x, *reach[net]) for net, x in trunk_x.items()}


# Draw the core

def main(output):
    ports, elements = read_subcircuit(CORE_NETLIST, "ladder_core")
    cells = [element for element in elements if element.model == "gm_kj"]
    capacitors = [element for element in elements if "cap_mim_m3_1" in element.model]
    odd = [element.name for element in elements if element not in cells and element not in capacitors]
    if odd:
        raise SystemExit(f"ladder_core holds elements that the layout does not draw: {' '.join(odd)}")
    print(f"ladder_core: {len(cells)} transconductors, {len(capacitors)} unit capacitors")
    sides = {(element.size("w"), element.size("l")) for element in capacitors}
    if len(sides) != 1 or len(set(next(iter(sides)))) != 1:
        raise SystemExit(f"the capacitors must all be one square unit, not {sorted(sides)}")
    side = next(iter(sides))[0]
    units = [Unit(element.name, element.nodes[0], element.nodes[1]) for element in capacitors]

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ladder_core")
    canvas = Canvas(layout, top)

    print("drawing gm_kj")
    plan = draw_transconductor(layout)
    for element in cells:
        if len(element.nodes) != len(plan.ports):
            raise SystemExit(f"{element.name} has {len(element.nodes)} nodes, gm_kj has {len(plan.ports)} ports")

    # Lay out the global channel below the cells
    track_order = ordered(ports, CORE_ORDER)
    widths = {net: SUPPLY_TRACK if net in ("VDD", "VSS") else GLOBAL_TRACK for net in track_order}
    global_y, y = {}, -3000
    for index, net in enumerate(track_order):
        if index:
            y -= GLOBAL_PITCH - GLOBAL_TRACK + GROUP_SPACE * (group_of(net) != group_of(track_order[index - 1]))
        global_y[net] = y - widths[net] // 2
        y -= widths[net]
    channel_bottom = y - 1000

    # Place the cells in a row, each port trunk down to its net's track
    reach = {}
    for index, element in enumerate(cells):
        x = index * plan.width
        top.insert(db.CellInstArray(plan.cell.cell_index(), db.Trans(x, 0)))
        for port, net in zip(plan.ports, element.nodes):
            if net not in global_y:
                raise SystemExit(f"{element.name} connects {port} to {net}, which is no port of ladder_core")
            trunk = x + plan.trunk_x[port]
            canvas.box(MET3, trunk - TRUNK // 2, global_y[net] - 200, trunk + TRUNK // 2, plan.bottom)
            canvas.via2(trunk, global_y[net])
            reach.setdefault(net, []).append(trunk)
    right = len(cells) * plan.width

    # Draw the capacitor array below the channel, its trunks up to it
    print("drawing the capacitor array")
    grid, trunks = draw_capacitors(canvas, units, side, "VSS", 2000, channel_bottom - 4000, right - 20000)
    for net, (x, lowest, _) in trunks.items():
        canvas.box(MET1, x - TRUNK // 2, lowest - 200, x + TRUNK // 2, global_y[net] + 200)
        canvas.via1(x, global_y[net])
        reach.setdefault(net, []).append(x)

    # Draw the global tracks, each only as long as its connections, and label the ports.
    # The supplies run the whole width so that a level above can reach them anywhere.
    for net in track_order:
        if net not in reach:
            raise SystemExit(f"the port {net} of ladder_core connects to nothing")
        left, end = min(reach[net]) - 1000, max(reach[net]) + 1000
        if net in ("VDD", "VSS"):
            left, end = -1000, right
        canvas.box(MET2, left, global_y[net] - widths[net] // 2, end, global_y[net] + widths[net] // 2)
        canvas.label(net, left + 500, global_y[net])

    # Report the arrangement
    counts = {}
    for unit in grid.values():
        key = unit.name.split("_")[0]
        counts[key] = counts.get(key, 0) + 1
    print("capacitor array: " + ", ".join(f"{key} {count}" for key, count in sorted(counts.items())))
    rows = max(row for row, _ in grid) + 1
    columns = max(column for _, column in grid) + 1
    for row in reversed(range(rows)):
        print("  " + " ".join("." if grid[row, column].name == "dummy" else grid[row, column].name.split("_")[0][1:]
                              for column in range(columns)))

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"wrote {output}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: ladder_core.py OUTPUT.gds")
    main(Path(sys.argv[1]))
