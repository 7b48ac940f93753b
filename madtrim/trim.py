"""Production trim of Madtrim's temperature coefficient (python3 -m madtrim.trim TABLE.csv)."""
from __future__ import annotations

import math
import numbers
import re
import sys
from collections.abc import Mapping
from dataclasses import dataclass

N_CODES = 64
V_MIN = 0.1          # below: collapsed self-biased core
V_MAX = 0.9          # above: output stuck near the supply
MIN_CODE_SPAN = 1e-3  # V; less than this across all codes: trim has no effect
HEADER = "temp_c,code,vref_v"

# A tester reading averaged over 100 ms carries the reference's own noise from 0.1 to
# 10 Hz, 225 uV rms at tt by .noise. Callers that know their own figure pass it in.
READING_NOISE_V = 225e-6

# Refuse a fit whose rms residual exceeds this many times the rms that reading noise
# alone leaves on an end-point difference (sqrt(2) times the reading noise). With 61
# degrees of freedom pure noise gives a ratio of 1.00 +- 0.09, and the quadratic's own
# error on the transistor-level sweep at tt is about 70 uV, a quarter of the noise.
MAX_RESIDUAL_RATIO = 2.0

_INT_RE = re.compile(r"[+-]?\d+")
_FLOAT_RE = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class TrimError(ValueError):
    """Raised for every refusal of the trim procedure."""


@dataclass(frozen=True)
class TrimResult:
    code: int
    slope_v_per_c: float   # measured slope of the chosen code
    slopes: tuple          # 64 signed slopes in V/C, indexed by code
    crossing: float        # zero of the fitted slope in codes, None if the fit never reaches zero
    clamped: bool          # the crossing lies outside 0..63 and the code is an end of the range
    residual_v: float      # rms residual of the end-point differences about the fit


def _real(x, what):
    if isinstance(x, bool) or not isinstance(x, numbers.Real):
        raise TrimError(f"{what} is not a number: {x!r}")
    x = float(x)
    if not math.isfinite(x):
        raise TrimError(f"{what} is not finite: {x!r}")
    return x


def _check_table(table, name, temp):
    """Validate one temperature's {code: vref} map; return list of 64 floats."""
    where = f"{name} table ({temp:g} C)"
    if not isinstance(table, Mapping):
        raise TrimError(f"{where} is not a mapping of code to VREF")
    for code in table:
        if isinstance(code, bool) or not isinstance(code, numbers.Integral):
            raise TrimError(f"{where}: code {code!r} is not an integer")
        if not 0 <= code < N_CODES:
            raise TrimError(f"{where}: code {code} is outside 0..{N_CODES - 1}")
    missing = [c for c in range(N_CODES) if c not in table]
    if missing:
        raise TrimError(f"{where}: missing code(s) {missing}")
    values = []
    for code in range(N_CODES):
        v = _real(table[code], f"{where}: VREF of code {code}")
        if not V_MIN <= v <= V_MAX:
            raise TrimError(
                f"{where}: code {code} reads {v:.6g} V, outside "
                f"{V_MIN}..{V_MAX} V: dead reference")
        values.append(v)
    span = max(values) - min(values)
    if span < MIN_CODE_SPAN:
        raise TrimError(
            f"{where}: readings span only {span * 1e3:.4g} mV across all "
            f"{N_CODES} codes (< {MIN_CODE_SPAN * 1e3:g} mV): the trim has "
            f"no effect, dead reference")
    return values


def _fit_quadratic(values):
    """Least-squares quadratic through values[code]; returns (a, b, c) of a*x^2 + b*x + c, x = code - mid."""
    n = len(values)
    xs = [code - (n - 1) / 2 for code in range(n)]
    mean_square = sum(x * x for x in xs) / n

    # 1, x and x^2 - mean_square are orthogonal on a symmetric grid
    quadratic = [x * x - mean_square for x in xs]
    a0 = sum(values) / n
    a1 = sum(x * v for x, v in zip(xs, values)) / sum(x * x for x in xs)
    a2 = sum(q * v for q, v in zip(quadratic, values)) / sum(q * q for q in quadratic)
    return a2, a1, a0 - a2 * mean_square


def _branch_root(a, b, c, direction):
    """Zero of a*x^2 + b*x + c where its derivative has the sign of `direction`, or None."""
    if a == 0:
        return -c / b
    discriminant = b * b - 4 * a * c
    if discriminant < 0:
        return None

    # Cancellation-free pair; rising is the root where the derivative is +sqrt(discriminant)
    q = -(b + math.copysign(math.sqrt(discriminant), b)) / 2
    if q == 0:
        return 0.0
    rising, falling = (c / q, q / a) if b >= 0 else (q / a, c / q)
    return rising if direction > 0 else falling


def choose_code(cold, hot, t_cold=0.0, t_hot=70.0, reading_noise_v=READING_NOISE_V):
    """Return the TrimResult for the code nearest the zero of a quadratic fit of slope against code.

    The fit goes through all 64 end-point differences. A quadratic follows the slope's
    curvature over the range (a straight line leaves 0.5 mV rms of it at tt and moves
    the zero by more than a code), and averaging over 64 codes cuts the reading noise.
    """
    t_cold = _real(t_cold, "t_cold")
    t_hot = _real(t_hot, "t_hot")
    if not t_hot > t_cold:
        raise TrimError(
            f"t_hot ({t_hot:g} C) must be above t_cold ({t_cold:g} C)")
    reading_noise_v = _real(reading_noise_v, "reading noise")
    if not reading_noise_v > 0:
        raise TrimError(f"reading noise {reading_noise_v:g} V must be positive")
    vc = _check_table(cold, "cold", t_cold)
    vh = _check_table(hot, "hot", t_hot)
    dt = t_hot - t_cold
    differences = [h - c for c, h in zip(vc, vh)]
    slopes = tuple(d / dt for d in differences)

    # Fit and its residuals
    a, b, c = _fit_quadratic(differences)
    mid = (N_CODES - 1) / 2
    fitted = [a * (code - mid) ** 2 + b * (code - mid) + c for code in range(N_CODES)]
    residual = math.sqrt(sum((d - f) ** 2 for d, f in zip(differences, fitted)) / (N_CODES - 3))
    explained = math.sqrt(2) * reading_noise_v
    if residual > MAX_RESIDUAL_RATIO * explained:
        raise TrimError(
            f"the fit of slope against code leaves {residual * 1e6:.4g} uV rms on the "
            f"end-point differences, more than {MAX_RESIDUAL_RATIO:g} times the "
            f"{explained * 1e6:.4g} uV that reading noise explains")

    # The trim must move the slope, and one way over the whole range
    if abs(fitted[-1] - fitted[0]) < MIN_CODE_SPAN:
        raise TrimError(
            f"the fitted end-point difference moves only {abs(fitted[-1] - fitted[0]) * 1e3:.4g} mV "
            f"across all codes (< {MIN_CODE_SPAN * 1e3:g} mV): the trim has no effect on the slope")
    rate_low, rate_high = 2 * a * -mid + b, 2 * a * mid + b
    if rate_low * rate_high <= 0:
        raise TrimError(
            "the fitted slope turns back inside the code range, so the trim has no single zero")

    # Nearest code to the zero, held to the range
    root = _branch_root(a, b, c, rate_low)
    crossing = None if root is None else root + mid
    if crossing is not None and 0 <= crossing <= N_CODES - 1:
        code = min(math.floor(crossing + 0.5), N_CODES - 1)
        clamped = False
    else:
        code = 0 if abs(fitted[0]) < abs(fitted[-1]) else N_CODES - 1
        clamped = True
    return TrimResult(code=code, slope_v_per_c=slopes[code], slopes=slopes,
                      crossing=crossing, clamped=clamped, residual_v=residual)


def box_tc_ppm(temps, vrefs):
    """Box-method temperature coefficient in ppm/C."""
    try:
        temps, vrefs = list(temps), list(vrefs)
    except TypeError as exc:
        raise TrimError(f"temps and vrefs must be sequences: {exc}") from None
    if len(temps) != len(vrefs):
        raise TrimError(
            f"{len(temps)} temperatures but {len(vrefs)} VREF readings")
    if len(temps) < 2:
        raise TrimError(f"need at least two points, got {len(temps)}")
    t = [_real(x, f"temperature #{i}") for i, x in enumerate(temps)]
    v = [_real(x, f"VREF #{i}") for i, x in enumerate(vrefs)]
    t_span = max(t) - min(t)
    if t_span == 0:
        raise TrimError(f"zero temperature span (all points at {t[0]:g} C)")
    mean = sum(v) / len(v)
    if not mean > 0:
        raise TrimError(f"mean VREF {mean:.6g} V is not positive")
    return (max(v) - min(v)) / (mean * t_span) * 1e6


def read_table(path):
    """Read a temp_c,code,vref_v CSV; return (t_cold, cold, t_hot, hot)."""
    try:
        with open(path, encoding="utf-8-sig") as f:
            lines = f.read().splitlines()
    except OSError as exc:
        raise TrimError(f"cannot read {path}: {exc.strerror or exc}") from None
    except UnicodeDecodeError:
        raise TrimError(f"{path}: not a UTF-8 text file") from None
    if not lines or lines[0].strip().replace(" ", "") != HEADER:
        got = lines[0].strip() if lines else "empty file"
        raise TrimError(f"{path}: line 1: expected header {HEADER!r}, got {got!r}")
    tables = {}   # temp -> {code: vref}
    seen = {}     # (temp, code) -> line number
    for n, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        where = f"{path}: line {n}"
        fields = [x.strip() for x in line.split(",")]
        if len(fields) != 3:
            raise TrimError(f"{where}: expected 3 fields, got {len(fields)}: {line!r}")
        ts, cs, vs = fields
        if not _FLOAT_RE.fullmatch(ts):
            raise TrimError(f"{where}: temp_c {ts!r} is not a finite number")
        if not _INT_RE.fullmatch(cs):
            raise TrimError(f"{where}: code {cs!r} is not an integer")
        if not _FLOAT_RE.fullmatch(vs):
            raise TrimError(f"{where}: vref_v {vs!r} is not a finite number")
        temp, code, vref = float(ts), int(cs), float(vs)
        if not (math.isfinite(temp) and math.isfinite(vref)):
            raise TrimError(f"{where}: value out of floating-point range")
        if not 0 <= code < N_CODES:
            raise TrimError(f"{where}: code {code} is outside 0..{N_CODES - 1}")
        if (temp, code) in seen:
            raise TrimError(
                f"{where}: duplicate reading for code {code} at {temp:g} C "
                f"(first on line {seen[temp, code]})")
        seen[temp, code] = n
        tables.setdefault(temp, {})[code] = vref
    if len(tables) != 2:
        temps = ", ".join(f"{t:g}" for t in sorted(tables)) or "none"
        raise TrimError(
            f"{path}: expected exactly two temperatures, found {len(tables)} ({temps})")
    t_cold, t_hot = sorted(tables)
    return t_cold, tables[t_cold], t_hot, tables[t_hot]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m madtrim.trim TABLE.csv", file=sys.stderr)
        return 2
    try:
        t_cold, cold, t_hot, hot = read_table(argv[0])
        res = choose_code(cold, hot, t_cold, t_hot)
    except TrimError as exc:
        print(f"trim: {exc}", file=sys.stderr)
        return 2
    own = (cold[res.code] + hot[res.code]) / 2
    print(f"code = {res.code}")
    print(f"slope_ppm_per_c = {res.slope_v_per_c / own * 1e6:.6g}")
    print(f"crossing = {'none' if res.crossing is None else f'{res.crossing:.3f}'}")
    print(f"clamped = {int(res.clamped)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
