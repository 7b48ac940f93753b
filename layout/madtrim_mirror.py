# Draws madtrim_mirror with the kit's PCells (run by `make layout`)
from layout.rows import Device, Drawing, Row, Tap, WellTap, build, dummy, mim, EDGE, GAP, RING, write

UNIT = {"w": "2u", "l": "10u", "ng": 2, "kind": "pmos"}
FINGER = {"w": "1u", "l": "10u", "ng": 1, "kind": "pmos"}
CASCODE = {"w": "1u", "l": "2u", "ng": 1, "kind": "pmos"}
N3_CASCODE = {"w": "0.6u", "l": "2u", "ng": 1, "kind": "pmos"}
BIAS_CASCODE = {"w": "2u", "l": "2u", "ng": 1, "kind": "pmos"}
BIAS_DIODE = {"w": "1u", "l": "20u", "ng": 1, "kind": "pmos"}
N2_CASCODE = {"w": "4u", "l": "4u", "ng": 1}
SINK = {"w": "1u", "l": "10u", "ng": 2}
SINK_FINGER = {"w": "0.5u", "l": "10u", "ng": 1}

# Mirror units top to bottom: the load's four around the others, so that their centroid is the
# diode's
UNITS = [("xp4a", "S4"), ("xp2", "S2"), ("xp4b", "S4"), ("xp1", "VBP"), ("xp4c", "S4"),
         ("xp3", "S3"), ("xp4d", "S4")]

PORTS = ["VDD", "VDDI", "VBP", "VBPC", "G", "D1", "D2", "D3", "VREF", "BS", "VSS"]
INNER = ["S2", "S3", "S4", "B1"]


def mirror():
    drawing = Drawing("madtrim_mirror")

    def framed(size, *devices):
        return [dummy(size), *devices, dummy(size)]

    # matched units, one a row, every one drawn alike between dummy rows
    stack = [Tap(), WellTap(), Row(framed(FINGER, dummy(UNIT)))]
    for _, drain in UNITS:
        stack.append(Row(framed(FINGER, Device(UNIT, "VDDI", "VBP", drain)), down=["VDDI", drain]))
    stack.append(Row(framed(FINGER, dummy(UNIT))))

    # output cascodes, then the cascode-bias replica
    stack += [
        WellTap(),
        Row(framed(CASCODE, Device(CASCODE, "S4", "VBPC", "VREF"), Device(CASCODE, "S2", "VBPC", "D1"),
                   Device(CASCODE, "S4", "VBPC", "VREF")), up=["S4", "S2"], down=["VREF", "D1"]),
        Row(framed(CASCODE, Device(CASCODE, "S4", "VBPC", "VREF"), Device(N3_CASCODE, "S3", "VBPC", "D3"),
                   Device(CASCODE, "S4", "VBPC", "VREF")), up=["S4", "S3", "VREF"], down=["D3"]),
        Row([Device(BIAS_CASCODE, "B1", "VBPC", "VBPC"), Device(BIAS_DIODE, "VDDI", "B1", "B1")],
            up=["B1", "VBPC"], down=["VDDI"]),
        WellTap(),
    ]

    # N2 cascode and the bias sink
    stack += [
        Tap(),
        Row(framed(N2_CASCODE, Device(N2_CASCODE, "D2", "D3", "VBP")), up=["VBP"], down=["D2"]),
        Row(framed(SINK_FINGER, Device(SINK, "NBM", "G", "VBPC")), up=["VBPC"], down=["NBM"]),
        Row(framed(SINK_FINGER, Device(SINK, "BS", "G", "NBM")), up=["NBM"], down=["BS"]),
        Tap(),
    ]

    first = RING + EDGE + drawing.shape(FINGER).active.right + GAP
    columns = {net: first + 1.5 + 1.2 * offset for offset, net in enumerate([*PORTS[:-1], *INNER])}
    drawing, width, height = build(drawing, stack, columns, PORTS)

    # 75 fF on VBPC over the bias sink, reached from its column above the replica
    replica = max(track[0] for (_, net), track in drawing.tracks.items() if net == "VBPC")
    mim(drawing, 1.5, 0.6, 7.0, (columns["VBPC"], replica + 1.0))
    return drawing, width, height


write(*mirror())
