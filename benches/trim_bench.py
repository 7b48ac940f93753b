#!/usr/bin/env python3
"""Trim bench: the production trim procedure on the whole circuit, then the box TC."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from madtrim.measure import TRANSIENT_OP, MeasureError, check_operating_point  # noqa: E402
from madtrim.sweep import noisy_readings, parse_noise, parse_sweep  # noqa: E402
from madtrim.trim import N_CODES, TrimError, box_tc_ppm, choose_code  # noqa: E402

MID_CODE = 31
TC_LIMIT = 60.0
TEMP_STEP = 10.0

DECK = """Madtrim trim sweep
.include {header}
.include {netlist}
.include {top}

* Supply through 10 ohm, PD low through 1 kohm, TRIM pins from their own sources through 1 kohm
vsup sup 0 {vdd}
rsup sup vdd 10
rpd 0 pd 1k
{trim_sources}
xdut vdd 0 vref pd t0 t1 t2 t3 t4 t5 madtrim
xcl vref 0 cap_cmim w=36.5u l=36.5u

* Start the first point near the working point, not on the dead one
{nodeset}

* More Newton iterations a sweep point before ngspice falls back to stepping
.option itl2=200

.control
save v(vref) @n.xdut.xmirror.xp2.nsg13_lv_pmos[ids] {saved_nets}
{sweeps}
.endc
.end
"""

NODESET = ".nodeset v(xdut.g)=0.13 v(xdut.gs)=0.23 v(xdut.d1)=0.39 v(xdut.d3)=0.44 " \
          "v(xdut.vbp)={vbp} v(xdut.vbpc)={vbpc}"

# Nets printed with every sweep, so that a sweep whose first point failed can be started again
# from its neighbour's solution
NETS = ["g", "gs", "d1", "d2", "d3", "x", "vbp", "vbpc", "vddi"]

# The code is set with alter on the pin sources, so the mismatch draw of the sample is kept
SWEEP = """alter vpin{bit} dc = {level}"""

# Output noise at code 31 from 0.1 to 10 Hz, the band of a reading averaged over 100 ms
NOISE_DECK = """Madtrim trim reading noise
.include {header}
.include {netlist}
.include {top}

vsup sup 0 {vdd} ac 0
rsup sup vdd 10
rpd 0 pd 1k
rh vdd h 1k
rl 0 l 1k
xdut vdd 0 vref pd h h h h h l madtrim
xcl vref 0 cap_cmim w=36.5u l=36.5u

* Same start as the sweep deck
.nodeset v(xdut.g)=0.13 v(xdut.gs)=0.23 v(xdut.d1)=0.39 v(xdut.d3)=0.44 v(xdut.vbp)={vbp} v(xdut.vbpc)={vbpc}

.control
op
let icore = @n.xdut.xmirror.xp2.nsg13_lv_pmos[ids]
echo "readnoise icore $&icore"
noise v(vref) vsup dec 20 0.1 10
setplot noise2
echo "readnoise vn $&onoise_total"
.endc
.end
"""


def trim_sources():
    lines = []
    for bit in range(6):
        lines.append(f"vpin{bit} pin{bit} 0 0")
        lines.append(f"rt{bit} pin{bit} t{bit} 1k")
    return "\n".join(lines)


# Codes are swept in Gray order, so that one segment changes between sweeps, and every other
# sweep runs from hot to cold, so that each starts next to where the last one ended. Both keep
# the solver on the working point; jumps of many segments and of 70 C made it fall back to a
# transient operating point now and then.
SWEEP_ORDER = [index ^ (index >> 1) for index in range(N_CODES)]
DESCENDING = set(SWEEP_ORDER[1::2])


def descending(code):
    return code in DESCENDING


def sweeps(vdd, temp_min, temp_max, codes=SWEEP_ORDER):
    lines = []
    for code in codes:
        for bit in range(6):
            level = vdd if code >> bit & 1 else 0
            lines.append(SWEEP.format(bit=bit, level=level))
        if descending(code):
            lines.append(f"dc temp {temp_max:g} {temp_min:g} {-TEMP_STEP:g}")
        else:
            lines.append(f"dc temp {temp_min:g} {temp_max:g} {TEMP_STEP:g}")
        lines.append(f'echo "vref {code} $&v(vref)"')
        lines.append(f'echo "icore {code} $&@n.xdut.xmirror.xp2.nsg13_lv_pmos[ids]"')
        for net in NETS:
            lines.append(f'echo "net {code} {net} $&v(xdut.{net})"')
    return "\n".join(lines)


def neighbour_nodeset(log, code, start):
    """A .nodeset from the sweep before `code` in sweep order, at temperature index `start`."""
    index = SWEEP_ORDER.index(code)
    neighbour = SWEEP_ORDER[index - 1] if index else SWEEP_ORDER[1]
    values = {}
    for line in log.splitlines():
        fields = line.strip().strip('"').split()
        if fields[:3] == ["net", str(neighbour), fields[2] if len(fields) > 2 else ""] and len(fields) > 3:
            points = fields[3:]
            if descending(neighbour):
                points = points[::-1]
            values[fields[2]] = points[start]
    if sorted(values) != sorted(NETS):
        raise SystemExit(f"trim: no solution of code {neighbour} to restart code {code} from")
    return ".nodeset " + " ".join(f"v(xdut.{net})={values[net]}" for net in NETS)


def ascending_output(text):
    """The sweep's printout with every descending sweep's values put in rising temperature."""
    lines = []
    for line in text.splitlines():
        fields = line.strip().strip('"').split()
        if fields[:1] in (["vref"], ["icore"]) and len(fields) > 2 and fields[1].isdigit() \
                and descending(int(fields[1])):
            line = " ".join(fields[:2] + fields[:1:-1])
        lines.append(line)
    return "\n".join(lines)


def run_deck(run_dir, name, deck, check=True):
    """Run one deck in the run folder; return its printout and whether it fell back.

    A failed run fails, and so does a fallback to a transient operating point unless the caller
    deals with it.
    """
    (run_dir / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SystemExit(f"trim: ngspice exited with {result.returncode}, see {name}.log")
    if check:
        try:
            check_operating_point(log)
        except MeasureError as error:
            raise SystemExit(f"trim: {name}.log: {error}")
    return result.stdout, TRANSIENT_OP in log


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    seed = os.environ["SIGNOFF_SEED"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_min = float(os.environ["SIGNOFF_TEMP_MIN"])
    temp_max = float(os.environ["SIGNOFF_TEMP_MAX"])
    steps = round((temp_max - temp_min) / TEMP_STEP)
    temps = [temp_min + TEMP_STEP * index for index in range(steps + 1)]
    if temps[-1] != temp_max:
        raise SystemExit(f"trim: {temp_min:g} to {temp_max:g} C is not a whole number of steps")
    includes = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                    top=ROOT / "spice" / "madtrim.spice", vdd=vdd, vbp=vdd - 0.31, vbpc=vdd - 0.65)

    # Reading noise at this corner and sample
    noise_out, _ = run_deck(run_dir, "noise", NOISE_DECK.format(**includes))
    try:
        reading_noise = parse_noise(noise_out)
    except TrimError as error:
        raise SystemExit(f"trim: {error}")

    # Code by temperature sweep
    includes["saved_nets"] = " ".join(f"v(xdut.{net})" for net in NETS)
    deck = dict(includes, trim_sources=trim_sources())
    sweep_out, fell_back = run_deck(run_dir, "trim", DECK.format(
        **deck, nodeset=NODESET.format(**includes), sweeps=sweeps(vdd, temp_min, temp_max)),
        check=False)

    # The log cannot tell which sweep fell back to a transient operating point, so after a
    # fallback every code is run again on its own, started from its neighbour's solution; a
    # fallback there fails
    if fell_back:
        printouts = []
        for code in SWEEP_ORDER:
            start = len(temps) - 1 if descending(code) else 0
            printout, _ = run_deck(run_dir, f"trim_code{code}", DECK.format(
                **deck, nodeset=neighbour_nodeset(sweep_out, code, start),
                sweeps=sweeps(vdd, temp_min, temp_max, [code])))
            printouts.append(printout)
        sweep_out = "\n".join(printouts)

    # Trim on noisy readings, box TC on the noiseless sweep
    try:
        vrefs = parse_sweep(ascending_output(sweep_out), temps)
        cold, hot = noisy_readings(vrefs, reading_noise, corner, seed)
        chosen = choose_code(cold, hot, temps[0], temps[-1], reading_noise)
        tc = box_tc_ppm(temps, vrefs[chosen.code])
        tc_pretrim = box_tc_ppm(temps, vrefs[MID_CODE])
    except TrimError as error:
        raise SystemExit(f"trim: {error}")

    trimmed = vrefs[chosen.code]
    print(f"code = {chosen.code}")
    print(f"tc_ppm = {tc:.4f}")
    print(f"tc_met = {1 if tc <= TC_LIMIT else 0}")
    print(f"tc_pretrim_ppm = {tc_pretrim:.4f}")
    print(f"vref_v = {sum(trimmed) / len(trimmed):.6f}")
    print(f"reading_noise_uv = {reading_noise * 1e6:.2f}")
    if chosen.crossing is not None:
        print(f"crossing = {chosen.crossing:.3f}")
    print(f"clamped = {int(chosen.clamped)}")


if __name__ == "__main__":
    main()
