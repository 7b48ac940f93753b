"""Line bench figures from the sweep that line.sp writes."""
import os
from pathlib import Path

from benches.measure import (MAX_CORE_CURRENT, MIN_CORE_CURRENT, MeasureError,
                             headroom, line_sensitivity, read_wrdata, run_log, worst)

LIMIT = 1.5
CODES = (0, 31, 63)


def figures(path, vdd_min, vdd_max):
    scale, vectors = read_wrdata(path, 2 * len(CODES))

    # The sweep runs downwards; the figures want a rising supply
    order = sorted(range(len(scale)), key=scale.__getitem__)
    vdd = [scale[index] for index in order]
    vrefs = [[vector[index] for index in order] for vector in vectors[:len(CODES)]]
    currents = [[vector[index] for index in order] for vector in vectors[len(CODES):]]

    for code, current in zip(CODES, currents):
        for supply, value in zip(vdd, current):
            if vdd_min <= supply <= vdd_max and not MIN_CORE_CURRENT <= value <= MAX_CORE_CURRENT:
                raise MeasureError(f"code {code} at {supply:.3f} V: core current {value * 1e9:.3g} nA")

    sensitivities = [line_sensitivity(vdd, vref, vdd_min, vdd_max) for vref in vrefs]
    lowest = max(headroom(vdd, vref, LIMIT) for vref in vrefs)
    return sensitivities, lowest


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd_min = float(os.environ["SIGNOFF_VDD_MIN"])
    vdd_max = float(os.environ["SIGNOFF_VDD_MAX"])
    try:
        run_log(run_dir)
        sensitivities, lowest = figures(run_dir / "line.txt", vdd_min, vdd_max)
    except MeasureError as error:
        raise SystemExit(f"line: {error}")
    for code, value in zip(CODES, sensitivities):
        print(f"ls_code{code}_pct_per_v = {value:.5f}")
    print(f"ls_pct_per_v = {worst(sensitivities):.5f}")
    print(f"vdd_min_v = {lowest:.3f}")


if __name__ == "__main__":
    main()
