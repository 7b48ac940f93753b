"""Settling and peak figures of the transient benches, against the DC value at the same corner and code."""
import os
import sys
from pathlib import Path

from benches.measure import (KICK_FIRED_V, MeasureError, kick_peaks, mirror_peaks, overshoot,
                             read_wrdata, release_peaks, run_log, settling)

# Printed for a case that never enters, or leaves again, the 1 mV band: it must fail
NOT_SETTLED_US = 1e6


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves = {}

    def read(name):
        if name not in waves:
            waves[name] = read_wrdata(run_dir / name, 1)
        return waves[name]

    try:
        text = run_log(run_dir)
        final, results = settling(text, read)
        finals, peaks = release_peaks(text, read)
        worst_peak = overshoot(finals, peaks)
        kicks = kick_peaks(text, read)
        mirrors = mirror_peaks(text, read)
    except MeasureError as error:
        raise SystemExit(f"settle: {error}")

    worst = 0.0
    for name, seconds in results.items():
        micro = NOT_SETTLED_US if seconds is None else seconds * 1e6
        worst = max(worst, micro)
        print(f"settle_{name}_us = {micro:.2f}")
        print(f"peak_{name}_v = {peaks[name]:.6f}")
    # Whether the start-up kicked after each release that the deck watches
    for name, volts in kicks.items():
        print(f"kick_{name}_v = {volts:.4f}")
        print(f"kick_fired_{name} = {int(volts > KICK_FIRED_V)}")
    # A mirror unit's peak after each release in units of I_C, and the highest of them
    for name, ratio in mirrors.items():
        print(f"kick_ic_{name} = {ratio:.2f}")
    if mirrors:
        print(f"kick_ic = {max(mirrors.values()):.2f}")
    print(f"vref_dc_v = {final:.6f}")
    print(f"settle_us = {worst:.2f}")
    print(f"overshoot_mv = {worst_peak * 1e3:.2f}")

    # With --end, VREF at the end of the single case, or 0 V where that is outside the band
    # of the DC value, so that a dead or half-started reference never reads as a good value
    if "--end" in sys.argv[1:]:
        if len(results) != 1 or len(waves) != 1:
            raise SystemExit("settle: --end needs exactly one case")
        (seconds,), ((_, (vref,)),) = results.values(), waves.values()
        print(f"vref_v = {0.0 if seconds is None else vref[-1]:.6f}")


if __name__ == "__main__":
    main()
