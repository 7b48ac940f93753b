# Draws madtrim_pd with the kit's PCells (run by `make layout`)
from layout.rows import Device, Drawing, Row, Tap, WellTap, build, RING, write


def nmos(w, l):
    return {"w": w, "l": l, "ng": 1}


def pmos(w, l):
    return {"w": w, "l": l, "ng": 1, "kind": "pmos"}


SWITCH = nmos("0.15u", "0.13u")
CLAMP = nmos("0.3u", "0.13u")

PORTS = ["VDD", "PD", "PDB", "VDDI", "VBPC", "VBP", "BS", "VREF", "D3", "D1", "VSS"]
INNER = ["HBM", "VPM", "D3M", "D1M"]


def power_down():
    drawing = Drawing("madtrim_pd")

    # PMOS: inverter, header, VBP hold with its holder, VPM, D3M and D1M holds
    upper = Row([Device(pmos("0.15u", "2u"), "VDD", "PD", "PDB"),
                 Device(pmos("0.3u", "0.5u"), "VDD", "PD", "VDDI"),
                 Device(pmos("0.15u", "0.5u"), "VDD", "PDB", "HBM"),
                 Device(pmos("0.15u", "0.13u"), "HBM", "PDB", "VBP", abut=True)],
                down=["VDD", "PDB", "VDDI", "HBM", "VBP"])
    lower = Row([Device(pmos("0.15u", "2u"), "HBM", "PD", "VSS"),
                 Device(pmos("0.15u", "0.13u"), "VDDI", "PD", "VPM"),
                 Device(pmos("0.15u", "0.13u"), "VDDI", "PD", "D3M"),
                 Device(pmos("0.15u", "0.13u"), "VDDI", "PD", "D1M")],
                down=["HBM", "VSS", "VDDI", "VPM", "D3M", "D1M"])

    # NMOS stacks, each drawn from VSS: inverter, VDDI discharge, VREF pull-down; then the
    # bias-sink switch, the VBPC clamp and the D3 and D1 discharges
    stacks = Row([Device(SWITCH, "VSS", "PD", "INM"), Device(SWITCH, "INM", "PD", "PDB", abut=True),
                  Device(SWITCH, "VSS", "PD", "DDM"), Device(SWITCH, "DDM", "PD", "VDDI", abut=True),
                  Device(SWITCH, "VSS", "PD", "VPL"), Device(SWITCH, "VPL", "PD", "VPM", abut=True),
                  Device(SWITCH, "VPM", "PD", "VREF", abut=True)],
                 up=["VSS", "PDB", "VDDI", "VPM", "VREF"])
    switches = Row([Device(SWITCH, "VSS", "PDB", "BS"), Device(CLAMP, "VBPC", "PD", "VDDI"),
                    Device(SWITCH, "VSS", "PD", "D3M"), Device(SWITCH, "D3M", "PD", "D3", abut=True),
                    Device(SWITCH, "VSS", "PD", "D1M"), Device(SWITCH, "D1M", "PD", "D1", abut=True)],
                   down=["VSS", "BS", "VBPC", "VDDI", "D3M", "D3", "D1M", "D1"])

    stack = [Tap(), WellTap(), upper, lower, WellTap(), Tap(), stacks, switches, Tap()]
    columns = {net: RING + 0.6 + 0.9 * offset for offset, net in enumerate([*PORTS[:-1], *INNER])}
    return build(drawing, stack, columns, PORTS)


write(*power_down())
