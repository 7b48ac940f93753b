"""Figures of the self-biased loop's DC map that loopmap.sp writes."""
import os
from pathlib import Path

from benches.measure import (HIGH_CURRENT, MeasureError, closed_loop, crossings,
                             highest_from, log_interpolate, loop_returns, read_wrdata, run_log)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        n2 = closed_loop(run_log(run_dir))
        _, (forced, returned, source) = read_wrdata(run_dir / "loopmap.txt", 3)
        ratios = loop_returns(forced, returned)
        high = highest_from(forced, ratios, HIGH_CURRENT)
        at_op = log_interpolate(forced, ratios, n2)
        count = crossings(ratios)
    except MeasureError as error:
        raise SystemExit(f"loopmap: {error}")

    print(f"{'forced_na':>12} {'returned_na':>12} {'return':>8} {'v_d2_v':>8}")
    for out, back, ratio, volts in zip(forced, returned, ratios, source):
        print(f"{out * 1e9:12.4g} {back * 1e9:12.4g} {ratio:8.4f} {volts:8.4f}")
    print(f"op_na = {n2 * 1e9:.4g}")
    print(f"return_max_high = {high:.4f}")
    print(f"return_at_op = {at_op:.4f}")
    print(f"crossings = {count}")


if __name__ == "__main__":
    main()
