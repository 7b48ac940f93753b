"""Short tests of the model fit (model/fit.py) and of the Verilog-A model against its equations."""
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import fit

ROOT = Path(__file__).resolve().parent.parent

CASES = Path(__file__).parent / "cases"

KNOWN = dict(vt0=0.46, kvt=0.16, k2=-0.09, n=1.45, isu=117e-9, isu_exp=0.37, isu_curv=-1.0,
             seg0=0.95, seg1=1.95, seg2=4.0, seg3=8.0, seg4=16.03, seg5=32.07)
SOURCE = dict(il=20e-9, il_exp=1.1, il_curv=-0.23, il_vref=0.002, vref_r=0.4)
TEMPS = [0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0]


def load_points(params, codes=range(64)):
    """Every code at every temperature, each carrying the known source's current."""
    full = dict(params, **SOURCE)
    codes, temps = (np.array(axis).ravel() for axis in np.meshgrid(list(codes), TEMPS))
    vrefs = fit.macro_vref(full, codes, temps)
    return codes, temps, fit.source_current(full, temps, vrefs), vrefs


# ACM

def test_acm_f_known_points():
    assert fit.acm_f(3.0) == pytest.approx(0.0, abs=1e-12)
    assert fit.acm_f(8.0) == pytest.approx(1.0 + math.log(2.0), rel=1e-12)
    # Weak inversion: F tends to ln(i/4) + 1 - 2 + ... ; one decade moves F by ln 10
    assert fit.acm_f(1e-6) - fit.acm_f(1e-7) == pytest.approx(math.log(10.0), rel=1e-4)


def test_stack_units_binary_and_fitted():
    assert fit.stack_units(0) == fit.FIXED_UNITS + 63
    assert fit.stack_units(63) == fit.FIXED_UNITS
    assert fit.stack_units(5) == fit.FIXED_UNITS + 63 - 5
    segments = (1, 2, 4, 8, 16, 32.5)
    assert fit.stack_units(31, segments) == pytest.approx(fit.FIXED_UNITS + 32.5)


def test_more_units_raise_vref_and_warming_moves_it():
    high = fit.load_vref(KNOWN, 0, 27.0, 20e-9)
    low = fit.load_vref(KNOWN, 63, 27.0, 20e-9)
    assert high > low + 0.05
    # Twice the current lifts VREF by n U_T ln 2 in weak inversion, and by more above it
    thermal = 1.45 * 8.617333262e-5 * 300.15 * math.log(2)
    weak = fit.load_vref(KNOWN, 31, 27.0, 2e-13) - fit.load_vref(KNOWN, 31, 27.0, 1e-13)
    assert weak == pytest.approx(thermal, rel=1e-3)
    moderate = fit.load_vref(KNOWN, 31, 27.0, 40e-9) - fit.load_vref(KNOWN, 31, 27.0, 20e-9)
    assert moderate > 1.5 * thermal
    assert fit.load_vref(KNOWN, 31, 70.0, 1e-9) < fit.load_vref(KNOWN, 31, 0.0, 1e-9)


# Load fit

def test_load_fit_recovers_known_parameters():
    params, residual = fit.fit_load(*load_points(KNOWN))
    assert residual < 1e-6
    for name in ("vt0", "kvt", "n", "isu_exp"):
        assert params[name] == pytest.approx(KNOWN[name], rel=2e-3), name
    assert params["isu"] == pytest.approx(KNOWN["isu"], rel=1e-2)
    for bit in range(6):
        assert params[f"seg{bit}"] == pytest.approx(KNOWN[f"seg{bit}"], abs=2e-3)
    assert fit.weight_error(params) == pytest.approx(0.07, abs=3e-3)


def test_load_fit_sees_two_segments_swapped():
    swapped = dict(KNOWN, seg1=KNOWN["seg2"], seg2=KNOWN["seg1"])
    params, _ = fit.fit_load(*load_points(swapped))
    assert params["seg1"] == pytest.approx(4.0, abs=0.01)
    assert params["seg2"] == pytest.approx(1.95, abs=0.01)
    assert fit.weight_error(params) == pytest.approx(2.05, abs=0.01)


def test_load_fit_refuses_missing_and_garbled_points():
    codes, temps, currents, vrefs = load_points(KNOWN)
    with pytest.raises(fit.FitError):
        fit.fit_load([], [], [], [])
    with pytest.raises(fit.FitError):
        fit.fit_load(codes, temps, currents, vrefs[:-1])
    keep = codes != 8
    with pytest.raises(fit.FitError):
        fit.fit_load(codes[keep], temps[keep], currents[keep], vrefs[keep])
    broken = vrefs.copy()
    broken[3] = float("nan")
    with pytest.raises(fit.FitError):
        fit.fit_load(codes, temps, currents, broken)
    with pytest.raises(fit.FitError):
        fit.fit_load(codes, temps, -currents, vrefs)


# Source and supply

def test_source_fit_recovers_known_law():
    codes, temps, currents, vrefs = load_points(KNOWN)
    law, residual = fit.fit_source(temps, vrefs, currents)
    assert residual < 1e-4
    assert law["il_exp"] == pytest.approx(1.1, abs=1e-3)
    assert law["il_curv"] == pytest.approx(-0.23, abs=0.01)
    assert law["il_vref"] == pytest.approx(0.002, abs=2e-4)
    at_mean = SOURCE["il"] * (1 + SOURCE["il_vref"] * (law["vref_r"] - SOURCE["vref_r"]))
    assert law["il"] == pytest.approx(at_mean, rel=1e-4)


def test_source_fit_refuses_one_temperature():
    with pytest.raises(fit.FitError):
        fit.fit_source([27.0] * 3, [0.39, 0.40, 0.41], [2e-8] * 3)


def test_power_law_and_supply_slope():
    temps = np.array([0.0, 70.0])
    values = 31e-12 * ((temps + 273.15) / 300.15) ** 10.8
    scale, exponent = fit.power_law(temps, values, "pd")
    assert scale == pytest.approx(31e-12, rel=1e-9) and exponent == pytest.approx(10.8, rel=1e-9)
    assert fit.relative_slope([1.08, 1.2, 1.32], [0.98, 1.0, 1.02], 1.2, "x") == pytest.approx(1 / 6)
    assert fit.relative_slope([1.32, 1.2, 1.08], [0.98, 1.0, 1.02], 1.2, "x") == pytest.approx(-1 / 6)
    with pytest.raises(fit.FitError):
        fit.power_law(temps, -values, "pd")


def test_output_impedance_of_known_rc():
    resistance, capacitance = 4.4e6, 0.37e-12
    frequencies = [1.0, 1e5]
    impedance = [resistance / (1 + 2j * math.pi * f * resistance * capacitance) for f in frequencies]
    found = fit.output_impedance(frequencies, [z.real for z in impedance],
                                 [z.imag for z in impedance])
    assert found[0] == pytest.approx(resistance, rel=1e-3)
    assert found[1] == pytest.approx(capacitance, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.output_impedance(frequencies[::-1], [z.real for z in impedance[::-1]],
                             [z.imag for z in impedance[::-1]])


def test_model_resistance_is_the_load_slope():
    params = dict(KNOWN, **dict(SOURCE, il_vref=0.0))
    vref = fit.macro_vref(params, 31, 27.0)
    current = fit.source_current(params, 27.0, vref)
    slope = (fit.load_vref(params, 31, 27.0, current * 1.01)
             - fit.load_vref(params, 31, 27.0, current * 0.99)) / (current * 0.02)
    assert fit.output_resistance(params, 31, 27.0) == pytest.approx(slope, rel=1e-3)


# Printouts

def test_parse_vectors_known_and_refused():
    text = (CASES / "source_vectors.txt").read_text()
    vectors = fit.parse_vectors(text, dict(temp_iload=3, pd_idd=2))
    assert vectors["temp_iload"] == [1.8e-08, 2.0e-08, 2.3e-08]
    assert vectors["pd_idd"] == [1.1e-11, 1.3e-10]
    with pytest.raises(fit.FitError):
        fit.parse_vectors(text, dict(temp_iload=4, pd_idd=2))
    with pytest.raises(fit.FitError):
        fit.parse_vectors(text, dict(temp_iload=3, pd_idd=2, ac_real=2))
    with pytest.raises(fit.FitError):
        fit.parse_vectors(text + '"source pd_idd 1e-11 x"\n', dict(temp_iload=3, pd_idd=2))
    with pytest.raises(fit.FitError):
        fit.parse_vectors(text + "source pd_idd 1e-11 2e-11\n", dict(temp_iload=3, pd_idd=2))


def test_parse_curve_known_and_refused():
    text = 'Doing analysis\n"curve model 0.3971 0.3969 0.3970"\n'
    assert fit.parse_curve(text, "model", 3) == [0.3971, 0.3969, 0.3970]
    with pytest.raises(fit.FitError):
        fit.parse_curve(text, "transistors", 3)
    with pytest.raises(fit.FitError):
        fit.parse_curve(text, "model", 4)
    with pytest.raises(fit.FitError):
        fit.parse_curve(text + "curve model 1 2 3\n", "model", 3)
    with pytest.raises(fit.FitError):
        fit.parse_curve('curve model 0.39 nan 0.39\n', "model", 3)


# The compiled model against the equations

MODEL_DECK = """Madtrim model against its equations
.control
pre_osdi {osdi}
.endc
vsup vdd 0 1.2
vlow low 0 0
vhigh high 0 1.2
ndut vdd 0 vref low {pins} madtrim_fit
.model madtrim_fit madtrim {card}
cload vref 0 2p
* The default reltol leaves VREF 0.2 mV off the equations at 107 fixed units
.options reltol=1e-6
.control
dc temp 0 70 35
echo "curve model $&v(vref)"
let idd = -i(vsup)
echo "curve supply $&idd"
alter vlow dc = 1.2
op
let idd = -i(vsup)
echo "curve pd $&v(vref) $&idd"
.endc
.end
"""


def test_compiled_model_follows_the_equations(tmp_path):
    osdi = tmp_path / "madtrim.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "madtrim.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    params = dict(KNOWN, **SOURCE, il_vdd=0.02, vdd_r=1.2, irest=34e-9, irest_exp=1.0,
                  irest_vdd=0.1, ipd=31e-12, ipd_exp=10.8, cout=0.37e-12, tnom=27.0,
                  fixed_units=fit.FIXED_UNITS)
    code = 0b100101
    pins = " ".join("high" if code >> bit & 1 else "low" for bit in range(6))
    card = " ".join(f"{name}={value!r}" for name, value in params.items())
    (tmp_path / "model.sp").write_text(MODEL_DECK.format(osdi=osdi, pins=pins, card=card))
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    temps = np.array([0.0, 35.0, 70.0])
    expected = fit.macro_vref(params, code, temps)
    assert fit.parse_curve(result.stdout, "model", 3) == pytest.approx(expected, abs=2e-6)
    currents = fit.source_current(params, temps, expected)
    ratio = (temps + 273.15) / 300.15
    rest = 34e-9 * ratio
    assert fit.parse_curve(result.stdout, "supply", 3) == pytest.approx(currents + rest, rel=1e-3)
    vref_pd, idd_pd = fit.parse_curve(result.stdout, "pd", 2)
    assert vref_pd < 0.2 and idd_pd == pytest.approx(31e-12, rel=1e-2)
