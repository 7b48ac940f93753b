"""Fails a run whose operating point fell back to ngspice's transient one."""
import os

from benches.measure import MeasureError, run_log


def main():
    try:
        run_log(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        raise SystemExit(f"op: {error}")


if __name__ == "__main__":
    main()
