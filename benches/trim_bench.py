#!/usr/bin/env python3
"""Trim bench: the production trim procedure on the whole circuit, then the box TC."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from madtrim.measure import MeasureError, check_operating_point  # noqa: E402
from madtrim.sweep import (gray_index, nodeset, noisy_readings, op_values,  # noqa: E402
                           parse_grid, parse_noise)
from madtrim.trim import N_CODES, TrimError, box_tc_ppm, choose_code  # noqa: E402

MID_CODE = 31
TC_LIMIT = 60.0
TEMP_STEP = 10.0

# The netlist of every deck: the code is set by one source, VIDX, the step of a Gray-order
# sweep; a decoder of behavioural sources drives each TRIM pin through 1 kohm, so that one
# segment changes from one step to the next and the mismatch draw of the sample is kept
CIRCUIT = """.include {header}
.include {netlist}
.include {top}

* Supply through 10 ohm, PD low through 1 kohm
vsup sup 0 {vdd} ac 0
rsup sup vdd 10
rpd 0 pd 1k
vidx idx 0 {position}
{decoder}
xdut vdd 0 vref pd t0 t1 t2 t3 t4 t5 madtrim
xcl vref 0 cap_cmim w=36.5u l=36.5u

* Start near the working point, not on the dead one
{nodeset}

* More Newton iterations a sweep point before ngspice falls back to stepping
.option itl2=200
"""

NODESET = ".nodeset v(xdut.g)=0.13 v(xdut.gs)=0.23 v(xdut.d1)=0.39 v(xdut.d3)=0.44 " \
          "v(xdut.vbp)={vbp} v(xdut.vbpc)={vbpc}"

# Nets printed at the noise run's operating point; the sweep starts from that solution
NETS = ["g", "gs", "d1", "d2", "d3", "x", "vbp", "vbpc", "vddi"]

ICORE = "@n.xdut.xmirror.xp2.nsg13_lv_pmos[ids]"

# Output noise at code 31 from 0.1 to 10 Hz, the band of a reading averaged over 100 ms
NOISE_DECK = """Madtrim trim reading noise
{circuit}
.control
op
let icore = {icore}
echo "readnoise icore $&icore"
{nets}
noise v(vref) vsup dec 20 0.1 10
setplot noise2
echo "readnoise vn $&onoise_total"
.endc
.end
"""

# Every code at every temperature, in one nested DC sweep that holds both the tester's
# readings (the coldest and the hottest temperature) and the curves for the box TC. VIDX runs
# through a whole cycle of Gray-order codes from mid-code back to mid-code, each step moving
# one segment's switch gate in tenths of the supply, so that every point starts from its
# neighbour's solution; a whole segment at once sent the solver into gmin stepping, and now
# and then into a transient operating point on a wrong state. The temperature steps from the
# end next to the corner's temperature, where the noise run solved mid-code, so that the
# sweep's one operating point starts from that solution.
SUBSTEPS = 10
FIRST_STEP = gray_index(MID_CODE)

GRID_DECK = """Madtrim trim sweep
{circuit}
.control
save v(idx) v(vref) {icore}
dc vidx {start} {stop} 1 temp {temp_first:g} {temp_last:g} {temp_step:g}
echo "grid idx $&v(idx)"
echo "grid vref $&v(vref)"
echo "grid icore $&{icore}"
.endc
.end
"""


def decoder(vdd):
    """Behavioural sources that drive TRIM pin k, through 1 kohm, to bit k of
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
        lines.append(f"rt{k} pin{k} t{k} 1k")
    return "\n".join(lines)


def try_deck(run_dir, name, deck):
    """Run one deck in the run folder; return its printout and the refusal of its log (None
    when every operating point solved). A failed run fails."""
    (run_dir / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SystemExit(f"trim: ngspice exited with {result.returncode}, see {name}.log")
    try:
        check_operating_point(log)
    except MeasureError as error:
        return result.stdout, f"trim: {name}.log: {error}"
    return result.stdout, None


def run_deck(run_dir, name, deck):
    """Run one deck and return its printout; a fallback to a transient operating point fails."""
    printout, refusal = try_deck(run_dir, name, deck)
    if refusal:
        raise SystemExit(refusal)
    return printout


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    seed = os.environ["SIGNOFF_SEED"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    temp_min = float(os.environ["SIGNOFF_TEMP_MIN"])
    temp_max = float(os.environ["SIGNOFF_TEMP_MAX"])
    steps = round((temp_max - temp_min) / TEMP_STEP)
    temps = [temp_min + TEMP_STEP * index for index in range(steps + 1)]
    if temps[-1] != temp_max or steps < 1:
        raise SystemExit(f"trim: {temp_min:g} to {temp_max:g} C is not a whole number of steps")
    circuit = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                   top=ROOT / "spice" / "madtrim.spice", vdd=vdd, decoder=decoder(vdd))
    start = NODESET.format(vbp=vdd - 0.31, vbpc=vdd - 0.65)

    try:
        # Reading noise at mid-code, at this corner and sample
        nets = "\n".join(f'echo "opnet {net} $&v(xdut.{net})"' for net in NETS)
        noise_out = run_deck(run_dir, "noise", NOISE_DECK.format(
            circuit=CIRCUIT.format(**circuit, position=FIRST_STEP * SUBSTEPS, nodeset=start),
            icore=ICORE, nets=nets))
        reading_noise = parse_noise(noise_out)
        solved = nodeset(op_values(noise_out, NETS))

        # Every code at every temperature. Should the sweep's operating point fall back to a
        # transient one, the sweep is solved once more from the fixed start instead; a second
        # fallback fails.
        order = temps if abs(corner_temp - temp_min) <= abs(corner_temp - temp_max) \
            else temps[::-1]
        sweep = dict(icore=ICORE, start=FIRST_STEP * SUBSTEPS,
                     stop=(FIRST_STEP + N_CODES) * SUBSTEPS, temp_first=order[0],
                     temp_last=order[-1], temp_step=order[1] - order[0])
        grid_out, refusal = try_deck(run_dir, "grid", GRID_DECK.format(
            circuit=CIRCUIT.format(**circuit, position=FIRST_STEP * SUBSTEPS, nodeset=solved),
            **sweep))
        if refusal:
            grid_out = run_deck(run_dir, "grid_again", GRID_DECK.format(
                circuit=CIRCUIT.format(**circuit, position=FIRST_STEP * SUBSTEPS, nodeset=start),
                **sweep))
        grid = parse_grid(grid_out, order, SUBSTEPS, FIRST_STEP)
        curves = {code: [values[order.index(temp)] for temp in temps]
                  for code, values in grid.items()}

        # The tester's readings at the coldest and the hottest temperature, each with its own
        # error of the reading noise; the box TC on the noiseless curves
        cold, hot = noisy_readings(curves, reading_noise, corner, seed)
        chosen = choose_code(cold, hot, temp_min, temp_max, reading_noise)
        tc = box_tc_ppm(temps, curves[chosen.code])
        tc_pretrim = box_tc_ppm(temps, curves[MID_CODE])
    except TrimError as error:
        raise SystemExit(f"trim: {error}")

    trimmed = curves[chosen.code]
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
