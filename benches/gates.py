"""Gate bench: the gate current that each core branch loses or gains, against that branch's current.

Runs on the schematic only (make gate-current), because it reads every device by its instance name.
"""
import os
import re
from pathlib import Path

from benches.macro import ICORE, ILOAD, MID_CODE, circuit, run_deck, start_nodeset, static_pins
from benches.measure import MeasureError, echo_fields

ROOT = Path(__file__).resolve().parent.parent
_DEVICE = re.compile(r"^(x\w+)\s.*\s(sg13_lv_[np]mos)\s", re.I)

# Each branch: the devices whose gate current the branch carries, as (block instance, cell,
# name pattern), and its current in units of I_C. A device's gate current leaves through its
# source and drain, so it counts against the branch its channel sits in, or, for a follower or
# a cascode whose gate hangs on a branch node, against the branch that feeds that node.
BRANCHES = {
    "n1": ([("xpair", "madtrim_pair", r"xn1"), ("xshift", "madtrim_shift", r"xf1")], 1),
    "n2": ([("xpair", "madtrim_pair", r"xn2")], 1),
    "n3": ([("xpair", "madtrim_pair", r"xn3"), ("xshift", "madtrim_shift", r"xf3"),
            ("xmirror", "madtrim_mirror", r"xnc2")], 1),
    "n4": ([("xpair", "madtrim_pair", r"xn4")], 2),
    "mirror": ([("xmirror", "madtrim_mirror", r"xp[1-4]"), ("xmirror", "madtrim_mirror", r"xpb1"),
                ("xstart", "madtrim_startup", r"xps")], 1),
    "load": ([("xload", "madtrim_load", r"x")], 4),
}


def devices(cell, pattern):
    """Instance names and models of the MOS devices of a cell whose names start with pattern."""
    found = []
    for line in (ROOT / "spice" / f"{cell}.spice").read_text().splitlines():
        match = _DEVICE.match(line.strip())
        if match and re.match(pattern, match[1], re.I):
            found.append((match[1].lower(), match[2].lower()))
    if not found:
        raise MeasureError(f"{cell} has no device matching {pattern}")
    return found


def deck(vdd):
    lines = ["op", f"let ic = abs({ICORE})", 'echo "branch ic $&ic"', f"let iload = abs({ILOAD})",
             'echo "branch iload $&iload"']
    for branch, (groups, _) in BRANCHES.items():
        terms = []
        for block, cell, pattern in groups:
            for name, model in devices(cell, pattern):
                path = f"@n.xdut.xcore.{block}.{name}.n{model}"
                terms.append(f"abs({path}[igs] + {path}[igd] + {path}[igb])")
        lines.append(f"let gate = 0")
        for term in terms:
            lines.append(f"let gate = gate + {term}")
        lines.append(f'echo "gate {branch} {len(terms)} $&gate"')
    body = circuit(static_pins(MID_CODE, vdd), vdd, start_nodeset(vdd))
    return f"Madtrim gates\n{body}\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def shares(printout):
    """{branch: (devices, gate current in A, share of the branch current in %)} from the printout."""
    currents, gates = {}, {}
    for line in printout.splitlines():
        fields = echo_fields(line)
        if not fields:
            continue
        if fields[0] == "branch" and len(fields) == 3:
            currents[fields[1]] = float(fields[2])
        elif fields[0] == "gate" and len(fields) == 4:
            gates[fields[1]] = (int(fields[2]), float(fields[3]))
    missing = [name for name in ("ic", "iload") if name not in currents]
    missing += [name for name in BRANCHES if name not in gates]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the printout")
    if not currents["ic"] > 0:
        raise MeasureError("no core current")
    result = {}
    for branch, (_, units) in BRANCHES.items():
        count, gate = gates[branch]
        current = currents["iload"] if branch == "load" else units * currents["ic"]
        result[branch] = (count, gate, 100 * gate / current)
    return result


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        table = shares(run_deck(run_dir, "gates", deck(vdd), "gates"))
    except MeasureError as error:
        raise SystemExit(f"gates: {error}")
    for branch, (count, gate, share) in table.items():
        print(f"{branch}_devices = {count}")
        print(f"{branch}_gate_pa = {gate * 1e12:.3f}")
        print(f"{branch}_share_pct = {share:.4f}")
    print(f"worst_share_pct = {max(share for _, _, share in table.values()):.4f}")


if __name__ == "__main__":
    main()
