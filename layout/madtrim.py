# Places the six drawn blocks of build/gds into the macro and wires them (run by `make layout`)
import klayout.db as db

from layout.rows import (GDS, LayoutError, METAL1, METAL2, METAL3, PIN, RING, RING_GAP, TEXT, VIA, VIA1, VIA2,
                         COLUMN_WIDTH, um)

# Blocks left to right: the lower row with its pins up, the upper row mirrored with its pins down,
# both onto one routing channel between them
LOWER = ["madtrim_pair", "madtrim_mirror", "madtrim_startup"]
UPPER = ["madtrim_shift", "madtrim_pd", "madtrim_load"]
UPPER_STEPS = 40

# Macro pins: the net's channel track runs out to this edge
LEFT_PINS = ["VDD", "VSS", "PD", "VREF"]
RIGHT_PINS = [f"TRIM{bit}" for bit in range(6)]
# Block ports that the macro leaves unconnected
LOCAL = {"X", "PDB"}

MARGIN = 3.0        # macro tie ring to the blocks
BLOCK_GAP = 2.0
CHANNEL_CLEAR = 1.0
TRACK = 0.3
POWER_TRACK = 1.0   # VDD and VSS, whose peak on wake is some microamperes
PITCH = 0.6
RAIL = 0.8
RAIL_VIA_PITCH = 2.0
STUB_SPACE = 0.21 + COLUMN_WIDTH
POWER = ("VDD", "VSS")


def read_block(layout, name):
    path = GDS / f"{name}.gds"
    if not path.is_file():
        raise LayoutError(f"{path} is missing; the block scripts write it first")
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(str(path))
    tops = [cell for cell in layout.each_cell() if cell.cell_index() not in before and cell.name == name]
    if len(tops) != 1:
        raise LayoutError(f"{path} holds no cell {name}")
    cell = tops[0]
    pins = []
    for layer in (METAL3,):
        for shape in cell.shapes(layout.layer(*TEXT[layer])).each():
            if shape.is_text():
                pins.append((shape.text.string, shape.text.x / 1000))
    box = cell.dbbox()
    return cell, pins, box.right + box.left, box.top + box.bottom


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("madtrim")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def square(layer, x, y, side):
        box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    blocks = {name: read_block(layout, name) for name in LOWER + UPPER}

    # nets of the channel: every port two blocks share, and the macro's pins
    users = {}
    for name, (_, pins, _, _) in blocks.items():
        for net, _ in pins:
            if net not in LOCAL:
                users.setdefault(net, set()).add(name)
    nets = [net for net in sorted(users) if len(users[net]) > 1 or net in LEFT_PINS + RIGHT_PINS]
    nets = ["VSS"] + [net for net in nets if net != "VSS"]
    stray = sorted(net for net in users if net not in nets)
    if stray:
        raise LayoutError(f"ports that no other block has and the macro does not pin: {stray}")

    # channel tracks bottom up; power tracks wider
    y, tracks = CHANNEL_CLEAR, {}
    for net in nets:
        width = POWER_TRACK if net in POWER else TRACK
        tracks[net] = [y + width / 2, width, 1e9, -1e9]
        y += width + PITCH - TRACK
    channel = y - (PITCH - TRACK) + CHANNEL_CLEAR

    # rows of blocks on both sides of the channel
    lower_height = max(blocks[name][3] for name in LOWER)
    base = MARGIN + RING + lower_height

    def row_stubs(names, row, x):
        """Each pin's stub (net, x, edge, row) and each block's place (x, width) in a row from x."""
        stubs, places = [], {}
        for name in names:
            _, pins, block_width, _ = blocks[name]
            places[name] = (x, block_width)
            edge = base if row == 0 else base + channel
            stubs += [(net, x + pin_x, edge, row) for net, pin_x in pins if net not in LOCAL]
            x += block_width + BLOCK_GAP
        return stubs, places

    def meeting(stubs):
        """Pairs of stubs, one from each row, that would touch."""
        found = []
        for net, x, _, row in stubs:
            for other, other_x, _, other_row in stubs:
                if row == 0 and other_row == 1 and net != other and abs(x - other_x) < STUB_SPACE \
                        and tracks[net][0] + VIA >= tracks[other][0] - VIA:
                    found.append((net, other, x))
        return found

    # the upper row moves right in half-micron steps until no stub of one row meets one of the other
    lower_stubs, lower_places = row_stubs(LOWER, 0, MARGIN + RING)
    for step in range(UPPER_STEPS):
        upper_stubs, upper_places = row_stubs(UPPER, 1, MARGIN + RING + 0.5 * step)
        stubs = lower_stubs + upper_stubs
        if not meeting(stubs):
            break
    else:
        raise LayoutError(f"stubs meet at every place of the upper row: {meeting(stubs)[:3]}")

    places = {}
    for row, row_places in ((0, lower_places), (1, upper_places)):
        for name, (x, block_width) in row_places.items():
            cell, _, _, block_height = blocks[name]
            if row == 0:
                trans = db.Trans(um(x), um(base - block_height))
            else:
                trans = db.Trans(db.Trans.M0, um(x), um(base + channel + block_height))
            top.insert(db.CellInstArray(cell.cell_index(), trans))
            places[name] = (x, block_width, row)
    width = max(x + block_width for x, block_width, _ in places.values()) + MARGIN + RING
    height = base + channel + max(blocks[name][3] for name in UPPER) + MARGIN + RING

    # stubs of Metal3 from each pin to its track
    for net, x, edge, row in stubs:
        track = tracks[net]
        track[2], track[3] = min(track[2], x), max(track[3], x)
        track_y = base + track[0]
        box(METAL3, x - COLUMN_WIDTH / 2, edge, x + COLUMN_WIDTH / 2, track_y + (VIA / 2 + 0.05) * (1 if row == 0 else -1))
        square(VIA2, x, track_y, VIA)

    # tracks, run out to the macro's edge where the net is a pin
    for net, (track_y, track_width, left, right) in tracks.items():
        if net in LEFT_PINS or net == "VSS":
            left = 0.0
        if net in RIGHT_PINS or net == "VSS":
            right = width
        if left > right:
            raise LayoutError(f"track {net} has nothing on it")
        track_y += base
        box(METAL2, left - 0.25 * (left > 0), track_y - track_width / 2, right + 0.25 * (right < width), track_y + track_width / 2)
        if net in LEFT_PINS + RIGHT_PINS:
            pin_x = 0.5 if net in LEFT_PINS else width - 0.5
            box(PIN[METAL2], pin_x - 0.25, track_y - track_width / 2, pin_x + 0.25, track_y + track_width / 2)
            top.shapes(layout.layer(*TEXT[METAL2])).insert(db.Text(net, um(pin_x), um(track_y)))

    # VSS rails over the tie bars of the blocks that face the channel; they, and the VSS track,
    # end on the macro's tie ring
    vss_y = base + tracks["VSS"][0]
    vias = db.Region(top.begin_shapes_rec(layout.layer(*VIA1)))
    for edge, inward in ((base, -1), (base + channel, 1)):
        rail_y = edge + inward * RING / 2
        box(METAL2, 0, rail_y - RAIL / 2, width, rail_y + RAIL / 2)
        for name, (x, block_width, row) in places.items():
            if (row == 0) != (inward < 0):
                continue
            for number in range(int((block_width - 2 * RING) // RAIL_VIA_PITCH) + 1):
                via = db.DBox(-VIA / 2, -VIA / 2, VIA / 2, VIA / 2).moved(x + RING + number * RAIL_VIA_PITCH, rail_y)
                if not vias.interacting(db.Region(via.enlarged(0.3, 0.3).to_itype(layout.dbu))).is_empty():
                    continue
                square(VIA1, via.center().x, via.center().y, VIA)

    # substrate-tie ring of the macro, on VSS through the rails' ends
    side = height - 2 * (RING + RING_GAP)
    for w, l, x, y in ((width, RING, 0, 0), (width, RING, 0, height - RING),
                       (RING, side, 0, RING + RING_GAP), (RING, side, width - RING, RING + RING_GAP)):
        cell = layout.create_cell("ptap1", "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"})
        if cell is None:
            raise LayoutError("no PCell ptap1: run with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
        static = layout.cell(layout.convert_cell_to_static(cell.cell_index()))
        layout.delete_cell(cell.cell_index())
        static.name = f"madtrim_ptap1_{sum(1 for _ in layout.each_cell())}"
        top.insert(db.CellInstArray(static.cell_index(), db.Trans(um(x), um(y))))
    for x in (0, width - RING):
        box(METAL1, x + 0.08, RING - 0.3, x + RING - 0.08, RING + RING_GAP + 0.4)
        box(METAL1, x + 0.08, height - RING + 0.3, x + RING - 0.08, height - RING - RING_GAP - 0.4)
        for rail_y in (base - RING / 2, base + channel + RING / 2, vss_y):
            square(VIA1, x + RING / 2, rail_y, VIA)

    options = db.SaveLayoutOptions()
    options.write_context_info = False
    path = GDS / "madtrim.gds"
    layout.write(str(path), options)
    print(f"{path}: {width:.2f} x {height:.2f} um")


main()
