"""Figures of the benches, computed from the vectors that the decks write."""
import math
from pathlib import Path


# Normal I_C is 2 to 10 nA. Below the floor the loop sits at its dead point; above the
# ceiling it has found the strong-inversion solution that the pair and self-cascode allow.
MIN_CORE_CURRENT = 0.5e-9
MAX_CORE_CURRENT = 50e-9


class MeasureError(ValueError):
    """Raised when a bench's data cannot give the figure."""


# ngspice prints this when gmin and source stepping fail and it hands back the end of a
# short transient as the operating point, which balances nothing
TRANSIENT_OP = "Transient op started"
TRAN_ABORTED = "tran simulation(s) aborted"


def echo_fields(line):
    """Words of a log line that a deck's echo printed, without the quotes ngspice may keep."""
    return line.strip().strip('"').split()


def check_transient(text):
    """Refuses the log of a run in which a transient gave up on its time step, which ngspice
    reports and then carries on from, with the rest of the waveform missing."""
    if TRAN_ABORTED in text:
        raise MeasureError("a transient stopped short: time step too small")


def check_operating_point(text):
    """Refuses the log of a run whose operating point fell back to a transient one."""
    if TRANSIENT_OP in text:
        raise MeasureError("an operating point failed and ngspice fell back to a transient one")


def run_log(folder):
    """The text of run.log in a run's folder, refused when an operating point of the run failed
    or a transient gave up on its time step."""
    path = Path(folder) / "run.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    check_operating_point(text)
    check_transient(text)
    return text


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors; return one list per vector.

    wrdata writes each vector beside its own scale, so a line holds 2 * columns numbers.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    scale, vectors = [], [[] for _ in range(columns)]
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * columns:
            raise MeasureError(f"{path}: line {number}: expected {2 * columns} numbers, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number}: unreadable numbers: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number}: non-finite value")
        scale.append(values[0])
        for index in range(columns):
            vectors[index].append(values[2 * index + 1])
    if len(scale) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    return scale, vectors


def _check_sweep(x, y):
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError("a sweep needs two or more points and equal lengths")
    if any(b <= a for a, b in zip(x, x[1:])):
        raise MeasureError("the sweep variable must rise strictly")


def interpolate(x, y, at):
    """Linear interpolation of y(x) at `at`, inside the sweep only."""
    _check_sweep(x, y)
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at:g} lies outside the sweep {x[0]:g} to {x[-1]:g}")
    for index in range(1, len(x)):
        if at <= x[index]:
            share = (at - x[index - 1]) / (x[index] - x[index - 1])
            return y[index - 1] + share * (y[index] - y[index - 1])
    return y[-1]


def line_sensitivity(vdd, vref, low, high):
    """Line sensitivity in %/V between two supplies, as a magnitude."""
    v_low, v_high = interpolate(vdd, vref, low), interpolate(vdd, vref, high)
    mean = (v_low + v_high) / 2
    if mean <= 0:
        raise MeasureError("VREF is not positive")
    return abs(v_high - v_low) / (mean * (high - low)) * 100


def headroom(vdd, vref, limit):
    """Lowest supply from which every local line slope up to the sweep's end meets `limit` %/V."""
    _check_sweep(vdd, vref)
    lowest = None
    for index in range(len(vdd) - 1, 0, -1):
        mean = (vref[index] + vref[index - 1]) / 2
        if mean <= 0:
            break
        slope = abs(vref[index] - vref[index - 1]) / (mean * (vdd[index] - vdd[index - 1])) * 100
        if slope > limit:
            break
        lowest = vdd[index - 1]
    if lowest is None:
        raise MeasureError(f"no step of the sweep meets {limit:g} %/V")
    return lowest


def settle_time(time, value, final, tolerance, start=0.0):
    """Time from `start` after which |value - final| stays within `tolerance` to the end.

    Returns None when the waveform is outside the band at its end, which must fail.
    """
    _check_sweep(time, value)
    if abs(value[-1] - final) > tolerance:
        return None
    last = len(time) - 1
    while last >= 0 and abs(value[last] - final) <= tolerance:
        last -= 1
    if last < 0:
        return 0.0

    # Interpolate the last entry into the band
    outside, inside = value[last] - final, value[last + 1] - final
    edge = math.copysign(tolerance, outside)
    share = (outside - edge) / (outside - inside)
    crossing = time[last] + share * (time[last + 1] - time[last])
    return max(crossing - start, 0.0)


def worst(values):
    """The value of largest magnitude; refuses an empty list or a missing value."""
    values = list(values)
    if not values or any(value is None or not math.isfinite(value) for value in values):
        raise MeasureError("a value is missing")
    return max(values, key=abs)


BOLTZMANN_OVER_Q = 8.617333e-5
PAIR_EXTRA = 0.05
CASCODE_EXTRA = 0.05
SELF_CASCODE_THERMALS = 6


def vds_margins(text, temp_c, min_current=MIN_CORE_CURRENT, max_current=MAX_CORE_CURRENT):
    """V_DS margins in mV from 'device NAME ROLE VDS VDSSAT' lines and an 'icore I' line.

    A pair device needs 4 U_T + 50 mV, the saturated half of the self-cascode (role n3) 6 U_T,
    and a cascoded device its model V_DSsat + 50 mV.
    """
    thermal = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    current, margins = None, {}
    for line in text.splitlines():
        fields = echo_fields(line)
        if fields[:1] == ["icore"] and len(fields) == 2:
            current = _number(fields[1], line)
        elif fields[:1] == ["device"]:
            if len(fields) != 5 or fields[2] not in ("pair", "n3", "cascode"):
                raise MeasureError(f"unreadable device line: {line!r}")
            name, role = fields[1], fields[2]
            vds, vdsat = _number(fields[3], line), _number(fields[4], line)
            need = {"pair": 4 * thermal + PAIR_EXTRA, "n3": SELF_CASCODE_THERMALS * thermal,
                    "cascode": vdsat + CASCODE_EXTRA}[role]
            if name in margins:
                raise MeasureError(f"device {name} appears twice")
            margins[name] = 1000 * (vds - need)
    if current is None:
        raise MeasureError("no core current line")
    check_core_current(current, min_current, max_current)
    if not margins:
        raise MeasureError("no device lines")
    return margins


def check_core_current(current, min_current, max_current):
    if current < min_current:
        raise MeasureError(f"core current {current * 1e9:.3g} nA, the reference is not running")
    if current > max_current:
        raise MeasureError(f"core current {current * 1e9:.3g} nA, the loop is on its high-current solution")


def _number(field, line):
    try:
        value = float(field)
    except ValueError:
        raise MeasureError(f"unreadable number {field!r} in {line!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"non-finite number in {line!r}")
    return value


SETTLE_BAND = 1e-3


def _settle_cases(text, min_current, max_current):
    """The DC value and the cases of a transient deck's log, each case with the DC value it
    settles to: its own 'casedc NAME VREF ICORE' line where the case runs on a copy of the
    macro of its own (with mismatch every copy differs), else the deck's 'dc VREF ICORE'."""
    final, cases, own = None, [], {}
    for line in text.splitlines():
        fields = echo_fields(line)
        if fields[:1] == ["dc"]:
            if len(fields) != 3:
                raise MeasureError(f"unreadable dc line: {line!r}")
            final, current = _number(fields[1], line), _number(fields[2], line)
            check_core_current(current, min_current, max_current)
        elif fields[:1] == ["casedc"]:
            if len(fields) != 4 or fields[1] in own:
                raise MeasureError(f"unreadable or second casedc line: {line!r}")
            own[fields[1]], current = _number(fields[2], line), _number(fields[3], line)
            check_core_current(current, min_current, max_current)
        elif fields[:1] == ["case"]:
            if len(fields) != 4:
                raise MeasureError(f"unreadable case line: {line!r}")
            cases.append((fields[1], fields[2], _number(fields[3], line)))
    if final is None:
        raise MeasureError("no dc line")
    if not cases:
        raise MeasureError("no case lines")
    unknown = sorted(set(own) - {name for name, _, _ in cases})
    if unknown:
        raise MeasureError(f"casedc for no case: {', '.join(unknown)}")
    return final, [(name, path, start, own.get(name, final)) for name, path, start in cases]


def settling(text, read, min_current=MIN_CORE_CURRENT, max_current=MAX_CORE_CURRENT):
    """Settling times in seconds of the cases a transient deck lists.

    The deck prints 'dc VREF ICORE' for the DC point at the same corner and code, and one
    'case NAME FILE START' line per transient, FILE holding time and VREF as wrdata writes
    them; a case on a copy of its own has its own 'casedc NAME VREF ICORE'. `read` opens a
    FILE. A case that never settles into the band is None.
    """
    final, cases = _settle_cases(text, min_current, max_current)
    results = {}
    for name, path, start, case_final in cases:
        time, (vref,) = read(path)
        results[name] = settle_time(time, vref, case_final, SETTLE_BAND, start)
    return final, results


def release_peaks(text, read, min_current=MIN_CORE_CURRENT, max_current=MAX_CORE_CURRENT):
    """Highest VREF from each case's start on, and the DC value it settles to, by case."""
    _, cases = _settle_cases(text, min_current, max_current)
    peaks, finals = {}, {}
    for name, path, start, case_final in cases:
        time, (vref,) = read(path)
        peaks[name] = peak_after(time, vref, start)[0]
        finals[name] = case_final
    return finals, peaks


# The start-up's KICK is a NOR gate on VDD: above this it has fired, at any supply of 1.08 V up
KICK_FIRED_V = 0.5


def _watched(text, read, word):
    """Wave and release time of each 'WORD NAME FILE START' line, by case NAME.

    Every NAME must be a case of the same log, at most once; a log without such lines gives an
    empty dict.
    """
    names = {fields[1] for fields in (echo_fields(line) for line in text.splitlines())
             if fields[:1] == ["case"] and len(fields) > 1}
    waves = {}
    for line in text.splitlines():
        fields = echo_fields(line)
        if fields[:1] != [word]:
            continue
        if len(fields) != 4:
            raise MeasureError(f"unreadable {word} line: {line!r}")
        name, path, start = fields[1], fields[2], _number(fields[3], line)
        if name not in names:
            raise MeasureError(f"{word} line for {name}, which is no case")
        if name in waves:
            raise MeasureError(f"two {word} lines for {name}")
        time, (value,) = read(path)
        waves[name] = time, value, start
    return waves


def kick_peaks(text, read):
    """Highest start-up KICK voltage after each case's release, from 'kick NAME FILE START' lines."""
    return {name: peak_after(time, kick, start)[0]
            for name, (time, kick, start) in _watched(text, read, "kick").items()}


def mirror_peaks(text, read, min_current=MIN_CORE_CURRENT, max_current=MAX_CORE_CURRENT):
    """Highest current of one mirror unit after each case's release, over its value at the end
    of the case, from 'mirror NAME FILE START' lines: the wake's peak in units of I_C.

    The end value must be a core current, so that a case that never started fails.
    """
    ratios = {}
    for name, (time, current, start) in _watched(text, read, "mirror").items():
        top = peak_after(time, current, start)[0]
        end = current[-1]
        if not min_current <= end <= max_current:
            raise MeasureError(f"{name}: mirror unit ends at {end:g} A, no core current")
        ratios[name] = top / end
    return ratios


def peak_after(time, value, start):
    """Highest sample at or after `start`, and its time; the first one where several tie."""
    _check_sweep(time, value)
    after = [index for index, moment in enumerate(time) if moment >= start]
    if not after:
        raise MeasureError(f"the wave ends at {time[-1]:g} s, before {start:g} s")
    top = max(after, key=lambda index: (value[index], -index))
    return value[top], time[top]


def overshoot(finals, peaks):
    """Highest peak above its own DC value over the cases; negative when every case stays
    below it. `finals` is one DC value for every case, or a dict of them by case as `peaks`."""
    if not isinstance(peaks, dict):
        peaks = dict(enumerate(peaks))
    if not isinstance(finals, dict):
        finals = {name: finals for name in peaks}
    if not peaks or any(peak is None or not math.isfinite(peak) for peak in peaks.values()):
        raise MeasureError("a peak is missing")
    if set(finals) != set(peaks):
        raise MeasureError("a case has no DC value")
    return max(peaks[name] - finals[name] for name in peaks)


# Loop map. Above this forced current the self-biased loop has left weak inversion, and a
# return near 1 there means a second solution is close.
HIGH_CURRENT = 30e-9


def loop_returns(forced, returned):
    """Returned over forced current at each point of a map of the broken loop."""
    if len(forced) != len(returned) or len(forced) < 2:
        raise MeasureError("a loop map needs two or more points and equal lengths")
    if not all(value is not None and math.isfinite(value) for value in (*forced, *returned)):
        raise MeasureError("a current of the loop map is missing")
    if any(value <= 0 for value in forced):
        raise MeasureError("a forced current is not positive")
    if any(b <= a for a, b in zip(forced, forced[1:])):
        raise MeasureError("the forced current must rise strictly")
    return [back / out for out, back in zip(forced, returned)]


def crossings(values, level=1.0):
    """How many times a sequence passes `level`; a value exactly on it counts as above."""
    values = list(values)
    if len(values) < 2 or not all(value is not None and math.isfinite(value) for value in values):
        raise MeasureError("crossings need two or more values and none missing")
    above = [value >= level for value in values]
    return sum(a != b for a, b in zip(above, above[1:]))


def log_interpolate(x, y, at):
    """Interpolation of y(x) at `at`, linear in log x, inside the sweep only."""
    if any(value <= 0 for value in x) or at <= 0:
        raise MeasureError("a logarithmic sweep needs positive values")
    return interpolate([math.log(value) for value in x], y, math.log(at))


def closed_loop(text, min_current=MIN_CORE_CURRENT, max_current=MAX_CORE_CURRENT):
    """N2 current of the closed reference from the deck's one 'closed IN2 IN1' line.

    IN1, the N1 current, must be the working point's, or the map is read at the wrong place.
    """
    found = [echo_fields(line) for line in text.splitlines()]
    found = [fields for fields in found if fields[:1] == ["closed"]]
    if len(found) != 1:
        raise MeasureError(f"expected one closed line, found {len(found)}")
    if len(found[0]) != 3:
        raise MeasureError(f"unreadable closed line: {' '.join(found[0])!r}")
    line = " ".join(found[0])
    n2, n1 = _number(found[0][1], line), _number(found[0][2], line)
    check_core_current(n1, min_current, max_current)
    return n2


def highest_from(x, y, floor):
    """Highest y from x = floor to the end of the sweep, y at the floor itself interpolated."""
    if not all(value is not None and math.isfinite(value) for value in y):
        raise MeasureError("a value is missing")
    return max([log_interpolate(x, y, floor)] + [value for place, value in zip(x, y) if place > floor])
