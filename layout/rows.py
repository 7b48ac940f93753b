# Rows of kit PCells with their strips, gate bars, Metal2 tracks and Metal3 columns, and the
# substrate-tie ring: what the block scripts of layout/ draw with
from pathlib import Path

import klayout.db as db

GDS = Path(__file__).resolve().parent.parent / "build" / "gds"

# Layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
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
WELL_SPACE = 1.2    # n-well edge to the next substrate row or tie
WELL_OVER = 0.6     # n-well beyond a PMOS row and its gate bar
WELL_INSET = 0.6    # n-well inside the tie ring
VIA_PITCH = 4.0     # Via1 along an n-tap's Metal2
METAL1_SPACE = 0.18


class LayoutError(Exception):
    """Raised rather than SystemExit, which klayout -zz ends with status 0 and no message."""


def um(value):
    return int(round(value * 1000))


def size_of(text, kind="nmos"):
    """'w=0.5u l=1.2u' as PCell parameters, with the PCell's name under kind."""
    fields = dict(part.split("=") for part in text.split())
    size = {"w": fields["w"], "l": fields["l"], "ng": int(fields.get("ng", 1))}
    if kind != "nmos":
        size["kind"] = kind
    return size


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


def series_row(size, units):
    """A series stack of (drain, gate, source) units between two dummies, abutted and conducting
    right to left, so that every unit of the stack points the same way."""
    devices = [dummy(size)]
    for position, (drain, gate, source) in enumerate(reversed(units)):
        devices.append(Device(size, source, gate, drain, abut=position > 0))
    devices.append(dummy(size))
    return devices


class Row:
    def __init__(self, devices, up=(), down=()):
        self.devices, self.up, self.down = devices, list(up), list(down)
        kinds = {device.size.get("kind", "nmos") for device in devices}
        if len(kinds) > 1:
            raise LayoutError(f"a row holds {sorted(kinds)}: one kind of device a row")
        self.well = kinds == {"pmos"}


class Tap:
    well = False


class WellTap:
    """An n-tap row inside the n-well of the PMOS rows next to it, on the net given."""
    well = True

    def __init__(self, net="VDD"):
        self.net = net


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
            cell = self.pcell(size.get("kind", "nmos"), {key: value for key, value in size.items() if key != "kind"})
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
    bases, taps, well_taps, spans, y = {}, [], [], {}, 0.0
    for index, item in enumerate(stack):
        above = stack[index - 1] if index else None
        below = stack[index + 1] if index + 1 < len(stack) else None
        if above is not None and above.well != item.well:
            y -= WELL_SPACE
        if isinstance(item, (Tap, WellTap)):
            if index:
                y -= CLEAR
            (well_taps if item.well else taps).append((y, index))
            spans[index] = (y, y - RING)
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
        spans[index] = (base + max(shape.poly_top for shape in shapes), y)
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

    # n-taps on a Metal2 track of their net, and one n-well over each run of PMOS rows and n-taps
    well_left, well_right = RING + WELL_INSET, width - RING - WELL_INSET
    for y, index in well_taps:
        y += shift
        tap = drawing.pcell("ntap1", {"w": f"{well_right - well_left - 0.6:.3f}u", "l": f"{RING}u"})
        drawing.place(tap, well_left + 0.3, y - RING)
        left, right = well_left + 0.8, well_right - 0.8
        drawing.tracks[(f"tap{index}", stack[index].net)] = [y - RING / 2, left, right]
        for number in range(int((right - left) // VIA_PITCH) + 1):
            drawing.square(VIA1, left + number * VIA_PITCH, y - RING / 2, VIA)
    run = []
    for index, item in enumerate(stack + [Tap()]):
        if item.well:
            run.append(index)
        elif run:
            top_y = spans[run[0]][0] + shift + WELL_OVER
            bottom_y = spans[run[-1]][1] + shift - WELL_OVER
            drawing.box(NWELL, well_left, bottom_y, well_right, top_y)
            run = []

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
    taps = [y + shift for y, _ in taps]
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


# MIMs over a block
PLATE_OVER = 0.6     # the cmim PCell's Metal5 beyond its MIM
EXIT = 1.3           # plate edge to the top plate's TopVia1
STACK = 0.5          # Metal2 to Metal4 pads of a via stack


def via_stack(drawing, x, y, lowest, highest):
    """Vias from Metal `lowest` up to Metal `highest` at (x, y), with a pad on every layer between."""
    vias = [VIA1, VIA2, VIA3, VIA4]
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
    for level in range(lowest, highest):
        drawing.square(vias[level - 1], x, y, VIA)
        if level > lowest:
            drawing.square(metals[level - 1], x, y, STACK)


def mim(drawing, x, y, side, tap):
    """A square cap_cmim with its MIM at (x, y) over the cell, Metal5 plate to VSS on the bottom ring bar,
    top plate out to the right and down in Metal4 to a Via3 on the net's Metal3 column at tap (x, y).

    The plate must reach over the bottom ring bar, so y is at most 0.9 um."""
    if y - PLATE_OVER > RING - 0.3:
        raise LayoutError(f"{drawing.name}: a MIM at y = {y} um does not reach the ring")
    drawing.place(drawing.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}), x, y)
    for k in range(3):
        via_stack(drawing, x + 0.5 + k * 2.0, RING / 2, 1, 5)

    centre = y + side / 2
    exit_x = x + side + PLATE_OVER + EXIT
    drawing.box(TOPMETAL1, x + side / 2, centre - 0.82, exit_x + 0.63, centre + 0.82)
    drawing.square(TOPVIA1, exit_x, centre, 0.42)
    drawing.box(METAL5, exit_x - 0.45, centre - 0.45, exit_x + 0.45, centre + 1.4)
    drawing.square(VIA4, exit_x, centre + 1.0, VIA)
    column_x, via_y = tap
    drawing.box(METAL4, exit_x - 0.2, min(centre + 1.0, via_y) - 0.2, exit_x + 0.2, max(centre + 1.0, via_y) + 0.2)
    drawing.box(METAL4, min(exit_x, column_x) - 0.2, via_y - 0.2, max(exit_x, column_x) + 0.2, via_y + 0.2)
    drawing.square(VIA3, column_x, via_y, VIA)


def write(drawing, width, height):
    """build/gds/NAME.gds of a finished drawing."""
    GDS.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    path = GDS / f"{drawing.name}.gds"
    drawing.layout.write(str(path), options)
    print(f"{path}: {width:.2f} x {height:.2f} um")
