# ladder_core layout

import itertools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

import ladder_model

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

# Every pair is drawn a finger to each island, with a dummy gate at both ends. The kit's
# stress model then sees the same diffusion on both sides of every finger, and the
# replica and the mirror can draw their copies of the tails and loads in the same context.
# A dummy has its gate and both sides on the net beside it, so LVS drops it as shorted.
DUMMY_LENGTH = 650

# Rows from the bottom: the loads in the well, then the input pair farthest from it
ROW_ORDER = ["XM4", "XM3", "XM5", "XM2", "XM1"]

# Routing, in nm
STUB = 330
TRACK = 300
TRACK_PITCH = 600
CHANNEL_START = 1000
TRUNK = 400
TRUNK_PITCH = 1000
SUPPLY_TRACK = 3000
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

# Net orders. Each P net sits beside its N twin and every pair between VSS shields,
# so both sides of a node see the same neighbours.
CELL_ORDER = ["VSS", "OUTP", "OUTN", "VSS", "INP", "INN", "VSS", "SENSEP", "SENSEN", "VSS", "SP", "SN", "VSS",
              "TAIL", "BN", "BP", "VDD"]
CORE_ORDER = ["VSS", "INP", "INN", "VSS", "S1P", "N1P", "N1N", "S1N", "VSS", "S2P", "N2P", "N2N", "S2N", "VSS",
              "S3P", "OUTP", "OUTN", "S3N", "VSS", "BN", "BP", "VDD"]
ARRAY_ORDER = ["VSS", "N1P", "N1N", "VSS", "N2P", "N2N", "VSS", "OUTP", "OUTN", "VSS"]
NODES = {"IN": (("INP",), ("INN",)), "N1": (("N1P", "S1P"), ("N1N", "S1N")),
         "N2": (("N2P", "S2P"), ("N2N", "S2N")), "OUT": (("OUTP", "S3P"), ("OUTN", "S3N"))}
CELL_GAP = 1500
VSS_STRAP = 600
TWINS = {"INP": "INN", "OUTP": "OUTN", "SENSEP": "SENSEN", "SP": "SN"}
TWINS.update({negative: positive for positive, negative in list(TWINS.items())})
CORE_TWINS = {positive: negative for sides in NODES.values() for positive, negative in zip(*sides)}
CORE_TWINS.update({negative: positive for positive, negative in list(CORE_TWINS.items())})

# Floorplan of the cells, left to right, and whether each is mirrored. A node's P
# side sits where its N side would in a mirrored cell, and a cell wired crosswise
# (XT1, XG21, XG32, XT3 read their input N side on INP) counts the other way. The
# flags alone put the two sides of every node on one centroid. The order sets the
# ratios under a gradient: each gyrator cell faces its partner across the centre
# (XG12 with XG23, XG21 with XG32), as do the input cells and the terminations, which
# cancels the first-order error of passband gain and notch and leaves the edge's at
# 0.005% for 1%/mm. Of the 40,320 orders that tie there, this one has the least error
# for a bow. The script prints both and the best order that a search finds.
FLOORPLAN = [("XG32", False), ("XIN1", False), ("XG12", True), ("XT1", True),
             ("XT3", True), ("XG23", False), ("XIN2", True), ("XG21", False)]

# Supplies: the kit's metal 2 sheet resistance, and a cell's current at tt (2.3 uA a side)
MET2_SHEET = 0.125
CELL_CURRENT = 4.6e-6

# Gradient of g, 1%/mm in nm, and the pairs that set a cell's g
GRADIENT = 0.01 / 1e6
GAIN_PAIRS = ("XM1", "XM2")


def nm(value_um):
    return int(round(value_um * 200)) * 5


def snap(value):
    return int(round(value / 5)) * 5


def shielded(nets, preferred):
    """nets in the preferred order with its VSS shields, never two shields side by side."""
    chosen = [net for net in preferred if net in nets or net == "VSS"] + sorted(set(nets) - set(preferred))
    result = []
    for net in chosen:
        if net == "VSS" and result and result[-1] == "VSS":
            continue
        result.append(net)
    return result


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
    length: int = 0


def swapped(finger, device):
    """The P/N twin of a finger, turned end for end, as the mirror image about the pair's centre line."""
    left, right = (TWINS.get(net, net) for net in (finger.right, finger.left))
    return Finger(device.name, left, device.nodes[1], right, finger.length)


def plan_pair(first, second):
    """Fingers of two matched devices, a finger to each island between dummies: AB for one finger a side, and
    ABBA for two, with the B islands turned so that only twins or one net face each other across a gap."""
    kind = "pfet" if "pfet" in first.model else "nfet"
    pair = first.name[:-1]
    if first.size("l") < HEAD_WIDTH:
        raise SystemExit(f"{pair}: gates under {HEAD_WIDTH / 1000:g} um long would need staggered contact heads")
    count = first.fingers
    if count > 2:
        raise SystemExit(f"{pair}: dummy ends are drawn for one or two fingers a side, not {count}")
    length = first.size("l")

    if count == 1:
        lead = Finger(first.name, *first.nodes[:3], length)
        fingers = [lead, swapped(lead, second)]
    else:
        lead = Finger(first.name, *first.nodes[2::-1], length)
        twin = swapped(lead, second)
        fingers = [lead, twin] + [Finger(f.device, f.right, f.gate, f.left, length) for f in (twin, lead)]
    islands = [[Finger("dummy", f.left, f.left, f.left, DUMMY_LENGTH), f,
                Finger("dummy", f.right, f.right, f.right, DUMMY_LENGTH)] for f in fingers]
    return Row(pair, kind, count, first.size("w"), length, islands)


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
        self.width = max(right for _, _, _, right in self.gates()) if self.islands else 0

    def nets(self, order):
        return shielded({stub[1] for stub in self.stubs}, order)

    def gates(self):
        """(finger, gate's left x, island's left x, island's right x) for every finger, from the row's left end."""
        placed, x = [], 0
        for island in self.islands:
            right = x + sum(finger.length for finger in island) + (len(island) + 1) * STRIP
            at = x + STRIP
            for finger in island:
                placed.append((finger, at, x, right))
                at += finger.length + STRIP
            x = right + ISLAND_GAP
        return placed

    def diffusion(self):
        """(device, finger, sa, sb) in nm for every finger that is not a dummy: the diffusion from each
        gate edge to its island's end, which the kit's stress model reads as sa and sb."""
        counted, result = {}, []
        for finger, left, island_left, island_right in self.gates():
            if finger.device == "dummy":
                continue
            index = counted.get(finger.device, 0)
            counted[finger.device] = index + 1
            result.append((finger.device, index, left - island_left, island_right - left - finger.length))
        return result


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
    w = row.finger_width
    implant = PSDM if row.kind == "pfet" else NSDM
    canvas.box(implant, x0 - IMPLANT, y0 - IMPLANT, x0 + row.width + IMPLANT, y0 + w + IMPLANT)
    row.stubs = []
    for island in {(left, right) for _, _, left, right in row.gates()}:
        canvas.box(DIFF, x0 + island[0], y0, x0 + island[1], y0 + w)

    # Contact the source and drain strips
    for finger, left, island_left, _ in row.gates():
        strips = [(left - STRIP, finger.left), (left + finger.length, finger.right)]
        if left - STRIP != island_left:
            strips = strips[1:]
        for strip_left, net in strips:
            centre = x0 + strip_left + STRIP // 2
            low, high = contact_column(canvas, LICON, centre, y0 + 60, y0 + w - 60, CONTACT_PITCH)
            canvas.box(LI, centre - STUB // 2, low - 80, centre + STUB // 2, high + 80)
            mcon_low, _ = contact_column(canvas, MCON, centre, low - 80, high + 80, MCON_PITCH)
            row.stubs.append((centre, net, mcon_low - 80))

    # Draw the gates, each with a contact head above the diffusion
    for finger, left, _, _ in row.gates():
        left += x0
        centre = left + finger.length // 2
        contact = y0 + w + GATE_CONTACT
        canvas.box(POLY, left, y0 - ENDCAP, left + finger.length, y0 + w + ENDCAP)
        canvas.box(POLY, centre - HEAD_WIDTH // 2, y0 + w + 100, centre + HEAD_WIDTH // 2, y0 + w + HEAD)
        canvas.box(LICON, centre - CONTACT // 2, contact, centre + CONTACT // 2, contact + CONTACT)
        canvas.box(NPC, centre - 185, contact - 100, centre + 185, contact + CONTACT + 100)
        canvas.box(LI, centre - STUB // 2, contact - 80, centre + STUB // 2, contact + CONTACT + 80)
        canvas.box(MCON, centre - CONTACT // 2, contact, centre + CONTACT // 2, contact + CONTACT)
        row.stubs.append((centre, finger.gate, contact - 80))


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
    left: int
    right: int
    bottom: int
    rows: list
    row_x: dict
    row_y: dict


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
    planned = {row.pair: row for row in (plan_pair(*pair) for pair in pairs)}
    if sorted(planned) != sorted(ROW_ORDER):
        raise SystemExit(f"gm_kj's pairs {' '.join(sorted(planned))} differ from the rows {' '.join(ROW_ORDER)}")
    rows = [planned[name] for name in ROW_ORDER]
    for row in rows:
        print(f"  {row.pair}: {row.count} finger(s) of {row.finger_width / 1000:g}/{row.length / 1000:g} um "
              f"on each side, {len(row.islands)} diffusion island(s)")
    report_diffusion(rows)

    cell = layout.create_cell("gm_kj")
    canvas = Canvas(layout, cell)
    nets = shielded({node for device in devices for node in device.nodes[:3]} | set(ports), CELL_ORDER)
    device_width = max(row.width for row in rows)
    tap_left, tap_right = -600 - TAP_HEIGHT, device_width + 600 + TAP_HEIGHT
    trunks = [(net, tap_right + 1500 + index * TRUNK_PITCH + TRUNK // 2) for index, net in enumerate(nets)]
    trunk_x = {}
    for net, x in trunks:
        trunk_x.setdefault(net, []).append(x)
    landings = {x: [] for _, x in trunks}

    # End a track on its net's trunk, and a VSS track on every VSS trunk. Both tracks of a
    # pair run to the farther of their trunks, so that their ends face the same neighbour.
    def track_to_trunk(net, y, left):
        end = max(trunk_x[net][-1], *trunk_x.get(TWINS.get(net), [trunk_x[net][-1]]))
        canvas.box(MET2, left - 200, y - TRACK // 2, end + 200, y + TRACK // 2)
        for x in trunk_x[net]:
            canvas.via2(x, y)
            landings[x].append(y)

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
    row_y = {}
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

        # Take each stub up to its net's track, the lowest where a net has several
        x0 = snap((device_width - row.width) / 2)
        draw_row(canvas, row, x0, y)
        row_y[row.pair] = y + row.finger_width // 2
        channel = y + row.finger_width + CHANNEL_START
        tracks = [(net, channel + TRACK_PITCH // 2 + index * TRACK_PITCH) for index, net in enumerate(row.nets(nets))]
        lowest = {}
        for net, track_y in tracks:
            lowest.setdefault(net, track_y)
        # A stub of a pair runs on to its twin's track where that lies higher, so that the
        # ends of both stubs face the same shield and no stub end faces only one side's track
        for x, net, start in row.stubs:
            end = max(lowest[net], lowest.get(TWINS.get(net), lowest[net]))
            canvas.box(MET1, x - STUB // 2, start, x + STUB // 2, end + 160)
            canvas.via1(x, lowest[net])
        # Run every track from the row's first stub, so that a net on the outer fingers of ABBA
        # gets no longer track than its twin on the inner ones
        row_left = min(x for x, _, _ in row.stubs)
        for net, track_y in tracks:
            track_to_trunk(net, track_y, row_left)
        y = channel + len(tracks) * TRACK_PITCH + 400
        for x in (x0 - 600 - TAP_HEIGHT, x0 + row.width + 600):
            draw_tap_column(canvas, tap_kind, x, ring_bottom, y)
    if well_bottom is None:
        tap_to_trunk("VSS", draw_tap(canvas, "substrate", tap_left, tap_right, y))
    else:
        close_well(y)

    # Draw the trunks, the ports' down to the bottom edge. The two trunks of a pair share
    # their ends, for the same reason as the stubs.
    bottom = -1000
    for net, x in trunks:
        if not landings[x]:
            raise SystemExit(f"gm_kj: the trunk of {net} at {x / 1000:g} um meets no track")
    for net, x in trunks:
        ys = landings[x] + [y for twin_x in trunk_x.get(TWINS.get(net), []) for y in landings[twin_x]]
        low = bottom if net in ports else min(ys) - 200
        canvas.box(MET3, x - TRUNK // 2, low, x + TRUNK // 2, max(ys) + 200)
    missing = [port for port in ports if port not in trunk_x]
    if missing:
        raise SystemExit(f"gm_kj ports with no device: {' '.join(missing)}")
    box = cell.bbox()
    return CellPlan(cell, ports, trunk_x, box.left, box.right, bottom, rows, x_of_rows(rows, device_width), row_y)


def x_of_rows(rows, device_width):
    return {row.pair: snap((device_width - row.width) / 2) for row in rows}


def report_diffusion(rows):
    """Print the diffusion on both sides of every drawn finger."""
    for row in rows:
        for device, index, sa, sb in row.diffusion():
            print(f"  {device} finger {index}: sa {sa / 1000:.3f} um, sb {sb / 1000:.3f} um")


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
    """Place the units in point-symmetric pairs inside a ring of dummies. The two units of a pair are P/N
    twins (C1A and C1B, XCBP and XCBN), so that every unit's twin sees the twins of its neighbours, and the
    pairs are turned so that each capacitor, a bridge branch alone too, has the array's centre as its
    centroid. Returns {(row, column): Unit} and the array's rows and columns."""
    def twin(unit):
        return CORE_TWINS.get(unit.top, unit.top), CORE_TWINS.get(unit.bottom, unit.bottom)

    groups = {}
    for unit in units:
        groups.setdefault(min((unit.top, unit.bottom), twin(unit)), []).append(unit)
    pair_lists = []
    for key, members in groups.items():
        forward = [unit for unit in members if (unit.top, unit.bottom) == key]
        backward = [unit for unit in members if (unit.top, unit.bottom) != key]
        members = [unit for couple in zip(forward, backward) for unit in couple]
        members += forward[len(backward):] + backward[len(forward):]
        if len(members) % 2:
            members.append(None)
        pair_lists.append([members[index:index + 2] for index in range(0, len(members), 2)])

    # Take the fewest even number of rows that fits under the row of cells
    count = 2 * sum(len(pairs) for pairs in pair_lists)
    rows = 2
    while math.ceil(count / rows) + 2 > width_limit // pitch and rows < count:
        rows += 2
    columns = math.ceil(count / rows)

    # Spread the groups along the row. A group whose twin is another capacitor (a bridge
    # branch) is moved to columns mirrored about the centre, as the turns below need.
    sequence = spread([len(pairs) for pairs in pair_lists])
    for group, pairs in enumerate(pair_lists):
        first = pairs[0][0]
        if {first.top, first.bottom} == set(twin(first)):
            continue
        taken = [index for index, member in enumerate(sequence) if member == group]
        for low, high in zip(taken[:len(taken) // 2], reversed(taken)):
            mirror = len(sequence) - 1 - low
            sequence[high], sequence[mirror] = sequence[mirror], sequence[high]
    half = [(row, column) for row in range(rows // 2) for column in range(columns)]
    places = [[] for _ in pair_lists]
    for place, group in zip(half, sequence):
        places[group].append(place)

    # Turn each group's pairs so that either orientation alone sits about the centre
    grid = {}
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    for pairs, group_places in zip(pair_lists, places):
        def imbalance(turns):
            moments = [sum(turn * (place[axis] - centre[axis]) for turn, place in zip(turns, group_places))
                       for axis in (0, 1)]
            return abs(sum(turns)), abs(moments[1]) + abs(moments[0]), turns
        turns = min(imbalance(choice) for choice in itertools.product((1, -1), repeat=len(pairs)))[2]
        for pair, (row, column), turn in zip(pairs, group_places, turns):
            first, second = pair if turn > 0 else pair[::-1]
            grid[row + 1, column + 1] = first
            grid[rows - row, columns - column] = second
    for row in range(rows + 2):
        for column in range(columns + 2):
            if grid.get((row, column)) is None:
                grid[row, column] = Unit("dummy", ground, ground)
    return grid, rows + 2, columns + 2


def report_centroids(grid, pitch):
    """Print each capacitor's centroid from the array's centre, a capacitor being the units between two nets."""
    rows = max(row for row, _ in grid) + 1
    columns = max(column for _, column in grid) + 1
    places = {}
    for (row, column), unit in grid.items():
        if unit.name != "dummy":
            places.setdefault("-".join(sorted((unit.top, unit.bottom))), []).append((column, row))
    for name, group in sorted(places.items()):
        x, y = ((sum(place[axis] for place in group) / len(group) - (size - 1) / 2) * pitch / 1000
                for axis, size in ((0, columns), (1, rows)))
        print(f"  {name}: {len(group)} units, centroid {x + 0.0:+.3f}, {y + 0.0:+.3f} um from the array's centre")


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
    """Draw the array below y_top, two rows to each routing channel. Returns the arrangement and the trunks,
    as (net, x, lowest track). The trunks stand in the channels' order, so that a VSS trunk shields every pair."""
    pitch_x = side + CAP_SPACE
    grid, rows, columns = arrange_capacitors(units, ground, width_limit, pitch_x)
    used = shielded({net for unit in grid.values() for net in (unit.top, unit.bottom)}, ARRAY_ORDER)
    trunks = [(net, x0 + columns * pitch_x + 2000 + index * ARRAY_TRUNK_PITCH) for index, net in enumerate(used)]
    trunk_x = {}
    for net, x in trunks:
        trunk_x.setdefault(net, []).append(x)
    lowest = {}

    # Place the row pairs from the top down, each around a channel of shielded tracks
    y = y_top
    for lower in reversed(range(0, rows, 2)):
        upper = lower + 1 if lower + 1 < rows else None
        if upper is not None:
            y -= side
            upper_bottom = y
        tracks = [(net, y - CHANNEL_OFFSET - index * ARRAY_TRACK_PITCH) for index, net in enumerate(used)]
        landing = {}
        for net, track in tracks:
            landing.setdefault(net, track)
        y -= 2 * CHANNEL_OFFSET + (len(tracks) - 1) * ARRAY_TRACK_PITCH + side
        for column in range(columns):
            left = x0 + column * pitch_x
            if upper is not None:
                draw_unit(canvas, grid[upper, column], left, upper_bottom, side, landing, False, 2000)
            draw_unit(canvas, grid[lower, column], left, y, side, landing, True, 0)

        # Run both tracks of a pair to the farther of their trunks, and every shield to the last shield trunk
        for net, track in tracks:
            ends = trunk_x[net] if net == ground else trunk_x[net][:1]
            end = max(ends + trunk_x.get(CORE_TWINS.get(net), []))
            canvas.box(MET2, x0 - 500, track - TRACK // 2, end + 200, track + TRACK // 2)
            for x in ends:
                canvas.via1(x, track)
                lowest[x] = min(lowest.get(x, track), track)
        y -= CAP_SPACE
    return grid, [(net, x, lowest[x]) for net, x in trunks]


# Check the floorplan against a gradient

def report_placement(plan, placed):
    """Print, for every node, the distance between the centroids of the device terminals on its two sides, and
    on each side how many terminals belong to a device that lies left or right of its twin. A linear gradient
    along the row leaves a node's P/N balance alone when its two sides share one centroid."""
    terminals = []
    for row in plan.rows:
        x0 = plan.row_x[row.pair]
        for finger, left, _, _ in row.gates():
            if finger.device == "dummy":
                continue
            for net, x in ((finger.left, left - STRIP // 2), (finger.gate, left + finger.length // 2),
                           (finger.right, left + finger.length + STRIP // 2)):
                terminals.append((net, x0 + x, row.pair))
    side_of = {net: (node, index) for node, sides in NODES.items() for index, nets in enumerate(sides) for net in nets}
    middle = {row.pair: plan.row_x[row.pair] + row.width / 2 for row in plan.rows}
    print("node   P-N (um)   P side's devices left/right   N side's")
    for node in NODES:
        sums = [[0.0, 0], [0.0, 0]]
        split = [[0, 0], [0, 0]]
        for element, trans in placed:
            ports = dict(zip(plan.ports, element.nodes))
            for net, x, pair in terminals:
                found = side_of.get(ports.get(net))
                if found and found[0] == node:
                    sums[found[1]][0] += trans.trans(db.Point(x, 0)).x
                    sums[found[1]][1] += 1
                    on_right = (x > middle[pair]) != trans.is_mirror()
                    split[found[1]][on_right] += 1
        p_centroid, n_centroid = (total / count / 1000 for total, count in sums)
        print(f"{node:5s} {p_centroid - n_centroid:+8.3f}   {split[0][0]:>12d}/{split[0][1]:<12d}     "
              f"{split[1][0]}/{split[1][1]}")


def placement(slot, mirrored, plan, pitch):
    """The transformation that puts gm_kj in a slot of the row, mirrored about its own centre line or not."""
    start = slot * pitch
    if mirrored:
        return db.Trans(db.Trans.M90, start + plan.right, 0)
    return db.Trans(start - plan.left, 0)


def gain_centre(plan, trans):
    """The centroid of a placed cell's input and degeneration gates, which set its g."""
    points = []
    for row in plan.rows:
        if row.pair not in GAIN_PAIRS:
            continue
        for finger, left, _, _ in row.gates():
            if finger.device != "dummy":
                points.append(trans.trans(db.Point(plan.row_x[row.pair] + left + finger.length // 2,
                                                   plan.row_y[row.pair])))
    return sum(point.x for point in points) / len(points), sum(point.y for point in points) / len(points)


def report_gradient(ladder, plan, placed, pitch):
    """Print each cell's share in the passband gain, the notch and the edge, the first-order error of each for
    a linear gradient of g in x and in y, and the best that any order of the slots with these flags reaches."""
    sensitivities = ladder.sensitivities()
    nominal = ladder.figures({cell.name: ladder_model.NOMINAL_G for cell in ladder.cells})
    print(f"ladder model: notch {nominal['notch'] / 1000:.1f} kHz, edge {nominal['edge'] / 1000:.1f} kHz "
          f"at g = {ladder_model.NOMINAL_G * 1e6:g} uA/V, schematic capacitor counts, no wiring")
    centres = {element.name: gain_centre(plan, trans) for element, trans in placed}
    print("cell   slot  x (um)    d ln gain  d ln notch  d ln edge   per d ln g")
    for slot, (element, _) in enumerate(placed):
        name = element.name
        print(f"{name:6s} {slot + 1:4d}  {centres[name][0] / 1000:7.2f}  " +
              "  ".join(f"{sensitivities[figure][name]:+9.4f}" for figure in ladder_model.FIGURES))
    for axis in (0, 1):
        mean = sum(centre[axis] for centre in centres.values()) / len(centres)
        offsets = {name: centre[axis] - mean for name, centre in centres.items()}
        errors = ladder_model.gradient_errors(sensitivities, offsets, GRADIENT)
        print(f"gradient of g in {'xy'[axis]}, 1%/mm: " +
              ", ".join(f"{figure} {round(100 * errors[figure], 6) + 0.0:+.4f}%" for figure in ladder_model.FIGURES))

    # Rank every order of the slots, each cell keeping its flag
    flags = dict(FLOORPLAN)
    slots = [{name: gain_centre(plan, placement(slot, flags[name], plan, pitch))[0] for name in flags}
             for slot in range(len(FLOORPLAN))]
    best = ladder_model.best_orders(sensitivities, list(flags), slots, keep=1)[0]
    print(f"best of the {math.factorial(len(flags))} orders: {' '.join(best[2])}, largest error "
          f"{100 * best[0] * GRADIENT:.4f}% at 1%/mm in x")


# Check the supplies

def rail_drop(taps, feeds, width, sheet=MET2_SHEET):
    """Drop in volts at each tap of a straight rail held at its feeds, taps as (x, amperes), x and width in nm."""
    if not feeds:
        raise ValueError("a rail needs a feed")
    if width <= 0:
        raise ValueError(f"rail width {width} nm")
    points = sorted({x for x, _ in taps} | set(feeds))
    free = [x for x in points if x not in feeds]
    index = {x: position for position, x in enumerate(free)}
    rows = [[0j] * len(free) for _ in free]
    right = [0j] * len(free)
    for x, current in taps:
        if x in index:
            right[index[x]] += current
    for a, b in zip(points, points[1:]):
        conductance = width / (sheet * (b - a))
        for here, there in ((a, b), (b, a)):
            if here in index:
                rows[index[here]][index[here]] += conductance
                if there in index:
                    rows[index[here]][index[there]] -= conductance
    drop = ladder_model.solve(rows, right) if free else []
    return [drop[index[x]].real if x in index else 0.0 for x, _ in taps]


def report_supplies(placed, plan, rails):
    """Print the drop along each supply rail at every slot, fed from both pins and from the left pin alone."""
    for net, (feeds, width) in rails.items():
        taps, slot_of = [], []
        for slot, (element, trans) in enumerate(placed):
            port = plan.ports[element.nodes.index(net)]
            xs = [trans.trans(db.Point(local, 0)).x for local in plan.trunk_x[port]]
            taps += [(x, CELL_CURRENT / len(xs)) for x in xs]
            slot_of += [slot] * len(xs)
        for label, used in (("both pins", feeds), ("left pin alone", feeds[:1])):
            drops = rail_drop(taps, used, width)
            by_slot = [max(drop for drop, owner in zip(drops, slot_of) if owner == slot) for slot in range(len(placed))]
            print(f"{net} rail, {width / 1000:g} um of metal 2, {label}, {CELL_CURRENT * 1e6:g} uA a cell: "
                  f"drop by slot (mV) " + " ".join(f"{1000 * drop:.3f}" for drop in by_slot) +
                  f", worst {1000 * max(by_slot):.3f} mV")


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

    # Lay out the global channel below the cells, the first VSS track being the supply
    track_order = shielded(set(ports), CORE_ORDER)
    global_tracks, y = [], -3000
    for index, net in enumerate(track_order):
        width = SUPPLY_TRACK if net == "VDD" or (net == "VSS" and "VSS" not in track_order[:index]) else GLOBAL_TRACK
        if index:
            y -= GLOBAL_PITCH - GLOBAL_TRACK
        global_tracks.append((net, y - width // 2, width))
        y -= width
    global_y = {}
    for net, track_y, _ in global_tracks:
        global_y.setdefault(net, track_y)
    channel_bottom = y - 1000

    # Place the cells by the floorplan, each port trunk down to its net's track. A cell's
    # VSS trunks run on through the channel to the last shield, so that its pairs of
    # trunks stay shielded from each other down to their tracks, and the two trunks of
    # a pair run down to the lower of their tracks, so that both ends face one neighbour.
    shield_tracks = [track_y for net, track_y, _ in global_tracks if net == "VSS"]
    named = {element.name: element for element in cells}
    if sorted(named) != sorted(name for name, _ in FLOORPLAN):
        raise SystemExit(f"the floorplan places {' '.join(name for name, _ in FLOORPLAN)}, "
                         f"the schematic holds {' '.join(sorted(named))}")
    pitch = plan.right - plan.left + CELL_GAP
    reach, placed = {}, []
    for slot, (name, mirrored) in enumerate(FLOORPLAN):
        element = named[name]
        trans = placement(slot, mirrored, plan, pitch)
        top.insert(db.CellInstArray(plan.cell.cell_index(), trans))
        placed.append((element, trans))
        for port, net in zip(plan.ports, element.nodes):
            if net not in global_y:
                raise SystemExit(f"{element.name} connects {port} to {net}, which is no port of ladder_core")
            landings = shield_tracks if net == "VSS" else [global_y[net]]
            depth = min(landings)
            if port in TWINS:
                depth = min(depth, global_y[element.nodes[plan.ports.index(TWINS[port])]])
            for local in plan.trunk_x[port]:
                trunk = trans.trans(db.Point(local, 0)).x
                canvas.box(MET3, trunk - TRUNK // 2, depth - 200, trunk + TRUNK // 2, plan.bottom)
                for track_y in landings:
                    canvas.via2(trunk, track_y)
                reach.setdefault(net, []).append(trunk)
    right = len(FLOORPLAN) * pitch - CELL_GAP
    report_placement(plan, placed)
    try:
        ladder = ladder_model.Ladder.from_schematic([(element.name, element.nodes) for element in cells],
                                                    [tuple(element.nodes[:2]) for element in capacitors])
    except ladder_model.ModelError as error:
        raise SystemExit(f"ladder model: {error}") from None
    report_gradient(ladder, plan, placed, pitch)

    # Draw the capacitor array below the channel, its trunks up to it
    print("drawing the capacitor array")
    grid, trunks = draw_capacitors(canvas, units, side, "VSS", 2000, channel_bottom - 4000, right - 20000)
    for net, x, lowest in trunks:
        canvas.box(MET1, x - TRUNK // 2, lowest - 200, x + TRUNK // 2, global_y[net] + 200)
        canvas.via1(x, global_y[net])
        reach.setdefault(net, []).append(x)

    # Draw the global tracks, each only as long as its connections, and label the ports.
    # The supplies and shields run the whole width, and a strap at each end joins the
    # shields to the VSS supply. The supplies carry a pin at each end, because fed from
    # one end alone the far cells would sit about 1 mV below VDD.
    rails = {}
    for net, track_y, width in global_tracks:
        if net not in reach:
            raise SystemExit(f"the port {net} of ladder_core connects to nothing")
        span = reach[net] + reach.get(CORE_TWINS.get(net), [])
        left, end = min(span) - 1000, max(span) + 1000
        if net in ("VDD", "VSS"):
            left, end = -1000 - VSS_STRAP - 1000, right + VSS_STRAP + 1000
        canvas.box(MET2, left, track_y - width // 2, end, track_y + width // 2)
        if track_y != global_y[net]:
            continue
        canvas.label(net, left + 500, track_y)
        if net in ("VDD", "VSS"):
            canvas.label(net, end - 500, track_y)
            rails[net] = ([left + 500, end - 500], width)
    for x in (-1500 - VSS_STRAP // 2, right + 500 + VSS_STRAP // 2):
        canvas.box(MET3, x - VSS_STRAP // 2, min(shield_tracks) - 200, x + VSS_STRAP // 2, max(shield_tracks) + 200)
        for track_y in shield_tracks:
            canvas.via2(x, track_y)

    report_supplies(placed, plan, rails)

    # Report the arrangement
    counts = {}
    for unit in grid.values():
        key = unit.name.split("_")[0]
        counts[key] = counts.get(key, 0) + 1
    print("capacitor array: " + ", ".join(f"{key} {count}" for key, count in sorted(counts.items())))
    report_centroids(grid, side + CAP_SPACE)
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
