#!/usr/bin/env python3
"""The curvature knob: the bow of VREF at the zero-slope code against the self-cascode ratio.

    python3 -m runs.curvature_knob                       the bench, run by signoff sim (make curvature-knob)
    python3 runs/curvature_knob.py report ROOT "RUN"     writes runs/curvature-knob.md from its folders
"""
import os
import re
import sys
from pathlib import Path

N3_UNITS = 8
# (N3, N4) in units: S3/S4 = N4/N3 of 1, 1.33, 1.67 and 2. The shorter stacks keep I_C within
# about 1.5 times its value, where N4 alone from 8 to 16 units took it from 4.7 to 1 nA and every
# corner's zero-slope code out of the range.
CHOICES = ((8, 8), (3, 4), (3, 5), (2, 4))
CORNERS = ["tt", "slow_cold", "fast_hot"]
_UNIT_LINE = re.compile(r"^xn([34])\w*\s+(\S+)\s+GS\s+(\S+)\s+VSS\s+sg13_lv_nmos\s+(.*)$", re.I)


class KnobError(ValueError):
    """Raised when a netlist or a run cannot give the record."""


def with_self_cascode(netlist, n3, n4):
    """The cells' netlist with N3 of madtrim_pair drawn as n3 units in series from D3 to X and N4
    as n4 units from X to VSS, each of the size the netlist gives them."""
    inside, found, sizes, out = False, {"3": 0, "4": 0}, set(), []
    for line in netlist.splitlines():
        if line.lower().startswith(".subckt madtrim_pair"):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            if found != {"3": N3_UNITS, "4": N3_UNITS} or len(sizes) != 1:
                raise KnobError(f"madtrim_pair's self-cascode is not {N3_UNITS} and {N3_UNITS} "
                                f"units of one size: {found}, {sorted(sizes)}")
            size = sizes.pop()
            for name, top, bottom, count in (("n3", "D3", "X", n3), ("n4", "X", "VSS", n4)):
                nodes = [top] + [f"{name.upper()}K{k}" for k in range(1, count)] + [bottom]
                out += [f"x{name}k{k} {nodes[k]} GS {nodes[k + 1]} VSS sg13_lv_nmos {size}"
                        for k in range(count)]
            inside = False
        match = _UNIT_LINE.match(line) if inside else None
        if match:
            found[match[1]] += 1
            sizes.add(match[4])
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def bow_mv(temps, vrefs):
    """Largest signed distance of VREF from the straight line through its end points, in mV."""
    if len(temps) != len(vrefs) or len(temps) < 3:
        raise KnobError("a bow needs three or more temperatures, one VREF each")
    span = temps[-1] - temps[0]
    if not span > 0:
        raise KnobError("temperatures must rise")
    distances = [v - (vrefs[0] + (vrefs[-1] - vrefs[0]) * (t - temps[0]) / span)
                 for t, v in zip(temps, vrefs)]
    return 1e3 * max(distances, key=abs)


def bench():
    from benches.macro import MID_CODE, code_grid
    from madtrim.trim import TrimError, box_tc_ppm

    run_dir = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    for n3, n4 in CHOICES:
        folder = run_dir / f"sc_{n3}_{n4}"
        folder.mkdir(exist_ok=True)
        variant = folder / "cells.spice"
        variant.write_text(with_self_cascode(netlist, n3, n4))
        os.environ["SIGNOFF_NETLIST"] = str(variant)
        try:
            _, temps, tables = code_grid(folder, "curvature_knob")
            curves = tables["vref"]
            code, clamped = zero_slope_code(curves)
        except (TrimError, KnobError) as error:
            raise SystemExit(f"curvature_knob: S3/S4 = {n4}/{n3}: {error}")
        name = f"sc_{n3}_{n4}"
        print(f"{name}_code = {code}")
        print(f"{name}_clamped = {int(clamped)}")
        print(f"{name}_bow_mv = {bow_mv(temps, curves[code]):.4f}")
        print(f"{name}_tc_ppm = {box_tc_ppm(temps, curves[code]):.3f}")
        print(f"{name}_bow31_mv = {bow_mv(temps, curves[MID_CODE]):.4f}")
        print(f"{name}_ic_na = {1e9 * tables['icore'][MID_CODE][len(temps) // 2]:.4f}")


def zero_slope_code(curves):
    """The code whose end-point difference is nearest zero, and whether every code has the same
    sign, in which case that code is an end of the range. `curves` maps code to VREF per
    temperature, coldest first."""
    if sorted(curves) != list(range(64)):
        raise KnobError("the sweep must hold every code from 0 to 63")
    differences = {code: values[-1] - values[0] for code, values in curves.items()}
    code = min(differences, key=lambda key: abs(differences[key]))
    signs = {difference > 0 for difference in differences.values()}
    return code, len(signs) == 1


def read_folder(folder):
    figures = {}
    for line in (folder / "command.log").read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("sc_"):
            figures[name] = float(value)
    wanted = [f"sc_{n3}_{n4}_{kind}" for n3, n4 in CHOICES
              for kind in ("code", "clamped", "bow_mv", "tc_ppm", "bow31_mv", "ic_na")]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise SystemExit(f"curvature_knob: {folder}: no {', '.join(missing)} in command.log")
    return figures


def report(root, run):
    runs = {corner: read_folder(Path(root) / corner) for corner in CORNERS}
    print("# Curvature knob")
    print()
    print("The self-cascode ratio S3/S4 bends VREF over temperature, which makes it the first "
          "candidate for a curvature trim. Each row below comes from the trim bench's sweep of every "
          "code from 0 to 70 C on the schematic with N3 and N4 redrawn as stacks of their unit, "
          "shorter as the ratio grows so that I_C stays within about 1.5 times its value. The bow is the largest signed distance of VREF from "
          "the straight line through its 0 C and 70 C values, at the zero-slope code and at code 31.")
    print()
    print(f"Generated by `runs/curvature_knob.py` from the run folders of {run}.")
    print()
    print("| Corner | S3/S4 (N4/N3 units) | I_C at code 31 (nA) | Zero-slope code | Bow there (mV) | TC there (ppm/C) | Bow at code 31 (mV) |")
    print("|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        figures = runs[corner]
        for n3, n4 in CHOICES:
            key = f"sc_{n3}_{n4}_"
            code = f"{figures[key + 'code']:.0f}" + (" (end)" if figures[key + "clamped"] else "")
            print(f"| {corner} | {n4}/{n3} = {n4 / n3:.2f} | {figures[key + 'ic_na']:.2f} | {code} | "
                  f"{figures[key + 'bow_mv']:+.3f} | {figures[key + 'tc_ppm']:.1f} | {figures[key + 'bow31_mv']:+.3f} |")


def main():
    if len(sys.argv) == 1:
        bench()
    elif len(sys.argv) == 4 and sys.argv[1] == "report":
        report(sys.argv[2], sys.argv[3])
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main()
