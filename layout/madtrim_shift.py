# Draws madtrim_shift with the kit's PCells (run by `make layout`)
from pathlib import Path

import klayout.db as db

from layout.rows import (Device, Drawing, LayoutError, Row, Tap, build, dummy, place_row, size_of, widen, mim,
                         top_plate, bottom_plate, CLEAR, PLATE_RIM, RING, STRAP)

ROOT = Path(__file__).resolve().parent.parent

# Sizes
FOLLOWER1 = size_of("w=0.3u l=10u")
SINK = size_of("w=0.15u l=10u")
FOLLOWER3 = size_of("w=4u l=4u")
FOLLOWER1_UNITS = 8
SINK1_UNITS = 10
SINK3_UNITS = 9
PER_ROW = 5
D1_MIM = 12.0
D3_MIM = 20.0
MIM_GAP = 1.0       # Metal5 to Metal5 between the two MIMs, past M5.f
PLATE_INSET = 0.55  # the cmim PCell's TopMetal1 inside its MIM, at most
COLUMN_PITCH = 1.2


def chain(size, gate, top, bottom, prefix, count):
    """A series stack from `top` down to `bottom` in rows of at most PER_ROW, longer rows first, each
    conducting right to left with the top of its part at the right. Returns the rows and the nets
    that link each row to the next.
    """
    nodes = [top] + [f"{prefix}{k}" for k in range(1, count)] + [bottom]
    devices = [(nodes[k], gate, nodes[k + 1]) for k in range(count)]
    number = -(-count // PER_ROW)
    rows, start = [], 0
    for k in range(number):
        length = count // number + (k < count % number)
        rows.append(devices[start:start + length])
        start += length
    drawn = []
    for units in rows:
        row = [dummy(size)]
        for position, (drain, gate_net, source) in enumerate(reversed(units)):
            row.append(Device(size, source, gate_net, drain, abut=position > 0))
        row.append(dummy(size))
        drawn.append(row)
    return drawn, [units[-1][2] for units in rows[:-1]]


def shift():
    drawing = Drawing("madtrim_shift")

    # the N1 follower from VDDI down to G, its sink from G to VSS, and the N3 sink as a diode on GS
    follower1, links1 = chain(FOLLOWER1, "D1", "VDDI", "G", "F1M", FOLLOWER1_UNITS)
    sink1, links_k1 = chain(SINK, "GS", "G", "VSS", "K1M", SINK1_UNITS)
    sink3, links_k3 = chain(SINK, "GS", "GS", "VSS", "K3M", SINK3_UNITS)
    if len(follower1) != 2 or len(sink1) != 2 or len(sink3) != 2:
        raise LayoutError("each stack is drawn as two rows")

    # every row hands its lower end to the row below and takes its upper end from the row above
    stack = [Tap(),
             Row(follower1[0], down=[links1[0], "VDDI"]),
             Row(follower1[1], up=[links1[0]], down=["G"]),
             Row(sink1[0], up=["G"], down=[links_k1[0]]),
             Row(sink1[1], up=[links_k1[0], "VSS"]),
             Row(sink3[0], up=["GS"], down=[links_k3[0]]),
             Row(sink3[1], up=[links_k3[0], "VSS"]),
             Row([dummy(FOLLOWER3), Device(FOLLOWER3, "GS", "D3", "VDDI"), dummy(FOLLOWER3)], up=["GS", "VDDI"]),
             Tap()]

    # port columns over the right-hand dummies of the sink rows, D1 and D3 nearest their MIMs
    ports = ["G", "GS", "VDDI", "D3", "D1"]
    edge = place_row(drawing, sink1[0])[1]
    columns = {net: edge - 0.6 - COLUMN_PITCH * k for k, net in enumerate(reversed(ports))}
    drawing, width, height = build(drawing, stack, columns, ports + ["VSS"])

    # the MIMs beside the rows: D1's high, next to the N1 follower, D3's low, next to the N3 follower
    d1_x = width + CLEAR + PLATE_RIM
    d3_x = d1_x + D1_MIM + 2 * PLATE_RIM + MIM_GAP
    total = widen(drawing, width, height, d3_x + D3_MIM + PLATE_RIM + CLEAR + RING - width)
    d1 = mim(drawing, D1_MIM, d1_x, height - RING - CLEAR - PLATE_RIM - D1_MIM)
    d3 = mim(drawing, D3_MIM, d3_x, RING + CLEAR + PLATE_RIM)
    if d3.top + PLATE_RIM + CLEAR > height - RING:
        raise LayoutError(f"the rows are {height:.2f} um high, too low for the {D3_MIM:g} um MIM")

    # top plates through TopMetal1 to their columns, D1 at its upper track, D3 as low as its plate allows
    d1_y = max(track[0] for (channel, net), track in drawing.tracks.items() if net == "D1")
    d3_y = max(min(track[0] for (channel, net), track in drawing.tracks.items() if net == "D3"),
               d3.bottom + PLATE_INSET + STRAP / 2)
    for plate, net, y in ((d1, "D1", d1_y), (d3, "D3", d3_y)):
        if not plate.bottom + STRAP / 2 <= y <= plate.top - STRAP / 2:
            raise LayoutError(f"{net} reaches its MIM at {y:.2f} um, off the plate {plate}")
        top_plate(drawing, plate, columns[net], y)
    if d3_y + STRAP / 2 + STRAP > d1.bottom:
        raise LayoutError("D3's strap passes too close under D1's MIM")

    # bottom plates to the ring
    bottom_plate(drawing, d1, d1.center().x, height - RING / 2)
    bottom_plate(drawing, d3, d3.center().x, RING / 2)
    return drawing, total, height


def main():
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    drawing, width, height = shift()
    path = out / f"{drawing.name}.gds"
    drawing.layout.write(str(path), options)
    print(f"{path}: {width:.2f} x {height:.2f} um")


main()
