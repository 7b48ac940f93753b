# Draws madtrim_pair and madtrim_load with the kit's PCells (run by `make layout`)
from layout.rows import (Device, Drawing, LayoutError, Row, Tap, build, dummy, place_row, series_row, size_of, write,
                         RING, EDGE, GAP)
from spice import madtrim_load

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
    row_devices = [series_row(fixed, units) for units in fixed_rows]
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


for make in (pair, load):
    write(*make())
