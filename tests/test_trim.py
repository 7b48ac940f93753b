"""Short tests of the production trim procedure (madtrim/trim.py)."""
import math
import random
import subprocess
import sys
from pathlib import Path

import pytest

from madtrim.trim import MAX_RESIDUAL_RATIO, TrimError, box_tc_ppm, choose_code, read_table

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def linear_tables(slope, t_cold=0.0, t_hot=70.0):
    """V(code, T) = 0.35 + slope(code) * (T - 27)."""
    cold = {c: 0.35 + slope(c) * (t_cold - 27) for c in range(64)}
    hot = {c: 0.35 + slope(c) * (t_hot - 27) for c in range(64)}
    return cold, hot


def difference_tables(difference, vref=lambda c: 0.35):
    """Cold and hot readings around vref(code) whose end-point difference is difference(code)."""
    cold = {c: vref(c) - difference(c) / 2 for c in range(64)}
    hot = {c: vref(c) + difference(c) / 2 for c in range(64)}
    return cold, hot


# One code moves the end-point difference over 0 to 70 C by 0.34 mV, a little more at
# high codes as on the transistor-level sweep, and a tester reading carries 212 uV rms.
STEP = 0.34e-3
CURVE = 2e-6
READING_NOISE = 212e-6


def noisy_tables(crossing, direction, generator):
    def difference(code):
        offset = code - crossing
        return direction * STEP * offset + CURVE * offset ** 2
    cold, hot = difference_tables(difference, lambda c: 0.44 - 1.2e-3 * c)
    for table in (cold, hot):
        for code in table:
            table[code] += generator.gauss(0, READING_NOISE)
    return cold, hot


# Known answers

def test_zero_crossing_between_codes():
    # s = 1 uV/C * (code - 37.4): code 37 has -0.4 uV/C, code 38 +0.6 uV/C
    res = choose_code(*linear_tables(lambda c: 1e-6 * (c - 37.4)))
    assert res.code == 37
    assert res.slope_v_per_c == pytest.approx(-0.4e-6, rel=1e-3)
    assert len(res.slopes) == 64
    assert res.slopes[38] == pytest.approx(+0.6e-6, rel=1e-3)


def test_known_positive_slope_and_other_temperatures():
    # all slopes positive, smallest is code 0 at +2.0 uV/C; read at -40 / 125 C
    res = choose_code(*linear_tables(lambda c: 2e-6 + 1e-6 * c, -40, 125), -40, 125)
    assert res.code == 0
    assert res.slope_v_per_c == pytest.approx(2.0e-6, rel=0.01)
    assert res.slopes[10] == pytest.approx(12.0e-6, rel=0.01)


def test_swapped_temperatures_flip_sign_and_wrong_order_refused():
    cold, hot = linear_tables(lambda c: 1e-6 * (c - 37.4))
    good, swapped = choose_code(cold, hot), choose_code(hot, cold)
    assert swapped.code == 37
    assert swapped.slopes == pytest.approx([-s for s in good.slopes], rel=1e-9)
    for t_cold, t_hot in [(70.0, 0.0), (27.0, 27.0)]:
        with pytest.raises(TrimError, match="t_hot"):
            choose_code(cold, hot, t_cold, t_hot)


@pytest.mark.parametrize("crossing, code", [(37.3, 37), (37.7, 38), (0.2, 0), (62.6, 63)])
@pytest.mark.parametrize("direction", [1, -1])
def test_nearest_code_to_the_crossing(crossing, code, direction):
    res = choose_code(*difference_tables(lambda c: direction * STEP * (c - crossing)))
    assert res.code == code and not res.clamped
    assert res.crossing == pytest.approx(crossing, abs=1e-6)


@pytest.mark.parametrize("direction", [1, -1])
def test_curved_slope_crossing(direction):
    # A straight line through these would put the zero at 26.7 (rising) or 34.7 (falling)
    res = choose_code(*difference_tables(
        lambda c: direction * STEP * (c - 30.6) + 4e-6 * (c - 30.6) ** 2))
    assert res.crossing == pytest.approx(30.6, abs=1e-6)
    assert res.code == 31


@pytest.mark.parametrize("crossing, outlier, direction", [(37.4, 32, -1), (21.7, 27, 1)])
def test_lone_flat_reading_does_not_win(crossing, outlier, direction):
    # The smallest-reading rule would take the outlier, whose end-point difference is zero
    cold, hot = difference_tables(lambda c: direction * STEP * (c - crossing))
    hot[outlier] = cold[outlier]
    res = choose_code(cold, hot)
    assert res.slopes[outlier] == 0
    assert res.code == round(crossing)


@pytest.mark.parametrize("crossing, direction, seed", [(37.4, -1, 1), (21.7, 1, 2)])
def test_noisy_readings_land_within_one_code(crossing, direction, seed):
    # Measured over these 200 draws: within +-1 of the true zero 200 times of 200 at both
    # crossings, the nearest code 156 (37.4) and 180 (21.7) times. The smallest reading
    # would land within +-1 155 and 156 times, on the nearest code only 71 and 88 times.
    generator = random.Random(seed)
    codes = [choose_code(*noisy_tables(crossing, direction, generator)).code for _ in range(200)]
    assert sum(abs(code - crossing) <= 1 for code in codes) >= 180
    assert sum(code == round(crossing) for code in codes) >= 120


@pytest.mark.parametrize("crossing, code", [(70.0, 63), (-5.0, 0)])
@pytest.mark.parametrize("direction", [1, -1])
def test_crossing_outside_the_range_is_clamped(crossing, code, direction):
    res = choose_code(*difference_tables(lambda c: direction * STEP * (c - crossing)))
    assert res.clamped and res.code == code
    assert res.crossing == pytest.approx(crossing, abs=1e-6)


@pytest.mark.parametrize("vertex, code", [(-20.0, 0), (83.0, 63)])
def test_fit_that_never_reaches_zero_is_clamped(vertex, code):
    # 1 mV + 1 uV * (c - vertex)^2 stays above zero and falls toward one end of the range
    res = choose_code(*difference_tables(lambda c: 1e-3 + 1e-6 * (c - vertex) ** 2))
    assert res.crossing is None
    assert res.clamped and res.code == code


@pytest.mark.parametrize("margin, refused", [(-0.1, False), (0.1, True)])
def test_residual_bound(margin, refused):
    # Alternating +-e about a straight line leaves e * sqrt(64 / 61) rms after the fit
    explained = math.sqrt(2) * READING_NOISE
    ratio = MAX_RESIDUAL_RATIO + margin
    error = ratio * explained / math.sqrt(64 / 61)
    tables = difference_tables(lambda c: -STEP * (c - 37.4) + error * (-1) ** c)
    if refused:
        with pytest.raises(TrimError, match="rms"):
            choose_code(*tables, reading_noise_v=READING_NOISE)
    else:
        res = choose_code(*tables, reading_noise_v=READING_NOISE)
        assert res.residual_v == pytest.approx(ratio * explained, rel=0.02)
        assert res.code == 37


def test_broken_segment_is_refused_unless_the_noise_explains_it():
    # Code 32 and up lose 20 codes of slope, as with an open MSB switch
    tables = difference_tables(lambda c: -STEP * (c - 37.4 + (20 if c >= 32 else 0)))
    with pytest.raises(TrimError, match="reading noise explains"):
        choose_code(*tables)
    assert choose_code(*tables, reading_noise_v=2e-3).residual_v > 1e-3


def test_slope_that_turns_back_is_refused():
    with pytest.raises(TrimError, match="turns back"):
        choose_code(*difference_tables(lambda c: 20e-6 * (c - 20) ** 2 - 2e-3))


def test_trim_without_effect_on_the_slope_is_refused():
    # VREF moves with code but the end-point difference does not
    with pytest.raises(TrimError, match="no effect on the slope"):
        choose_code(*difference_tables(lambda c: 1e-3, lambda c: 0.3 + 1e-3 * c))


@pytest.mark.parametrize("noise", [0.0, -1e-4, math.nan, "212e-6"])
def test_bad_reading_noise_is_refused(noise):
    with pytest.raises(TrimError, match="noise"):
        choose_code(*linear_tables(lambda c: 1e-6 * (c - 37.4)), reading_noise_v=noise)


# Refusals

def _missing(c, h): del c[5]
def _extra(c, h): h[64] = 0.35
def _nan(c, h): c[3] = math.nan
def _inf(c, h): h[3] = math.inf
def _collapsed(c, h): c.update({k: 0.001 for k in c}); h.update({k: 0.002 for k in h})
def _railed(c, h): h[7] = 1.2
def _flat(c, h): c.update({k: 0.35 for k in c})


@pytest.mark.parametrize("spoil, match", [
    (_missing, r"missing code.*\[5\]"), (_extra, "code 64"), (_nan, "code 3"),
    (_inf, "code 3"), (_collapsed, "dead"), (_railed, "code 7.*dead"),
    (_flat, "no effect"),
])
def test_choose_code_refusals(spoil, match):
    cold, hot = linear_tables(lambda c: 1e-6 * (c - 37.4))
    spoil(cold, hot)
    with pytest.raises(TrimError, match=match):
        choose_code(cold, hot)


# Box TC

def test_box_tc_known_answer_any_order():
    temps, vrefs = [0.0, 35.0, 70.0], [0.300, 0.3005, 0.301]
    expected = 1e-3 / (0.3005 * 70) * 1e6          # 47.54 ppm/C
    assert box_tc_ppm(temps, vrefs) == pytest.approx(expected, rel=1e-3)
    assert box_tc_ppm(temps[::-1], vrefs[::-1]) == pytest.approx(expected, rel=1e-3)
    assert box_tc_ppm([70.0, 0.0], [0.300, 0.301]) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("temps, vrefs", [
    ([27.0], [0.35]), ([0.0, 70.0], [0.35]), ([0.0, math.nan], [0.35, 0.36]),
    ([0.0, 70.0], [0.35, math.inf]), ([27.0, 27.0], [0.35, 0.36]),
    ([0.0, 70.0], [-0.35, 0.0]),
])
def test_box_tc_refusals(temps, vrefs):
    with pytest.raises(TrimError):
        box_tc_ppm(temps, vrefs)


# Table files

def test_read_table_good_and_hot_first(tmp_path):
    t_cold, cold, t_hot, hot = read_table(CASES / "trim_zero_at_37.csv")
    assert (t_cold, t_hot) == (0.0, 70.0) and len(cold) == len(hot) == 64
    lines = (CASES / "trim_zero_at_37.csv").read_text().splitlines()
    flipped = tmp_path / "flipped.csv"
    flipped.write_text("\n".join([lines[0]] + lines[:0:-1] + [""]))
    assert read_table(flipped) == (t_cold, cold, t_hot, hot)


@pytest.mark.parametrize("name, match", [
    ("trim_garbled_line.csv", "line 10"),
    ("trim_wrong_field_count.csv", "line 10.*3 fields"),
    ("trim_noninteger_code.csv", "line 10.*integer"),
    ("trim_wrong_header.csv", "line 1.*header"),
    ("trim_three_temps.csv", "two temperatures"),
    ("trim_duplicate_line.csv", "line 11.*duplicate.*line 10"),
    ("no_such_table.csv", "cannot read"),
])
def test_read_table_refusals(name, match):
    with pytest.raises(TrimError, match=match):
        read_table(CASES / name)


# Command line

def _cli(name):
    return subprocess.run([sys.executable, "-m", "madtrim.trim", str(CASES / name)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_good_table():
    run = _cli("trim_zero_at_37.csv")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0] == "code = 37"
    # -0.4 uV/C over a mean near 0.35 V
    assert float(lines[1].split("=")[1]) == pytest.approx(-0.4e-6 / 0.35 * 1e6, rel=1e-3)


def test_cli_slope_against_the_chosen_codes_own_vref():
    # VREF runs from 0.25 V to 0.565 V over the codes; code 37 sits at 0.435 V against a
    # mean of 0.4075 V over all readings, which would print 4.77 ppm/C
    run = _cli("trim_vref_by_code.csv")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0] == "code = 37"
    expected = 0.34e-3 * 0.4 / 70 / 0.435 * 1e6
    assert float(lines[1].split("=")[1]) == pytest.approx(expected, rel=1e-3)
    assert lines[2:] == ["crossing = 37.400", "clamped = 0"]


def test_cli_garbled_table():
    run = _cli("trim_garbled_line.csv")
    assert run.returncode == 2 and run.stdout == ""
    assert run.stderr.startswith("trim: ") and "line 10" in run.stderr
