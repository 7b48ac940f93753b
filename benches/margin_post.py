"""Margin bench figures from the device lines that margin.sp prints."""
import os
from pathlib import Path

from benches.measure import MeasureError, run_log, vds_margins


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp = float(os.environ["SIGNOFF_TEMP"])
    try:
        margins = vds_margins(run_log(run_dir), temp)
    except MeasureError as error:
        raise SystemExit(f"margin: {error}")
    for name, value in margins.items():
        print(f"{name}_mv = {value:.2f}")
    print(f"vds_margin_mv = {min(margins.values()):.2f}")


if __name__ == "__main__":
    main()
