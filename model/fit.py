"""Fits the parameters of model/madtrim.va at one corner from block runs on the transistors."""
import math
import os
import re
from pathlib import Path

import numpy as np

from benches.macro import (ICORE, ILOAD, MID_CODE, SAVES, by_temperature, circuit, code_grid,
                           corner_temps, run_deck, start_nodeset, static_pins, template)
from benches.measure import (MAX_CORE_CURRENT, MIN_CORE_CURRENT, MeasureError, check_core_current,
                            echo_fields)
from madtrim.trim import N_CODES
from spice import madtrim_load

BOLTZMANN_Q = 8.617333262e-5    # V/K
T_NOMINAL = 27.0                # C, the model's T_R
KELVIN = 273.15
# The load's fixed part in short units. A long device has 7.1 times a unit's L/W, but its lower
# threshold makes it act as about 4.2 units: with that weight the load fit gives n = 1.2 to 1.8
# over the corners, where 7.1 drives n to 5 and the fit apart.
LONG_DEVICE_UNITS = 4.2
FIXED_UNITS = round(madtrim_load.FIXED_SHORT_UNITS + madtrim_load.FIXED_UNITS * LONG_DEVICE_UNITS)

# Segments, LSB first, and their design weights in units
SEGMENT_UNITS = tuple(1 << bit for bit in range(6))

# Frequencies of the output impedance: R_out well below the output pole, C_out above it
F_LOW = 1.0
F_HIGH = 1e5


class FitError(ValueError):
    """Raised when block runs cannot give a parameter."""


# ACM

def acm_f(i):
    """F(i) = sqrt(1+i) - 2 + ln(sqrt(1+i) - 1): (V_P - V_S)/U_T of a device at inversion i."""
    root = np.sqrt(1.0 + np.asarray(i, dtype=float))
    return root - 2.0 + np.log(root - 1.0)


def stack_units(code, segments=SEGMENT_UNITS):
    """Active units of the load at a code: every set bit k shorts segment k, which acts as
    segments[k] units."""
    code = np.asarray(code)
    return FIXED_UNITS + sum(units * (1 - ((code >> bit) & 1)) for bit, units in enumerate(segments))


def segments_of(params):
    return tuple(params[f"seg{bit}"] for bit in range(len(SEGMENT_UNITS)))


def load_vref(params, code, temp_c, current):
    """VREF of the load carrying `current` at a code and temperature:
    V_T0 - K_VT T/T_R + K_2 (T/T_R - 1)^2 + n U_T F(i_F), with i_F = I N / I_SU(T) for N
    active units and I_SU(T) = I_SU (T/T_R)^b exp(c ln^2(T/T_R))."""
    kelvin = np.asarray(temp_c, dtype=float) + KELVIN
    ratio = kelvin / (T_NOMINAL + KELVIN)
    specific = params["isu"] * np.exp(params["isu_exp"] * np.log(ratio)
                                      + params["isu_curv"] * np.log(ratio) ** 2)
    inversion = np.asarray(current) * stack_units(code, segments_of(params)) / specific
    return (params["vt0"] - params["kvt"] * ratio + params["k2"] * (ratio - 1) ** 2
            + params["n"] * BOLTZMANN_Q * kelvin * acm_f(inversion))


def source_current(params, temp_c, vref):
    """The mirror's current into the load at the fitted supply:
    I_L (T/T_R)^a exp(c ln^2(T/T_R)) (1 + g (VREF - VREF_R))."""
    log_ratio = np.log((np.asarray(temp_c, dtype=float) + KELVIN) / (T_NOMINAL + KELVIN))
    return (params["il"] * np.exp(params["il_exp"] * log_ratio + params["il_curv"] * log_ratio ** 2)
            * (1 + params["il_vref"] * (np.asarray(vref) - params["vref_r"])))


def macro_vref(params, code, temp_c):
    """VREF of the model at a code and temperature at the fitted supply: the load's voltage at
    the source's current, solved by fixed-point steps (the source barely sees VREF)."""
    vref = np.full(np.broadcast(np.asarray(code), np.asarray(temp_c)).shape, 0.4)
    for _ in range(50):
        vref = load_vref(params, code, temp_c, source_current(params, temp_c, vref))
    return vref


def output_resistance(params, code, temp_c):
    """Small-signal resistance at VREF: the load's dV/dI, in parallel with the source's own
    output resistance."""
    vref = macro_vref(params, code, temp_c)
    current = source_current(params, temp_c, vref)
    load = (load_vref(params, code, temp_c, current * 1.001) - vref) / (current * 0.001)
    source_conductance = -current * params["il_vref"] / (1 + params["il_vref"] * (vref - params["vref_r"]))
    return float(1 / (1 / load + source_conductance))


# Fits

def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise FitError(f"{what}: missing or non-finite values")
    return array


def _levenberg_marquardt(residual, start, steps=300):
    """Least squares of residual(p) from start, with a forward-difference Jacobian."""
    params = np.array(start, dtype=float)
    errors = residual(params)
    damping = 1e-3
    for _ in range(steps):
        jacobian = np.empty((errors.size, params.size))
        for column in range(params.size):
            moved = params.copy()
            delta = 1e-7 * max(1.0, abs(params[column]))
            moved[column] += delta
            jacobian[:, column] = (residual(moved) - errors) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ errors
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
        trial = residual(params + step)
        if trial @ trial < errors @ errors:
            params, errors, damping = params + step, trial, damping / 3
            if np.max(np.abs(step)) < 1e-10:
                break
        else:
            damping *= 5
            if damping > 1e12:
                break
    return params, errors


LOAD_NAMES = ("vt0", "kvt", "k2", "n", "isu", "isu_exp", "isu_curv")


def fit_load(codes, temps_c, currents, vrefs):
    """Fit V_T0, K_VT, K_2, n, I_SU with its temperature law, and the units that each segment
    acts as, to points of the load: code, temperature, current and VREF. The segments keep
    their design total of 63 units, which leaves n to the span of the codes. Returns the
    parameters and the worst residual in V."""
    codes = np.asarray(codes)
    temps_c = _finite(temps_c, "load temperatures")
    currents = _finite(currents, "load currents")
    vrefs = _finite(vrefs, "load voltages")
    if not codes.shape == temps_c.shape == currents.shape == vrefs.shape:
        raise FitError("load points: codes, temperatures, currents and voltages differ in number")
    single = {1 << bit for bit in range(len(SEGMENT_UNITS))}
    if not single <= set(codes.tolist()) or 0 not in codes or len(set(temps_c.tolist())) < 4:
        raise FitError("load points: code 0, every one-segment code and 4 temperatures are needed")
    if np.any(currents <= 0) or np.any((vrefs < 0.05) | (vrefs > 1.0)):
        raise FitError("load points: a current is not positive or a voltage is not a reference's")

    def unpack(vector):
        values = dict(zip(LOAD_NAMES, vector[:len(LOAD_NAMES)]))
        values["isu"] = math.exp(values["isu"])
        shifts = list(vector[len(LOAD_NAMES):])
        shifts.append(-sum(shifts))
        for bit, (units, shift) in enumerate(zip(SEGMENT_UNITS, shifts)):
            values[f"seg{bit}"] = units + shift
        return values

    def residual(vector):
        return load_vref(unpack(vector), codes, temps_c, currents) - vrefs

    start = [0.45, 0.15, 0.0, 1.4, math.log(100e-9), 0.5, 0.0] + [0.0] * (len(SEGMENT_UNITS) - 1)
    vector, errors = _levenberg_marquardt(residual, start)
    params = unpack(vector)
    if not all(math.isfinite(value) for value in params.values()) or not 0.5 < params["n"] < 5 \
            or min(segments_of(params)) <= 0:
        raise FitError(f"load fit did not converge: {params}")
    return params, float(np.max(np.abs(errors)))


def weight_error(params):
    """Worst difference in units between a segment's fitted weight and its design weight."""
    return max(abs(fitted - units) for fitted, units in zip(segments_of(params), SEGMENT_UNITS))


def fit_source(temps_c, vrefs, currents):
    """Fit ln I = ln I_L + a ln(T/T_R) + c ln^2(T/T_R) + ln(1 + g (VREF - VREF_R)) to the
    load current at several codes and temperatures (linear in its parameters for small g).
    VREF_R is the mean VREF of the points."""
    temps_c = _finite(temps_c, "source temperatures")
    vrefs = _finite(vrefs, "source voltages")
    currents = _finite(currents, "source currents")
    if not temps_c.shape == vrefs.shape == currents.shape:
        raise FitError("source points: temperatures, voltages and currents differ in number")
    if len(set(temps_c.tolist())) < 4 or np.ptp(vrefs) < 1e-3 or np.any(currents <= 0):
        raise FitError("source points: need 4 temperatures, a spread of VREF and positive currents")
    log_ratio = np.log((temps_c + KELVIN) / (T_NOMINAL + KELVIN))
    vref_r = float(np.mean(vrefs))
    design = np.column_stack([np.ones_like(log_ratio), log_ratio, log_ratio ** 2, vrefs - vref_r])
    coefficients, *_ = np.linalg.lstsq(design, np.log(currents), rcond=None)
    worst = float(np.max(np.abs(design @ coefficients - np.log(currents))))
    return dict(il=float(math.exp(coefficients[0])), il_exp=float(coefficients[1]),
                il_curv=float(coefficients[2]), il_vref=float(coefficients[3]),
                vref_r=vref_r), worst


def power_law(temps_c, values, what):
    """Fit value = A (T/T_R)^e; returns A and e."""
    temps_c = _finite(temps_c, what)
    values = _finite(values, what)
    if temps_c.shape != values.shape or len(set(temps_c.tolist())) < 2 or np.any(values <= 0):
        raise FitError(f"{what}: need two temperatures and positive values")
    log_ratio = np.log((temps_c + KELVIN) / (T_NOMINAL + KELVIN))
    slope, intercept = np.polyfit(log_ratio, np.log(values), 1)
    return float(math.exp(intercept)), float(slope)


def relative_slope(supplies, values, nominal, what):
    """(dX/dV) / X at the nominal supply, from a straight line through the points."""
    supplies = _finite(supplies, what)
    values = _finite(values, what)
    if supplies.shape != values.shape or len(set(supplies.tolist())) < 2:
        raise FitError(f"{what}: need two supplies")
    slope, intercept = np.polyfit(supplies, values, 1)
    at_nominal = slope * nominal + intercept
    if at_nominal <= 0:
        raise FitError(f"{what}: not positive at {nominal:g} V")
    return float(slope / at_nominal)


def output_impedance(frequencies, real, imaginary):
    """R_out from the impedance at the low frequency and C_out from the admittance's
    imaginary part at the high one."""
    frequencies = _finite(frequencies, "output frequencies")
    impedance = _finite(real, "output impedance") + 1j * _finite(imaginary, "output impedance")
    if frequencies.shape != impedance.shape or frequencies.size != 2 or frequencies[0] >= frequencies[1]:
        raise FitError("output impedance: need one low and one high frequency, in that order")
    resistance = impedance[0].real
    capacitance = (1 / impedance[1]).imag / (2 * math.pi * frequencies[1])
    if not resistance > 0 or not capacitance > 0:
        raise FitError(f"output impedance: R {resistance:g} ohm, C {capacitance:g} F")
    return float(resistance), float(capacitance)


# Block runs

_VECTOR = re.compile(r"^source (\S+) (.*)$")


def parse_vectors(text, lengths):
    """{name: [values]} from lines 'source NAME v0 v1 ...', each once with its length."""
    vectors = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = _VECTOR.match(line.strip().strip('"'))
        if not match:
            continue
        name = match.group(1)
        if name not in lengths:
            raise FitError(f"line {number}: source {name} was not asked for")
        if name in vectors:
            raise FitError(f"line {number}: second source {name} line")
        try:
            values = [float(field) for field in match.group(2).split()]
        except ValueError:
            raise FitError(f"line {number}: unreadable source {name} values") from None
        if len(values) != lengths[name]:
            raise FitError(f"line {number}: source {name} has {len(values)} values, "
                           f"expected {lengths[name]}")
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"line {number}: source {name} has a non-finite value")
        vectors[name] = values
    missing = [name for name in lengths if name not in vectors]
    if missing:
        raise FitError(f"no source {', '.join(missing)} line")
    return vectors


def parse_curve(text, name, count):
    """The values of the line 'curve NAME v0 v1 ...', which must appear once with count values."""
    found = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = echo_fields(line)
        if fields[:2] != ["curve", name]:
            continue
        if found is not None:
            raise FitError(f"line {number}: second curve {name} line")
        try:
            found = [float(field) for field in fields[2:]]
        except ValueError:
            raise FitError(f"line {number}: unreadable curve {name} values") from None
        if len(found) != count or not all(math.isfinite(value) for value in found):
            raise FitError(f"line {number}: curve {name} has {len(found)} finite values, "
                           f"expected {count}")
    if found is None:
        raise FitError(f"no curve {name} line")
    return found


# The source at mid-code with the load as its next stage and no external capacitor
# (benches/templates/source.sp), and the power-down current from the running state: PD rises
# at 10 us and the supply current is averaged over the last millisecond of 3 ms
# (benches/templates/power_down.sp). A DC solve of the power-down state, from any start we
# tried, now and then failed and fell back to a transient operating point.


def source_run(run_dir, temps, order):
    """Run the source decks; returns their vectors, in the order of temps."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd_min = float(os.environ["SIGNOFF_VDD_MIN"])
    vdd_max = float(os.environ["SIGNOFF_VDD_MAX"])
    pins = static_pins(MID_CODE, vdd)
    start = start_nodeset(vdd)
    running = circuit(pins, vdd, start, bench="madtrim_bench_bare")
    supplies = [vdd_min, (vdd_min + vdd_max) / 2, vdd_max]
    text = run_deck(run_dir, "source", template("source").format(
        circuit=running, icore=ICORE, iload=ILOAD, iload_parts=SAVES["iload"],
        temp_first=order[0], temp_last=order[-1], temp_step=order[1] - order[0],
        tnom=T_NOMINAL, vdd_min=vdd_min, vdd_max=vdd_max, vdd_step=supplies[1] - vdd_min,
        f_low=F_LOW, f_high=F_HIGH), "model")
    off = circuit(pins, vdd, start, pd=f"pwl(0 0 10u 0 20u {vdd:g})")
    text += run_deck(run_dir, "pd", template("power_down").format(
        circuit=off, temp_min=temps[0], temp_max=temps[-1]), "model")
    count = len(temps)
    decades = round(math.log10(F_HIGH / F_LOW)) + 1
    vectors = parse_vectors(text, dict(
        temp_icore=count, temp_iload=count, temp_idd=count, temp_vref=count,
        supply_iload=3, supply_idd=3, op_icore=1, ac_real=decades, ac_imag=decades,
        pd_cold_idd=1, pd_hot_idd=1))
    for name in ("temp_icore", "op_icore"):
        for current in vectors[name]:
            try:
                check_core_current(current, MIN_CORE_CURRENT, MAX_CORE_CURRENT)
            except MeasureError as error:
                raise FitError(f"source run: {error}") from None
    for name in ("temp_icore", "temp_iload", "temp_idd", "temp_vref"):
        vectors[name] = by_temperature(vectors[name], order, temps)
    vectors["supplies"] = supplies
    vectors["pd_idd"] = vectors["pd_cold_idd"] + vectors["pd_hot_idd"]
    return vectors


def fit_corner(run_dir):
    """Block runs of this corner and sample, and the model's parameters fitted to them.

    Returns the parameters (named as in model/madtrim.va), the fit's figures, and the load
    run: the reading noise, the temperatures and the grid tables of every code, for the trim
    procedure and the comparison that the model bench makes.
    """
    run_dir = Path(run_dir)
    vdd = float(os.environ["SIGNOFF_VDD"])
    reading_noise, temps, tables = code_grid(run_dir, "model", extra=("iload",))
    source = source_run(run_dir, *corner_temps())

    # Load and source from the load run, every code at every temperature
    points = [(code, temp, tables["iload"][code][index], tables["vref"][code][index])
              for code in range(N_CODES) for index, temp in enumerate(temps)]
    codes, point_temps, currents, vrefs = (np.array(column) for column in zip(*points))
    load, load_residual = fit_load(codes, point_temps, currents, vrefs)
    source_law, source_residual = fit_source(point_temps, vrefs, currents)

    # Supply, output and power-down from the source run
    il_vdd = relative_slope(source["supplies"], source["supply_iload"], vdd, "load current")
    rest = np.array(source["temp_idd"]) - np.array(source["temp_iload"])
    irest, irest_exp = power_law(temps, rest, "supply current beside the load")
    supply_rest = np.array(source["supply_idd"]) - np.array(source["supply_iload"])
    irest_vdd = relative_slope(source["supplies"], supply_rest, vdd, "supply current")
    resistance, capacitance = output_impedance(
        [F_LOW, F_HIGH], [source["ac_real"][0], source["ac_real"][-1]],
        [source["ac_imag"][0], source["ac_imag"][-1]])
    ipd, ipd_exp = power_law([temps[0], temps[-1]], source["pd_idd"], "power-down current")

    params = dict(load, **source_law, il_vdd=il_vdd, vdd_r=vdd, irest=irest,
                  irest_exp=irest_exp, irest_vdd=irest_vdd, ipd=ipd, ipd_exp=ipd_exp,
                  cout=capacitance, fixed_units=FIXED_UNITS, tnom=T_NOMINAL)
    figures = dict(fit_mv=load_residual * 1e3, source_fit_pct=source_residual * 100,
                   weight_error_units=weight_error(params), rout_mohm=resistance / 1e6)
    return params, figures, (reading_noise, temps, tables, source)
