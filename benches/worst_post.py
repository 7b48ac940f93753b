"""Prints NAME = the worst of the figures a deck printed under the given names."""
import os
import re
import sys
from pathlib import Path

from benches.measure import MeasureError, run_log, worst


def main():
    target, names = sys.argv[1], sys.argv[2:]
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = run_log(run_dir)
    except MeasureError as error:
        raise SystemExit(f"worst: {error}")
    values = []
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise SystemExit(f"worst: expected one line '{name} = number', found {len(found)}")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise SystemExit(f"worst: unreadable value {found[0]!r} of {name}")
    try:
        print(f"{target} = {abs(worst(values)):.6g}")
    except MeasureError as error:
        raise SystemExit(f"worst: {error}")


if __name__ == "__main__":
    main()
