"""The whole macro in the decks of a command bench: netlist, code decoder and sweeps."""
import os
import re
import subprocess
import tomllib
from collections import namedtuple
from pathlib import Path

from benches.measure import MeasureError, check_operating_point, check_transient
from benches.sweep import gray_index, nodeset, op_values, parse_grid_tables, parse_noise
from madtrim.trim import N_CODES

BENCHES = Path(__file__).resolve().parent
LIMITS = BENCHES.parent / "signoff" / "madtrim.limits.toml"
HARNESS = BENCHES / "harness.spice"
MACRO_HARNESS = BENCHES / "harness_macro.spice"
TEMPLATES = BENCHES / "templates"
TEMP_STEP = 10.0

MID_CODE = 31


def tc_limit():
    """The bound of the row tc_trimmed in the limits file, in ppm/C."""
    try:
        rows = tomllib.loads(LIMITS.read_text())["spec"]
        (bound,) = [row["max"] for row in rows if row.get("name") == "tc_trimmed"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, ValueError) as error:
        raise SystemExit(f"no bound of tc_trimmed in {LIMITS}: {error}") from None
    return float(bound)


def template(name):
    """The text of deck template benches/templates/NAME.sp, to fill with str.format."""
    return (TEMPLATES / f"{name}.sp").read_text()


NODESET = ".nodeset v({at}g)={g} v({at}gs)={gs} v({at}d1)={d1} v({at}d3)={d3} " \
          "v({at}vbp)={vbp} v({at}vbpc)={vbpc}"

# The working point of each process at code 31: G, GS, D1, D3, and VBP and VBPC below VDD. The
# typical one at slow_cold led one seed's DC solve to a false state at 2.6 nA.
WORKING_POINTS = {
    "tt": (0.13, 0.33, 0.42, 0.44, 0.29, 0.59),
    "ss": (0.19, 0.39, 0.55, 0.56, 0.355, 0.73),
    "ff": (0.05, 0.28, 0.22, 0.30, 0.20, 0.41),
}

# Nets printed at a solved operating point, from which a sweep starts
NETS = ["g", "gs", "d1", "d2", "d3", "x", "vbp", "vbpc", "vddi"]

ICORE = "@n.xdut.xcore.xmirror.xpc2.nsg13_lv_pmos[ids]"

# What the decks instantiate: the blocks in madtrim_core with estimated wiring between them, or
# the drawn macro as one extracted cell, whose nets sit one level down and whose devices have
# Magic's names
View = namedtuple("View", "harness bench prefix icore")
CORE = View(HARNESS, "madtrim_bench", "xdut.", ICORE)

# The load's current: the four output cascodes of the mirror
ILOAD = "(" + " + ".join(f"@n.xdut.xcore.xmirror.xpc4{unit}.nsg13_lv_pmos[ids]"
                         for unit in "abcd") + ")"

# Every code at every temperature, in one nested DC sweep. VIDX runs through a whole cycle of
# Gray-order codes from mid-code back to mid-code, each step moving one segment's switch gate
# in tenths of the supply, so that every point starts from its neighbour's solution; a whole
# segment at once sent the solver into gmin stepping, and now and then into a transient
# operating point on a wrong state. The temperature steps from the end next to the corner's
# temperature, where the noise run solved mid-code, so that the sweep's one operating point
# starts from that solution.
SUBSTEPS = 10
FIRST_STEP = gray_index(MID_CODE)

# Vectors that a grid sweep can print beside idx and vref, and what it saves for them
GRID_VECTORS = {"icore": ICORE, "iload": ILOAD}
SAVES = {"iload": " ".join(part.strip(" ()") for part in ILOAD.split("+"))}


def netlist_lines(path, seen=None):
    """The lines of a netlist and of every file it includes."""
    path, seen = Path(path), seen if seen is not None else set()
    if path in seen:
        return []
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SystemExit(f"netlist {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        include = re.match(r"\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", line, re.I)
        if include:
            target = Path(include.group(1))
            if not target.is_absolute() and not target.exists():
                target = path.parent / target
            lines += netlist_lines(target, seen) if target.exists() else []
        else:
            lines.append(line)
    return lines


def macro_view(netlist):
    """The drawn macro's view, its core current read at N1's cascode: the extracted PMOS of the
    macro with its gate on vbpc and its drain and source on d1 and the mirror's node s2."""
    inside, found = False, []
    for line in netlist_lines(netlist):
        words = line.lower().split()
        if words[:2] == [".subckt", "madtrim"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and len(words) > 5 and words[5] == "sg13_lv_pmos" and words[2] == "vbpc" \
                and {words[1], words[3]} == {"d1", "xcore_xmirror_s2"}:
            found.append(words[0])
    if len(found) != 1:
        raise SystemExit(f"{netlist}: {len(found)} devices of the macro fit N1's cascode, expected one")
    return View(MACRO_HARNESS, "madtrim_bench_macro", "xdut.xmacro.",
                f"@n.xdut.xmacro.{found[0]}.nsg13_lv_pmos[ids]")


def circuit(pins, vdd, nodeset_line, position=0, pd="0", bench=None, view=CORE):
    """The macro of this corner and sample in its harness, its TRIM pins driven by `pins` and
    PD by the source value `pd`."""
    return template("circuit").format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        harness=view.harness, vdd=vdd, pd=pd, position=position, pins=pins, bench=bench or view.bench,
        nodeset=nodeset_line)


def decoder(vdd):
    """Behavioural sources that drive TRIM pin k to bit k of
    gray(step mod 64) at V(idx) = step * SUBSTEPS, and move a changing bit linearly over the
    next 8 points."""
    step = f"(v(idx)/{SUBSTEPS})"
    whole = f"floor({step}+1e-6)"
    ramp = f"min(({step}-{whole})/0.8, 1)"

    def bit(k, n):
        n = f"({n} - {N_CODES}*floor({n}/{N_CODES}))"
        return f"abs((floor({n}/{2 ** k}) - 2*floor({n}/{2 ** (k + 1)})) - " \
               f"(floor({n}/{2 ** (k + 1)}) - 2*floor({n}/{2 ** (k + 2)})))"
    lines = []
    for k in range(6):
        now, after = bit(k, whole), bit(k, f"({whole}+1)")
        lines.append(f"bpin{k} pin{k} 0 v = {vdd:g}*({now} + ({after} - {now})*{ramp})")
    return "\n".join(lines)


def start_nodeset(vdd, view=CORE):
    """The fixed start near the working point of the run's process (tt for a crossing such as
    sf), for a supply of vdd."""
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    g, gs, d1, d3, vbp, vbpc = WORKING_POINTS.get(process, WORKING_POINTS["tt"])
    return NODESET.format(at=view.prefix, g=g, gs=gs, d1=d1, d3=d3, vbp=f"{vdd - vbp:.3f}",
                          vbpc=f"{vdd - vbpc:.3f}")


def grid_deck(circuit, temps, vectors, start_step=FIRST_STEP, view=CORE):
    """A grid deck over temps (in sweep order) that prints idx, vref and the named vectors."""
    unknown = [name for name in vectors if name not in GRID_VECTORS]
    if unknown:
        raise ValueError(f"no grid vector {unknown}")
    probes = dict(GRID_VECTORS, icore=view.icore)
    return template("grid").format(
        circuit=circuit, start=start_step * SUBSTEPS, stop=(start_step + N_CODES) * SUBSTEPS,
        temp_first=temps[0], temp_last=temps[-1], temp_step=temps[1] - temps[0],
        saves=" ".join(SAVES.get(name, probes[name]) for name in vectors),
        echoes="\n".join(f'let {name} = {probes[name]}\necho "grid {name} $&{name}"'
                          for name in vectors))


def try_deck(run_dir, name, deck, bench):
    """Run one deck in the run folder; return its printout and the refusal of its log (None
    when every operating point solved). A failed run fails."""
    (run_dir / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SystemExit(f"{bench}: ngspice exited with {result.returncode}, see {name}.log")
    try:
        check_transient(log)
    except MeasureError as error:
        raise SystemExit(f"{bench}: {name}.log: {error}") from None
    try:
        check_operating_point(log)
    except MeasureError as error:
        return result.stdout, f"{bench}: {name}.log: {error}"
    return result.stdout, None


def run_deck(run_dir, name, deck, bench):
    """Run one deck and return its printout; a fallback to a transient operating point fails."""
    printout, refusal = try_deck(run_dir, name, deck, bench)
    if refusal:
        raise SystemExit(refusal)
    return printout


def corner_temps(step=TEMP_STEP):
    """The temperatures from the corner's temp_min to temp_max in whole steps, and their sweep
    order, which starts at the end nearest the corner's own temperature."""
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    temp_min = float(os.environ["SIGNOFF_TEMP_MIN"])
    temp_max = float(os.environ["SIGNOFF_TEMP_MAX"])
    steps = round((temp_max - temp_min) / step)
    temps = [temp_min + step * index for index in range(steps + 1)]
    if temps[-1] != temp_max or steps < 1:
        raise SystemExit(f"{temp_min:g} to {temp_max:g} C is not a whole number of steps")
    order = temps if abs(corner_temp - temp_min) <= abs(corner_temp - temp_max) else temps[::-1]
    return temps, order


def by_temperature(values, order, temps):
    """Values of a sweep taken in `order`, put back in the order of temps."""
    return [values[order.index(temp)] for temp in temps]


def code_grid(run_dir, bench, extra=(), view=CORE):
    """Reading noise at mid-code, then every code at every temperature on the macro of this
    corner and sample. Returns the rms reading noise, the temperatures and the grid's tables
    {kind: {code: [value per temperature]}} for vref, icore and the extra kinds."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    temps, order = corner_temps()
    pins = decoder(vdd)
    position = FIRST_STEP * SUBSTEPS
    start = start_nodeset(vdd, view)

    nets = "\n".join(f'echo "opnet {net} $&v({view.prefix}{net})"' for net in NETS)
    noise_out = run_deck(run_dir, "noise", template("noise").format(
        circuit=circuit(pins, vdd, start, position, view=view), icore=view.icore, nets=nets), bench)
    reading_noise = parse_noise(noise_out)
    solved = nodeset(op_values(noise_out, NETS), view.prefix)

    # Should the sweep's operating point fall back to a transient one, the sweep is solved
    # once more from the fixed start instead; a second fallback fails
    vectors = ("icore",) + tuple(extra)
    grid_out, refusal = try_deck(run_dir, "grid", grid_deck(
        circuit(pins, vdd, solved, position, view=view), order, vectors, view=view), bench)
    if refusal:
        grid_out = run_deck(run_dir, "grid_again", grid_deck(
            circuit(pins, vdd, start, position, view=view), order, vectors, view=view), bench)
    tables = parse_grid_tables(grid_out, order, SUBSTEPS, FIRST_STEP, vectors)
    tables = {kind: {code: by_temperature(values, order, temps) for code, values in table.items()}
              for kind, table in tables.items()}
    return reading_noise, temps, tables


def static_pins(code, vdd):
    """Sources that hold TRIM pin k at bit k of code."""
    if not 0 <= code < N_CODES:
        raise ValueError(f"no code {code}")
    return "\n".join(f"vpin{k} pin{k} 0 {vdd if code >> k & 1 else 0:g}" for k in range(6))
