"""Trim bench: the production trim procedure on the whole circuit, then the box TC. With
--macro it runs on the drawn macro's extraction, one cell named madtrim."""
import os
import sys
from pathlib import Path

from benches.macro import CORE, MID_CODE, code_grid, macro_view, tc_limit
from benches.sweep import noisy_readings
from madtrim.trim import TrimError, box_tc_ppm, choose_code


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    seed = os.environ["SIGNOFF_SEED"]
    limit = tc_limit()
    if sys.argv[1:] not in ([], ["--macro"]):
        raise SystemExit(f"trim: unknown arguments {sys.argv[1:]}")
    view = macro_view(os.environ["SIGNOFF_NETLIST"]) if sys.argv[1:] == ["--macro"] else CORE
    try:
        reading_noise, temps, tables = code_grid(run_dir, "trim", view=view)
        curves = tables["vref"]

        # The tester's readings at the coldest and the hottest temperature, each with its own
        # error of the reading noise; the box TC on the noiseless curves
        cold, hot = noisy_readings(curves, reading_noise, corner, seed)
        chosen = choose_code(cold, hot, temps[0], temps[-1], reading_noise)
        tc = box_tc_ppm(temps, curves[chosen.code])
        tc_pretrim = box_tc_ppm(temps, curves[MID_CODE])
    except TrimError as error:
        raise SystemExit(f"trim: {error}")

    trimmed = curves[chosen.code]
    print(f"code = {chosen.code}")
    print(f"tc_ppm = {tc:.4f}")
    print(f"tc_met = {1 if tc <= limit else 0}")
    print(f"tc_pretrim_ppm = {tc_pretrim:.4f}")
    print(f"vref_v = {sum(trimmed) / len(trimmed):.6f}")
    print(f"reading_noise_uv = {reading_noise * 1e6:.2f}")
    if chosen.crossing is not None:
        print(f"crossing = {chosen.crossing:.3f}")
    print(f"clamped = {int(chosen.clamped)}")


if __name__ == "__main__":
    main()
