"""Reads the code-by-temperature DC sweep that the trim bench prints."""
import math
import random
import re

from madtrim.measure import MAX_CORE_CURRENT, MIN_CORE_CURRENT
from madtrim.trim import N_CODES, TrimError

_LINE = re.compile(r"^(vref|icore) (\d+) (.*)$")


def parse_sweep(text, temps):
    """Return {code: [vref per temp]} from lines 'vref CODE v0 v1 ...' and 'icore CODE i0 i1 ...'.

    Every code must appear once in each kind, with one value per temperature, and every
    point must carry core current; anything else is refused.
    """
    columns = {"vref": {}, "icore": {}}
    for number, line in enumerate(text.splitlines(), start=1):
        match = _LINE.match(line.strip().strip('"'))
        if not match:
            continue
        kind, code, rest = match.group(1), int(match.group(2)), match.group(3)
        if code >= N_CODES:
            raise TrimError(f"line {number}: code {code} is outside 0..{N_CODES - 1}")
        if code in columns[kind]:
            raise TrimError(f"line {number}: second {kind} line for code {code}")
        try:
            values = [float(field) for field in rest.split()]
        except ValueError:
            raise TrimError(f"line {number}: unreadable {kind} values: {rest!r}") from None
        if len(values) != len(temps):
            raise TrimError(
                f"line {number}: code {code} has {len(values)} {kind} values, "
                f"expected {len(temps)}")
        if not all(math.isfinite(value) for value in values):
            raise TrimError(f"line {number}: code {code} has a non-finite {kind} value")
        columns[kind][code] = values

    for kind, table in columns.items():
        missing = [code for code in range(N_CODES) if code not in table]
        if missing:
            raise TrimError(f"no {kind} line for code(s) {missing}")

    for code in range(N_CODES):
        for temp, current in zip(temps, columns["icore"][code]):
            if current < MIN_CORE_CURRENT:
                raise TrimError(
                    f"code {code} at {temp:g} C: core current {current * 1e9:.3g} nA, "
                    f"the reference is not running")
            if current > MAX_CORE_CURRENT:
                raise TrimError(
                    f"code {code} at {temp:g} C: core current {current * 1e9:.3g} nA, "
                    f"the loop is on its high-current solution")
    return columns["vref"]


def parse_noise(text):
    """Return the rms output noise in V from lines 'readnoise icore I' and 'readnoise vn V'.

    Both lines must appear once, and the operating point must carry core current.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.strip().strip('"').split()
        if fields[:1] != ["readnoise"]:
            continue
        if len(fields) != 3 or fields[1] not in ("icore", "vn"):
            raise TrimError(f"line {number}: unreadable noise line: {line.strip()!r}")
        kind = fields[1]
        if kind in values:
            raise TrimError(f"line {number}: second {kind} line of the noise run")
        try:
            value = float(fields[2])
        except ValueError:
            raise TrimError(f"line {number}: unreadable {kind} value: {fields[2]!r}") from None
        if not math.isfinite(value):
            raise TrimError(f"line {number}: non-finite {kind} value")
        values[kind] = value

    missing = [kind for kind in ("icore", "vn") if kind not in values]
    if missing:
        raise TrimError(f"no {' or '.join(missing)} line in the noise run")
    current = values["icore"]
    if current < MIN_CORE_CURRENT:
        raise TrimError(
            f"noise run: core current {current * 1e9:.3g} nA at the operating point, "
            f"the reference is not running")
    if current > MAX_CORE_CURRENT:
        raise TrimError(
            f"noise run: core current {current * 1e9:.3g} nA at the operating point, "
            f"the loop is on its high-current solution")
    if not values["vn"] > 0:
        raise TrimError(f"noise run: output noise {values['vn']:g} V is not positive")
    return values["vn"]


def noisy_readings(vrefs, noise_v, corner, seed):
    """Cold and hot tables {code: VREF} from the sweep's first and last temperature, each
    reading with a Gaussian error of noise_v rms.

    The draw depends only on the corner's name and the sample's seed, so a rerun repeats it.
    """
    generator = random.Random(f"madtrim trim readings {corner} {seed or 'nominal'}")
    cold = {code: vrefs[code][0] + generator.gauss(0, noise_v) for code in range(N_CODES)}
    hot = {code: vrefs[code][-1] + generator.gauss(0, noise_v) for code in range(N_CODES)}
    return cold, hot
