# Draws madtrim_startup with the kit's PCells (run by `make layout`)
from layout.rows import Device, Drawing, Row, Tap, WellTap, build, dummy, mim, write

# Sizes as in spice/madtrim_startup.spice
UNIT = {"w": "2u", "l": "10u", "ng": 2, "kind": "pmos"}
CASCODE = {"w": "1u", "l": "2u", "ng": 1, "kind": "pmos"}
NOR_UPPER = {"w": "0.15u", "l": "0.5u", "ng": 1, "kind": "pmos"}
NOR_LOWER = {"w": "0.15u", "l": "2u", "ng": 1, "kind": "pmos"}
HOLDER = NOR_LOWER
SWITCH = {"w": "1u", "l": "0.5u", "ng": 1, "kind": "pmos"}
SENSE = {"w": "0.5u", "l": "10u", "ng": 1}
KICK = {"w": "0.15u", "l": "20u", "ng": 1}
SHORT = {"w": "0.15u", "l": "0.13u", "ng": 1}

# Dummies: the unit's finger width at the end beside it, the neighbour's size elsewhere
UNIT_DUMMY = {"w": "1u", "l": "0.5u", "ng": 1, "kind": "pmos"}

PORTS = ["VDD", "VDDI", "VSS", "PD", "VBP", "VBPC", "GS", "G", "D3"]
COLUMN_PITCH = 1.2
MIM_SIDE = 7.0
MIM_Y = 0.6
MIM_PITCH = 11.3    # the left MIM's TopMetal1 exit stays 1.64 um (TM1.b) from the right one's plate
TAP_RISE = 0.3


def startup():
    drawing = Drawing("madtrim_startup")

    # PMOS: sense mirror unit and cascode, NOR pull-up, SNS reset holder
    stack = [
        Tap(),
        WellTap(),
        Row([dummy(UNIT_DUMMY), Device(UNIT, "VDDI", "VBP", "SP"), Device(CASCODE, "SP", "VBPC", "SNS"),
             Device(NOR_UPPER, "VDD", "SNS", "KM"), Device(NOR_LOWER, "KM", "PD", "KICK"),
             Device(HOLDER, "VDDI", "KICK", "RSM"), Device(SWITCH, "KBOT", "PD", "D3"), dummy(HOLDER)],
            up=["VDDI", "SP", "VDD", "KM"], down=["SNS", "KICK", "RSM", "KBOT", "D3"]),
        WellTap(),
    ]

    # NMOS: kick stack and cascode pull on one gate bar, then leaker, sense stack, SNS reset and
    # NOR pull-downs
    stack += [
        Tap(),
        Row([Device(KICK, "VBP", "KICK", "KVM"), Device(KICK, "KVM", "KICK", "KBOT", abut=True),
             Device(SHORT, "VBPC", "KICK", "CPM"), Device(SHORT, "CPM", "KICK", "GS", abut=True)],
            up=["VBP", "KBOT", "VBPC", "GS"]),
        Row([dummy(SHORT), Device(SHORT, "VSS", "VSS", "NLM"), Device(SHORT, "NLM", "VSS", "SNS", abut=True),
             Device(SENSE, "SNS", "G", "NS1"), Device(SENSE, "NS1", "G", "NS2", abut=True),
             Device(SENSE, "NS2", "G", "VSS", abut=True),
             Device(SHORT, "SNS", "PD", "RSM"), Device(SHORT, "RSM", "PD", "RSL", abut=True),
             Device(SHORT, "RSL", "PD", "VSS", abut=True), Device(SHORT, "VSS", "PD", "KICK", abut=True),
             Device(SHORT, "KICK", "SNS", "VSS"), dummy(SHORT)],
            up=["SNS", "RSM", "KICK"], down=["VSS"]),
        Tap(),
    ]

    # Columns start under the right MIM. KICK's lies left of that MIM's top-plate exit and SNS's
    # right of it, so that the two MIMs' Metal4 runs never cross.
    left_mim = 1.5
    right_mim = left_mim + MIM_PITCH
    first = right_mim - 0.4
    order = ["VDD", "VDDI", "PD", "VBP", "VBPC", "GS", "G", "KICK", "D3", "SNS", "RSM", "KBOT"]
    columns = {net: first + COLUMN_PITCH * offset for offset, net in enumerate(order)}
    drawing, width, height = build(drawing, stack, columns, PORTS)

    # 75 fF on KICK and on SNS over the NMOS rows, each reached from its column above the net's
    # lowest track
    def tap(net):
        lowest = min(track[0] for (_, track_net), track in drawing.tracks.items() if track_net == net)
        return columns[net], lowest + TAP_RISE

    mim(drawing, left_mim, MIM_Y, MIM_SIDE, tap("KICK"))
    mim(drawing, right_mim, MIM_Y, MIM_SIDE, tap("SNS"))
    return drawing, width, height


write(*startup())
