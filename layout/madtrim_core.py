# Draws madtrim_pair and madtrim_load with the kit's PCells (run by `make layout`)
from pathlib import Path

import klayout.db as db

from spice import madtrim_load

ROOT = Path(__file__).resolve().parent.parent

# Pair sizes
PAIR_UNIT = {"w": "2u", "l": "10u", "ng": 4}       # one half of an N1/N2 unit
CASCODE_UNIT = {"w": "0.3u", "l": "10u", "ng": 1}  # one device of the N3 and N4 stacks
N2_UNITS = 12
N3_UNITS = 8
N4_UNITS = 8
PAIR_GROUPS = (4, 5, 4)   # units between tie rows, N1 in the middle of the middle group
CASCODE_ROWS = 4

# Load sizes
LOAD_ROW = 16      # trimmed units a row
FIXED_ROW = 5      # fixed devices a row

# Layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# Spacings in um
RING = 1.0          # substrate tie width
RING_GAP = 0.5      # between tie bars, bridged in Metal1
EDGE = 1.0          # tie to the first device
GAP = 1.0           # device to device, room for a gate contact
CLEAR = 0.5         # row to tie, track to row
TRACK_PITCH = 0.6
FIRST_TRACK = 0.45   # poly bar to the first track
TRACK_WIDTH = 0.3
STRIP_WIDTH = 0.26
MIN_STRIP = 0.4
CONTACT = 0.16
CONTACT_SHIFT = 0.45  # gate contact left of its device's active
PAD = 0.28          # Metal1 over a gate contact
BAR = 0.30          # poly bar under a row, also the poly around its contact
VIA = 0.19
COLUMN_WIDTH = 0.3
METAL1_SPACE = 0.18


class LayoutError(Exception):
    """Raised rather than SystemExit, which klayout -zz ends with status 0 and no message."""


def um(value):
    return int(round(value * 1000))


def size_of(text):
    """'w=0.5u l=1.2u' as PCell parameters."""
    fields = dict(part.split("=") for part in text.split())
    return {"w": fields["w"], "l": fields["l"], "ng": int(fields.get("ng", 1))}


class Device:
    def __init__(self, size, source, gate, drain, abut=False, at=None):
        self.size, self.source, self.gate, self.drain = size, source, gate, drain
        self.abut = abut    # shares its source diffusion with the drain of the device on its left
        self.at = at        # left edge of the active, when the row must line up with another

    @property
    def dummy(self):
        return self.source == self.gate == self.drain == "VSS"


def dummy(size, abut=False, at=None):
    return Device(size, "VSS", "VSS", "VSS", abut, at)


class Row:
    def __init__(self, devices, up=(), down=()):
        self.devices, self.up, self.down = devices, list(up), list(down)


class Tap:
    pass


class Shape:
    """A PCell variant as the script needs it: strips (x, bottom, top), fingers and active box."""

    def __init__(self, cell, strips, fingers, active):
        self.cell, self.strips, self.fingers, self.active = cell, strips, fingers, active
        self.poly_bottom = min(finger.bottom for finger in fingers)
        self.poly_top = max(finger.top for finger in fingers)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.name = name
        self.top = self.layout.create_cell(name)
        self.shapes = {}
        self.tracks = {}    # (channel, net) -> [y, x_min, x_max]
        self.drops = []     # (channel, net, x1, y1, x2, y2) of every Metal1 run to a track

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, net, x, y):
        self.square(PIN[layer], x, y, 0.2)
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(net, um(x), um(y)))

    def boxes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]

    def pcell(self, kind, params):
        """A static copy of one PCell variant, named after this cell so that two GDS files never clash."""
        proxy = self.layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
        if proxy is None:
            raise LayoutError(f"no PCell {kind}: run with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
        cell = self.layout.cell(self.layout.convert_cell_to_static(proxy.cell_index()))
        self.layout.delete_cell(proxy.cell_index())
        cell.name = f"{self.name}_{kind}_{sum(1 for _ in self.layout.each_cell())}"
        return cell

    def shape(self, size):
        key = tuple(sorted(size.items()))
        if key not in self.shapes:
            cell = self.pcell("nmos", size)
            metal = self.boxes(cell, METAL1)
            strips = []
            for x in sorted({round(box.center().x, 3) for box in self.boxes(cell, CONT)}):
                column = [box for box in metal if box.left <= x <= box.right]
                strips.append((x, min(box.bottom for box in column), max(box.top for box in column)))
            fingers = sorted(self.boxes(cell, GATPOLY), key=lambda box: box.left)
            active = db.Region(cell.begin_shapes_rec(self.layout.layer(*ACTIV))).bbox().to_dtype(self.layout.dbu)
            self.shapes[key] = Shape(cell, strips, fingers, active)
        return self.shapes[key]

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))

    def to_track(self, x, y, channel, net, width=STRIP_WIDTH):
        """Metal1 from (x, y) to the net's track in the channel, with a Via1 there."""
        entry = self.tracks[(channel, net)]
        entry[1], entry[2] = min(entry[1], x), max(entry[2], x)
        reach = VIA / 2 + 0.05
        box = (x - width / 2, min(y, entry[0]) - reach, x + width / 2, max(y, entry[0]) + reach)
        self.drops.append((channel, net, *box))
        self.box(METAL1, *box)
        self.square(VIA1, x, entry[0], VIA)


def gate_groups(row):
    """Runs of neighbouring devices on one gate net, which share a poly bar."""
    groups = []
    for index, device in enumerate(row.devices):
        if groups and groups[-1][0] == device.gate:
            groups[-1][1].append(index)
        else:
            groups.append((device.gate, [index]))
    return groups


def tied_inside(position, groups):
    """A dummy group with devices on both sides reaches VSS through a track, not along its bar."""
    return groups[position][0] == "VSS" and 0 < position < len(groups) - 1


def channel_nets(above, below):
    """Tracks from the top: gates and nets of the row above, nets shared by both rows, nets of the row below.
    Strips from above then stop above every strip from below, except where two shared nets cross, which
    `crossed_drops` refuses."""
    upper = []
    if above is not None:
        groups = gate_groups(above)
        upper = [net for position, (net, _) in enumerate(groups) if net != "VSS" or tied_inside(position, groups)]
        upper = list(dict.fromkeys(upper + above.down))
    lower = [] if below is None else list(dict.fromkeys(below.up))
    shared = [net for net in upper if net in lower]
    return [net for net in upper if net not in shared] + shared + [net for net in lower if net not in shared]


def crossed_drops(drawing):
    """Metal1 runs of two nets in one channel that touch or stand closer than M1.b."""
    found = []
    for number, (channel, net, *box) in enumerate(drawing.drops):
        for other_channel, other_net, *other in drawing.drops[number + 1:]:
            if channel == other_channel and net != other_net and all(
                    box[k] < other[k + 2] + METAL1_SPACE and other[k] < box[k + 2] + METAL1_SPACE for k in (0, 1)):
                found.append((channel, net, other_net))
    return found


def place_row(drawing, devices):
    """Left edge of every device and the right end of the row."""
    places, previous = [], None
    for device in devices:
        shape = drawing.shape(device.size)
        if device.at is not None:
            x = device.at - shape.active.left
        elif previous is None:
            x = RING + EDGE - shape.active.left
        elif device.abut:
            x = previous[0] + previous[1].strips[-1][0] - shape.strips[0][0]
        else:
            x = previous[0] + previous[1].active.right + GAP - shape.active.left
        places.append(x)
        previous = (x, shape)
    return places, previous[0] + previous[1].active.right


def build(drawing, stack, columns, ports):
    """Draws a stack of rows and tie rows, top down, and returns (drawing, width, height).

    Every device strip that leaves its row runs in Metal1 straight up or down to a Metal2 track of its net
    in the channel next to the row; gates reach their tracks from a contact on a poly bar under the row.
    Tracks of one net in different channels meet on a Metal3 column at the x that `columns` gives.
    Dummies tie gate, source and drain on a Metal1 bar at their contact, which runs into the ring.
    """
    name = drawing.name

    # x of every device, left to right
    places, right = {}, 0.0
    for index, row in enumerate(stack):
        if isinstance(row, Row):
            places[index], end = place_row(drawing, row.devices)
            right = max(right, end)
    width = right + EDGE + RING

    # y of every row, track and tie, top down from 0
    bases, taps, y = {}, [], 0.0
    for index, item in enumerate(stack):
        above = stack[index - 1] if index else None
        below = stack[index + 1] if index + 1 < len(stack) else None
        if isinstance(item, Tap):
            if index:
                y -= CLEAR
            taps.append(y)
            y -= RING
            continue
        if not isinstance(above, Row):
            y -= CLEAR
            nets = channel_nets(None, item)
            for number, net in enumerate(nets):
                y -= TRACK_WIDTH / 2 if number == 0 else TRACK_PITCH
                drawing.tracks[(index, net)] = [y, 1e9, -1e9]
            if nets:
                y -= TRACK_WIDTH / 2
        y -= CLEAR
        shapes = [drawing.shape(device.size) for device in item.devices]
        base = y - max(shape.poly_top for shape in shapes)
        bases[index] = base
        y = base + min(shape.poly_bottom for shape in shapes) - BAR
        nets = channel_nets(item, below if isinstance(below, Row) else None)
        for number, net in enumerate(nets):
            y -= FIRST_TRACK if number == 0 else TRACK_PITCH
            drawing.tracks[(index + 1, net)] = [y, 1e9, -1e9]
        if nets:
            y -= TRACK_WIDTH / 2
    height = -y

    # devices, strips and gates, moved up by the height so that the cell sits at the origin
    shift = height
    for track in drawing.tracks.values():
        track[0] += shift
    for index, base in bases.items():
        row, base = stack[index], base + shift
        shapes = [drawing.shape(device.size) for device in row.devices]
        strips = {}
        for device, shape, x in zip(row.devices, shapes, places[index]):
            drawing.place(shape.cell, x, base)
            for number, (strip_x, bottom, top) in enumerate(shape.strips):
                net = device.source if number % 2 == 0 else device.drain
                key = round(x + strip_x, 3)
                if strips.get(key, (net,))[0] != net:
                    raise LayoutError(f"{name}: abutted diffusion joins {net} and {strips[key][0]}")
                strips[key] = (net, base + (bottom + top) / 2, device.dummy, top - bottom)
        for strip_x, (net, strip_y, is_dummy, length) in strips.items():
            # the PCell's own strip is short of Metal1's minimum area (M1.d) at these widths
            length = max(length, MIN_STRIP)
            drawing.box(METAL1, strip_x - STRIP_WIDTH / 2, strip_y - length / 2, strip_x + STRIP_WIDTH / 2, strip_y + length / 2)
            if is_dummy:
                continue
            if net in row.up:
                drawing.to_track(strip_x, strip_y, index, net)
            elif net in row.down:
                drawing.to_track(strip_x, strip_y, index + 1, net)

        bar_bottom = base + min(shape.poly_bottom for shape in shapes) - BAR
        contact_y = bar_bottom + BAR / 2
        groups = gate_groups(row)
        for position, (net, members) in enumerate(groups):
            first = members[0]
            contact_x = places[index][first] + shapes[first].active.left - CONTACT_SHIFT
            fingers = [(places[index][member] + finger.left, places[index][member] + finger.right,
                        base + finger.bottom) for member in members for finger in shapes[member].fingers]
            bar_top = max(finger[2] for finger in fingers)
            drawing.box(GATPOLY, contact_x - BAR / 2, bar_bottom, max(finger[1] for finger in fingers), bar_top)
            drawing.square(CONT, contact_x, contact_y, CONTACT)
            drawing.square(METAL1, contact_x, contact_y, PAD)
            if net != "VSS":
                drawing.to_track(contact_x, contact_y, index + 1, net, PAD)
                continue
            # dummies: gate, source and drain on one Metal1 bar at the contact
            dummy_strips = [(x, strip_y) for x, (strip_net, strip_y, is_dummy, _) in strips.items()
                            if is_dummy and min(f[0] for f in fingers) - 0.5 < x < max(f[1] for f in fingers) + 0.5]
            left, right_end = contact_x - PAD / 2, max(x for x, _ in dummy_strips) + STRIP_WIDTH / 2
            if position == 0:
                left = RING / 2
            if position == len(groups) - 1:
                right_end = width - RING / 2
            drawing.box(METAL1, left, contact_y - PAD / 2, right_end, contact_y + PAD / 2)
            for x, strip_y in dummy_strips:
                drawing.box(METAL1, x - STRIP_WIDTH / 2, contact_y, x + STRIP_WIDTH / 2, strip_y)
            if tied_inside(position, groups):
                drawing.to_track(contact_x, contact_y, index + 1, "VSS", PAD)

    crossed = crossed_drops(drawing)
    if crossed:
        raise LayoutError(f"{name}: Metal1 runs of two nets meet in a channel: {crossed[:3]}")

    # VSS tracks end on the left tie
    for (channel, net), track in drawing.tracks.items():
        if net == "VSS":
            track[1] = RING / 2
            drawing.square(VIA1, RING / 2, track[0], VIA)

    # columns in Metal3; a port's runs to the top edge
    top = height
    for net, x in columns.items():
        ys = []
        for (channel, track_net), track in drawing.tracks.items():
            if track_net == net and track[1] <= track[2]:
                track[1], track[2] = min(track[1], x), max(track[2], x)
                drawing.square(VIA2, x, track[0], VIA)
                ys.append(track[0])
        if not ys:
            raise LayoutError(f"{name}: column for {net}, which has no track")
        upper = top if net in ports else max(ys) + VIA / 2 + 0.05
        drawing.box(METAL3, x - COLUMN_WIDTH / 2, min(ys) - VIA / 2 - 0.05, x + COLUMN_WIDTH / 2, upper)
        if net in ports:
            drawing.label(METAL3, net, x, upper - 0.2)

    for (channel, net), track in drawing.tracks.items():
        if track[1] > track[2]:
            raise LayoutError(f"{name}: track {net} in channel {channel} has nothing on it")
        drawing.box(METAL2, track[1] - 0.25, track[0] - TRACK_WIDTH / 2, track[2] + 0.25, track[0] + TRACK_WIDTH / 2)

    # substrate-tie ring and tie rows
    taps = [y + shift for y in taps]
    horizontal = drawing.pcell("ptap1", {"w": f"{width:.3f}u", "l": f"{RING}u"})
    drawing.place(horizontal, 0, 0)
    drawing.place(horizontal, 0, top - RING)
    side_length = top - 2 * (RING + RING_GAP)
    vertical = drawing.pcell("ptap1", {"w": f"{RING}u", "l": f"{side_length:.3f}u"})
    drawing.place(vertical, 0, RING + RING_GAP)
    drawing.place(vertical, width - RING, RING + RING_GAP)
    for x in (0, width - RING):
        drawing.box(METAL1, x + 0.08, RING - 0.3, x + RING - 0.08, RING + RING_GAP + 0.4)
        drawing.box(METAL1, x + 0.08, top - RING + 0.3, x + RING - 0.08, top - RING - RING_GAP - 0.4)
    inner = [y for y in taps if RING < y < top - RING]
    if inner:
        tie_row = drawing.pcell("ptap1", {"w": f"{width - 2 * (RING + RING_GAP):.3f}u", "l": f"{RING}u"})
        for y in inner:
            drawing.place(tie_row, RING + RING_GAP, y - RING)
            drawing.box(METAL1, 0.08, y - RING + 0.1, RING + RING_GAP + 0.5, y - 0.1)
            drawing.box(METAL1, width - RING - RING_GAP - 0.5, y - RING + 0.1, width - 0.08, y - 0.1)

    # port labels
    for net in ports:
        if net == "VSS":
            drawing.label(METAL1, net, width / 2, top - RING / 2)
        elif net not in columns:
            entries = [track for (channel, track_net), track in drawing.tracks.items() if track_net == net]
            if not entries:
                raise LayoutError(f"{name}: port {net} is not on any track")
            drawing.label(METAL2, net, (entries[0][1] + entries[0][2]) / 2, entries[0][0])
    return drawing, width, height


def pair():
    drawing = Drawing("madtrim_pair")
    unit, cascode = PAIR_UNIT, CASCODE_UNIT
    finger = dict(unit, ng=1, w=f"{float(unit['w'][:-1]) / unit['ng']:g}u")

    def framed(*devices):
        return [dummy(finger), *devices, dummy(finger)]

    # N1 in the middle unit of the middle group, N2 around it; every unit is drawn alike
    units = [("D2", f"N2M{chr(ord('A') + n)}", "X") for n in range(N2_UNITS)]
    units.insert(N2_UNITS // 2, ("D1", "N1M", "VSS"))
    if sum(PAIR_GROUPS) != len(units) or PAIR_GROUPS != PAIR_GROUPS[::-1]:
        raise LayoutError(f"groups {PAIR_GROUPS} do not place {len(units)} units symmetrically")
    stack, start = [Tap()], 0
    for size in PAIR_GROUPS:
        stack.append(Row(framed(dummy(unit))))
        for drain, middle, source in units[start:start + size]:
            stack.append(Row(framed(Device(unit, middle, "G", drain)), up=[drain], down=[middle]))
            stack.append(Row(framed(Device(unit, source, "G", middle)), up=[middle], down=[source]))
        stack.append(Row(framed(dummy(unit))))
        stack.append(Tap())
        start += size

    blank = [dummy(cascode) for _ in range((N3_UNITS + N4_UNITS) // CASCODE_ROWS + 2)]
    stack += [Row(blank), *cascode_rows(cascode), Row(blank), Tap()]

    first = RING + EDGE + drawing.shape(finger).active.right + GAP
    columns = {net: first + 2.0 + offset for offset, net in enumerate(["G", "X", "D2", "D1", "D3", "GS"])}
    return build(drawing, stack, columns, ["D1", "D2", "D3", "G", "X", "GS", "VSS"])


def cascode_rows(size):
    """N3 and N4 in rows of N3 N4 N4 N3 and N4 N3 N3 N4, so that both centroids sit in the middle.

    N3 runs down the rows from D3 and N4 up them from VSS, each left to right in even rows and right to
    left in odd ones. Every link between two rows is then a pair of strips that no strip of the other
    stack's link stands under or over.
    """
    per_row = (N3_UNITS + N4_UNITS) // CASCODE_ROWS
    if N3_UNITS != N4_UNITS or per_row * CASCODE_ROWS != N3_UNITS + N4_UNITS or per_row % 4:
        raise LayoutError("N3 and N4 are drawn as equal stacks in rows of N3 N4 N4 N3")
    n3 = [("D3" if k == 0 else f"N3M{k}", "X" if k == N3_UNITS - 1 else f"N3M{k + 1}") for k in range(N3_UNITS)]
    n4 = [("X" if k == 0 else f"N4M{k}", "VSS" if k == N4_UNITS - 1 else f"N4M{k + 1}") for k in range(N4_UNITS)]
    half = per_row // 2

    rows = []
    for row in range(CASCODE_ROWS):
        slots = interleave(half, half)
        if row % 2:
            slots = ["N4" if kind == "N3" else "N3" for kind in slots]
        from_bottom = CASCODE_ROWS - 1 - row
        pick = {"N3": n3[row * half:(row + 1) * half], "N4": n4[from_bottom * half:(from_bottom + 1) * half]}
        devices = [None] * per_row
        for kind, chain in pick.items():
            places = [k for k, slot in enumerate(slots) if slot == kind]
            for place, (drain, source) in zip(places if row % 2 == 0 else places[::-1], chain):
                devices[place] = Device(size, source, "GS", drain)
        rows.append(devices)

    # links go to the row that shares them, other nets to the nearer edge of the block
    nets = [{net for device in devices for net in (device.source, device.drain)} for devices in rows]
    stack = []
    for row, devices in enumerate(rows):
        above = nets[row - 1] if row else set()
        below = nets[row + 1] if row + 1 < len(rows) else set()
        up, down = [], []
        for net in sorted(nets[row]):
            if net in above or net not in below and row < CASCODE_ROWS / 2:
                up.append(net)
            else:
                down.append(net)
        stack.append(Row([dummy(size), *devices, dummy(size)], up=up, down=down))
    return stack


def interleave(many, few):
    """Slots for two stacks with both centroids in the middle, such as N4 N3 N4 N4 N3 N4."""
    slots = ["N4"] * (many + few)
    total = many + few
    for k in range(few // 2):
        position = round((k + 0.5) * total / few - 0.5)
        slots[position] = slots[total - 1 - position] = "N3"
    if few % 2:
        slots[total // 2] = "N3"
    return slots


def load():
    drawing = Drawing("madtrim_load")
    unit, switch = size_of(madtrim_load.UNIT), size_of(madtrim_load.SWITCH)
    fixed = size_of(madtrim_load.FIXED_UNIT)

    # the stack from VREF down, as the generator names it: the long devices, the segments with
    # their switches, and the short fixed units
    tail, node = [], "VREF"
    for index in range(madtrim_load.FIXED_UNITS):
        below = f"T{len(madtrim_load.SEGMENTS)}" if index == madtrim_load.FIXED_UNITS - 1 else f"F{index + 1}"
        tail.append((node, "VREF", below))
        node = below
    chain, switches, top = [], {}, node
    for bit in madtrim_load.SEGMENTS:
        bottom = f"T{bit}"
        for index in range(1 << bit):
            below = bottom if index == (1 << bit) - 1 else f"S{bit}_{index + 1}"
            chain.append((top if index == 0 else chain[-1][2], "VREF", below))
        if bit in madtrim_load.DOUBLE_SWITCH_BITS:
            switches[bit] = [(top, f"TRIM{bit}", f"W{bit}"), (f"W{bit}", f"TRIM{bit}", bottom)]
        else:
            switches[bit] = [(top, f"TRIM{bit}", bottom)]
        top = bottom
    for index in range(madtrim_load.FIXED_SHORT_UNITS):
        below = "VSS" if index == madtrim_load.FIXED_SHORT_UNITS - 1 else f"G{index + 1}"
        chain.append((chain[-1][2], "VREF", below))
    ends = [index for index, (_, _, source) in enumerate(chain) if source.startswith("T")]

    # rows of units, the chain running right to left so that every unit conducts the same way
    rows = [chain[start:start + LOAD_ROW] for start in range(0, len(chain), LOAD_ROW)]
    fixed_rows = [tail[start:start + FIXED_ROW] for start in range(0, len(tail), FIXED_ROW)]
    beside = {}
    for bit, index in zip(madtrim_load.SEGMENTS, ends):
        beside.setdefault(index // LOAD_ROW, []).append(bit)

    def switch_devices(bits):
        devices = []
        for bit in sorted(bits):
            for number, (drain, gate, source) in enumerate(reversed(switches[bit])):
                devices.append(Device(switch, source, gate, drain, abut=number > 0))
        return devices

    # the long devices in rows of their own on top, from the left tie
    row_devices = []
    for units in fixed_rows:
        devices = [dummy(fixed)]
        for position, (drain, gate, source) in enumerate(reversed(units)):
            devices.append(Device(fixed, source, gate, drain, abut=position > 0))
        devices.append(dummy(fixed))
        row_devices.append(devices)
    fixed_blank = [dummy(fixed)] + [dummy(fixed, abut=k > 0) for k in range(FIXED_ROW)] + [dummy(fixed)]

    # then the units, each segment's switches beside the row where it ends
    zone = max((place_row(drawing, switch_devices(bits))[1] for bits in beside.values()), default=RING + EDGE)
    first = zone + GAP
    for number, units in enumerate(rows):
        devices = switch_devices(beside.get(number, []))
        devices.append(dummy(unit, at=first))
        for position, (drain, gate, source) in enumerate(reversed(units)):
            devices.append(Device(unit, source, gate, drain, abut=position > 0))
        devices.append(dummy(unit))
        row_devices.append(devices)
    blank = [dummy(unit, at=first)] + [dummy(unit, abut=k > 0) for k in range(LOAD_ROW)] + [dummy(unit)]

    # each net leaves its row towards the row that shares it, else up; VREF and VSS go down to the gate tracks
    def strip_nets(devices):
        """Nets of the row's strips, one entry a strip: an abutted pair of units shares one."""
        places, _ = place_row(drawing, devices)
        strips = {}
        for device, x in zip(devices, places):
            if not device.dummy:
                for k, strip in enumerate(drawing.shape(device.size).strips):
                    strips[round(x + strip[0], 3)] = device.source if k % 2 == 0 else device.drain
        return list(strips.values())

    nets = [strip_nets(devices) for devices in row_devices]
    stack = [Tap(), Row(fixed_blank)]
    for number, devices in enumerate(row_devices):
        above = set(nets[number - 1]) if number else set()
        below = set(nets[number + 1]) if number + 1 < len(nets) else set()
        up, down = [], []
        for net in dict.fromkeys(nets[number]):
            if nets[number].count(net) < 2 and net not in above | below | {"VREF", "VSS"}:
                continue
            if net in ("VREF", "VSS") or net in below and net not in above:
                down.append(net)
            else:
                up.append(net)
        stack.append(Row(devices, up=up, down=down))
    stack += [Row(blank), Tap()]

    shape = drawing.shape(unit)
    finger = (shape.fingers[0].left + shape.fingers[0].right) / 2 - shape.active.left
    pitch = shape.strips[-1][0] - shape.strips[0][0]
    ports = ["VREF", *(f"TRIM{bit}" for bit in sorted(madtrim_load.SEGMENTS)), "VSS"]
    # the top of the segments joins the long devices above and segment 5's switch below on a
    # column of its own, like the ports
    joined = [net for net in ports if net != "VSS"] + [f"T{len(madtrim_load.SEGMENTS)}"]
    columns = {net: first + shape.active.right + GAP + finger + pitch * (2 * k + 1)
               for k, net in enumerate(joined)}
    return build(drawing, stack, columns, ports)


def main():
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    for make in (pair, load):
        drawing, width, height = make()
        path = out / f"{drawing.name}.gds"
        drawing.layout.write(str(path), options)
        print(f"{path}: {width:.2f} x {height:.2f} um")


main()
