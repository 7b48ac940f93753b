#!/usr/bin/env python3
"""Fails a run whose operating point fell back to ngspice's transient one."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from madtrim.measure import MeasureError, run_log  # noqa: E402


def main():
    try:
        run_log(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        raise SystemExit(f"op: {error}")


if __name__ == "__main__":
    main()
