"""Reads the code-by-temperature DC sweeps that the trim bench prints."""
import math
import random
import re

from benches.measure import MAX_CORE_CURRENT, MIN_CORE_CURRENT, echo_fields
from madtrim.trim import N_CODES, TrimError

_GRID = re.compile(r"^grid (\S+) (.*)$")
_GRID_KINDS = ("idx", "vref")
_GRID_EXTRA = ("icore", "iload")
_NET = re.compile(r"^opnet (\S+) (.*)$")


def gray(index):
    """The code set at step `index` of a sweep in Gray order (one segment changes a step)."""
    return index ^ (index >> 1)


def gray_index(code):
    """The sweep step at which `code` is set: the inverse of gray()."""
    index, shifted = code, code >> 1
    while shifted:
        index ^= shifted
        shifted >>= 1
    return index


def _check_currents(vrefs, currents, temps):
    """Refuse every point whose core current is outside the working range."""
    for code in sorted(vrefs):
        for temp, current in zip(temps, currents[code]):
            if current < MIN_CORE_CURRENT:
                raise TrimError(
                    f"code {code} at {temp:g} C: core current {current * 1e9:.3g} nA, "
                    f"the reference is not running")
            if current > MAX_CORE_CURRENT:
                raise TrimError(
                    f"code {code} at {temp:g} C: core current {current * 1e9:.3g} nA, "
                    f"the loop is on its high-current solution")


def parse_grid(text, temps, substeps, first_step):
    """Return {code: [vref per temp]} from the lines 'grid KIND v0 v1 ...' of one nested DC
    sweep (see parse_grid_tables)."""
    return parse_grid_tables(text, temps, substeps, first_step, ("icore",))["vref"]


def parse_grid_tables(text, temps, substeps, first_step, extra):
    """Return {kind: {code: [value per temp]}} for vref and the extra kinds (icore, iload)
    from the lines 'grid KIND v0 v1 ...' of one nested DC sweep: the source idx runs fastest,
    from first_step * substeps through one whole cycle of 64 steps in steps of 1, and the
    temperature steps through temps.

    Point k * substeps of a cycle sets code gray(k mod 64); the points between move one
    segment's switch from one code to the next. Each line must appear once with one value per
    point, idx must sit on its step at every code, and where icore is read every code must
    carry core current; anything else is refused.
    """
    unknown = [kind for kind in extra if kind not in _GRID_EXTRA]
    if unknown:
        raise TrimError(f"no grid kind {unknown}")
    kinds = _GRID_KINDS + tuple(extra)
    cycle = N_CODES * substeps + 1
    rows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = _GRID.match(line.strip().strip('"'))
        if not match:
            continue
        kind = match.group(1)
        if kind not in kinds:
            raise TrimError(f"line {number}: grid {kind} was not asked for")
        if kind in rows:
            raise TrimError(f"line {number}: second grid {kind} line")
        try:
            values = [float(field) for field in match.group(2).split()]
        except ValueError:
            raise TrimError(f"line {number}: unreadable grid {kind} values") from None
        if len(values) != cycle * len(temps):
            raise TrimError(
                f"line {number}: grid {kind} has {len(values)} values, "
                f"expected {cycle * len(temps)}")
        if not all(math.isfinite(value) for value in values):
            raise TrimError(f"line {number}: grid {kind} has a non-finite value")
        rows[kind] = values

    missing = [kind for kind in kinds if kind not in rows]
    if missing:
        raise TrimError(f"no grid {' or '.join(missing)} line")
    tables = {kind: {} for kind in kinds if kind != "idx"}
    for index, temp in enumerate(temps):
        for offset in range(N_CODES):
            point = index * cycle + offset * substeps
            position = (first_step + offset) * substeps
            if abs(rows["idx"][point] - position) > 1e-6:
                raise TrimError(
                    f"grid at {temp:g} C: point {point} sits at idx {rows['idx'][point]:g}, "
                    f"not on step {first_step + offset}")
            code = gray((first_step + offset) % N_CODES)
            for kind in tables:
                tables[kind].setdefault(code, []).append(rows[kind][point])
    if "icore" in tables:
        _check_currents(tables["vref"], tables["icore"], temps)
    return tables


def op_values(text, nets):
    """{net: V} from the lines 'opnet NET V' of a solved operating point.

    Every net must appear once with a finite value; anything else is refused.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = _NET.match(line.strip().strip('"'))
        if not match:
            continue
        net = match.group(1)
        if net not in nets:
            raise TrimError(f"line {number}: net {net} was not asked for")
        if net in values:
            raise TrimError(f"line {number}: second value of net {net}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise TrimError(f"line {number}: unreadable value of net {net}") from None
        if not math.isfinite(value):
            raise TrimError(f"line {number}: non-finite value of net {net}")
        values[net] = value
    missing = [net for net in nets if net not in values]
    if missing:
        raise TrimError(f"no operating-point value of net(s) {missing}")
    return values


def nodeset(values, prefix="xdut."):
    """A .nodeset line that starts each net of {net: V} at its value."""
    return ".nodeset " + " ".join(f"v({prefix}{net})={value:.6g}" for net, value in values.items())


def parse_noise(text):
    """Return the rms output noise in V from lines 'readnoise icore I' and 'readnoise vn V'.

    Both lines must appear once, and the operating point must carry core current.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = echo_fields(line)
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
