# Draws madtrim_shift with the kit's PCells (run by `make layout`)
from layout.rows import (Device, Drawing, LayoutError, Row, Tap, build, dummy, mim, place_row, series_row, size_of,
                         EXIT, PLATE_OVER, write)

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
MIM_GAP = 1.5       # a MIM's top-plate exit to the next MIM's plate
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
    drawn = [series_row(size, units) for units in rows]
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

    # the MIMs over the rows, D3's at the left and D1's beside it; each top plate reaches its
    # column in Metal4, D3's above D1's so that the two routes never cross
    d3_x = 1.5
    d1_x = d3_x + D3_MIM + PLATE_OVER + EXIT + MIM_GAP + PLATE_OVER
    lowest = {net: min(track[0] for (_, track_net), track in drawing.tracks.items() if track_net == net)
              for net in ("D1", "D3")}
    d1_y = max(lowest["D1"], 0.6 + D1_MIM / 2 + 1.0) + 0.5
    d3_y = max(lowest["D3"] + 0.5, d1_y + 1.0, 0.6 + D3_MIM / 2 + 1.5)
    if d1_x + D1_MIM + PLATE_OVER + EXIT > columns["G"] - 1.0 or d3_y > height - 1.5:
        raise LayoutError(f"the MIMs do not fit over the rows of {width:.2f} x {height:.2f} um")
    mim(drawing, d3_x, 0.6, D3_MIM, (columns["D3"], d3_y))
    mim(drawing, d1_x, 0.6, D1_MIM, (columns["D1"], d1_y))
    return drawing, width, height


write(*shift())
