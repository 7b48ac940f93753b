"""Short tests of the trim bench's sweep reader (madtrim/sweep.py)."""
import math
import sys
from pathlib import Path

import pytest

from madtrim.sweep import (gray, gray_index, nodeset, noisy_readings, op_values, parse_grid,
                           parse_noise, parse_sweep)
from madtrim.trim import TrimError

TEMPS = [0.0, 35.0, 70.0]


def sweep_text(skip=None, current=5e-9, garble=None):
    lines = ["Circuit: madtrim trim sweep", "Doing analysis at TEMP = 0.000000"]
    for code in range(64):
        if code == skip:
            continue
        vrefs = " ".join(f"{0.30 + 0.001 * code + 1e-5 * index:.6f}" for index in range(3))
        currents = " ".join(f"{current if code == 7 else 5e-9:g}" for _ in range(3))
        if code == garble:
            vrefs = "0.3 0.3x 0.3"
        lines.append(f'"vref {code} {vrefs}"')
        lines.append(f'"icore {code} {currents}"')
    return "\n".join(lines)


def test_parse_known_table():
    table = parse_sweep(sweep_text(), TEMPS)
    assert sorted(table) == list(range(64))
    assert table[10] == pytest.approx([0.31, 0.31001, 0.31002])
    assert table[63][2] == pytest.approx(0.36302)


def test_missing_code_is_refused():
    with pytest.raises(TrimError, match="code"):
        parse_sweep(sweep_text(skip=17), TEMPS)


def test_garbled_values_are_refused():
    with pytest.raises(TrimError, match="unreadable"):
        parse_sweep(sweep_text(garble=5), TEMPS)


def test_dead_point_is_refused():
    # Code 7 solved with 30 pA of core current: the self-biased loop sat at its dead point
    with pytest.raises(TrimError, match="not running"):
        parse_sweep(sweep_text(current=30e-12), TEMPS)


def test_high_current_point_is_refused():
    # 200 nA in the pair: the strong-inversion solution, not the reference
    with pytest.raises(TrimError, match="high-current"):
        parse_sweep(sweep_text(current=200e-9), TEMPS)


def test_wrong_number_of_temperatures_is_refused():
    with pytest.raises(TrimError, match="expected 4"):
        parse_sweep(sweep_text(), [0.0, 20.0, 50.0, 70.0])


def test_duplicate_line_is_refused():
    text = sweep_text() + '\n"vref 3 0.3 0.3 0.3"'
    with pytest.raises(TrimError, match="second"):
        parse_sweep(text, TEMPS)


def test_empty_output_is_refused():
    with pytest.raises(TrimError):
        parse_sweep("", TEMPS)


# Noise run

def noise_text(icore="5.84322E-09", vn="0.000212134"):
    return "\n".join([
        "Circuit: madtrim trim reading noise", "No. of Data Rows : 41",
        f"readnoise icore {icore}", f"readnoise vn {vn}"])


def test_noise_known_answer():
    assert parse_noise(noise_text()) == pytest.approx(212.134e-6, rel=1e-6)
    assert parse_noise(f'"readnoise vn 3e-4"\n"readnoise icore 5e-9"') == pytest.approx(3e-4)


@pytest.mark.parametrize("text, match", [
    (noise_text(icore="3e-11"), "not running"),
    (noise_text(icore="2e-7"), "high-current"),
    (noise_text(vn="0"), "not positive"),
    (noise_text(vn="nan"), "non-finite"),
    (noise_text(vn="2.1e-4x"), "unreadable"),
    ("readnoise icore 5e-9", "no vn"),
    ("readnoise vn 2e-4", "no icore"),
    ("", "no icore or vn"),
    (noise_text() + "\nreadnoise vn 1e-4", "second vn"),
    (noise_text() + "\nreadnoise vn", "unreadable noise line"),
])
def test_noise_refusals(text, match):
    with pytest.raises(TrimError, match=match):
        parse_noise(text)


# Tester readings

def flat_sweep():
    return {code: [0.30 + 0.001 * code, 0.31, 0.30 + 0.002 * code] for code in range(64)}


def test_readings_take_the_end_temperatures_with_the_given_noise():
    cold, hot = noisy_readings(flat_sweep(), 1e-3, "tt", "")
    errors = [cold[c] - (0.30 + 0.001 * c) for c in range(64)]
    errors += [hot[c] - (0.30 + 0.002 * c) for c in range(64)]
    rms = math.sqrt(sum(e * e for e in errors) / len(errors))
    assert 0.8e-3 < rms < 1.2e-3
    assert max(abs(e) for e in errors) < 5e-3


def test_readings_repeat_per_corner_and_seed():
    draw = noisy_readings(flat_sweep(), 1e-3, "tt", "3")
    assert noisy_readings(flat_sweep(), 1e-3, "tt", "3") == draw
    assert noisy_readings(flat_sweep(), 1e-3, "tt", "4") != draw
    assert noisy_readings(flat_sweep(), 1e-3, "fast_hot", "3") != draw
    assert noisy_readings(flat_sweep(), 1e-3, "tt", "") != draw


# Gray order and the nested grid sweep

def test_gray_order_changes_one_bit_a_step_and_inverts():
    assert [gray(step) for step in range(8)] == [0, 1, 3, 2, 6, 7, 5, 4]
    assert gray(21) == 31 and gray(63) == 32
    for step in range(64):
        assert gray_index(gray(step)) == step
        assert bin(gray(step) ^ gray((step + 1) % 64)).count("1") == 1


SUB = 2
FIRST = 21


def grid_text(temps=(0.0, 70.0), dead=None, garble=None, offstep=False, drop=None, extra=""):
    """A nested sweep's printout: VREF = 0.3 V + 1 mV per code + 0.1 mV per C, icore 5 nA."""
    kinds = {"idx": [], "vref": [], "icore": [], "d1": []}
    for temp in temps:
        for point in range(64 * SUB + 1):
            position = FIRST * SUB + point
            step, part = divmod(position, SUB)
            code = gray(step % 64)
            kinds["idx"].append(position + (0.5 if offstep and point == 4 * SUB else 0))
            kinds["vref"].append(0.3 + 1e-3 * code + 1e-4 * temp + (0.05 if part else 0))
            kinds["icore"].append(30e-12 if code == dead else 5e-9)
            kinds["d1"].append(0.39 + 1e-4 * code)
    lines = []
    for kind, values in kinds.items():
        if kind == drop:
            continue
        text = " ".join(f"{value:.9g}" for value in values)
        if kind == garble:
            text = text.replace(" ", " x", 1)
        lines.append(f'"grid {kind} {text}"')
    return "\n".join(lines) + extra


def test_grid_known_answer_in_both_temperature_orders():
    for temps in ([0.0, 70.0], [70.0, 0.0]):
        tables = parse_grid(grid_text(temps), temps, SUB, FIRST, ["d1"])
        assert sorted(tables["vref"]) == list(range(64))
        hot = temps.index(70.0)
        # Code 13 at 70 C: 0.3 + 0.013 + 0.007; points between steps (+50 mV) are not read
        assert tables["vref"][13][hot] == pytest.approx(0.320)
        assert tables["vref"][13][1 - hot] == pytest.approx(0.313)
        assert tables["d1"][40] == pytest.approx([0.394, 0.394])


@pytest.mark.parametrize("kwargs, match", [
    (dict(dead=9), "not running"),
    (dict(garble="vref"), "unreadable"),
    (dict(offstep=True), "not on step"),
    (dict(drop="idx"), "no grid idx"),
    (dict(drop="d1"), "no grid d1"),
    (dict(extra='\n"grid vref 0.3"'), "second grid vref"),
    (dict(extra='\n"grid d2 0.3"'), "not asked for"),
    (dict(temps=(0.0,)), "expected 258"),
])
def test_grid_refusals(kwargs, match):
    with pytest.raises(TrimError, match=match):
        parse_grid(grid_text(**kwargs), [0.0, 70.0], SUB, FIRST, ["d1"])


def test_grid_of_nothing_is_refused():
    with pytest.raises(TrimError, match="no grid"):
        parse_grid("", [0.0, 70.0], SUB, FIRST)


def test_sweep_of_some_codes():
    text = '"vref 5 0.30 0.31 0.32"\n"icore 5 5e-9 5e-9 5e-9"'
    assert parse_sweep(text, TEMPS, [5]) == {5: pytest.approx([0.30, 0.31, 0.32])}
    with pytest.raises(TrimError, match=r"no vref line for code\(s\) \[31\]"):
        parse_sweep(text, TEMPS, [5, 31])
    with pytest.raises(TrimError, match="not swept"):
        parse_sweep(text, TEMPS, [31])


# Operating-point nets and the start they give

def test_op_values_and_nodeset():
    text = '"opnet g 0.130904"\nother line\n"opnet d1 0.394156"'
    values = op_values(text, ["g", "d1"])
    assert values == {"g": pytest.approx(0.130904), "d1": pytest.approx(0.394156)}
    assert nodeset(values) == ".nodeset v(xdut.g)=0.130904 v(xdut.d1)=0.394156"


@pytest.mark.parametrize("text, match", [
    ('"opnet g 0.13"', r"net\(s\) \['d1'\]"),
    ('"opnet g 0.13"\n"opnet d1 0.3x"', "unreadable"),
    ('"opnet g 0.13"\n"opnet d1 nan"', "non-finite"),
    ('"opnet g 0.13"\n"opnet g 0.14"\n"opnet d1 0.3"', "second"),
    ('"opnet g 0.13"\n"opnet x 0.1"\n"opnet d1 0.3"', "not asked for"),
    ("", "no operating-point value"),
])
def test_op_value_refusals(text, match):
    with pytest.raises(TrimError, match=match):
        op_values(text, ["g", "d1"])


# The trim bench's pin decoder, evaluated as ngspice evaluates it

def decoder_pins(expressions, idx):
    pins = {}
    for line in expressions.splitlines():
        if line.startswith("bpin"):
            name, rest = line.split(" v = ")
            value = eval(rest.replace("v(idx)", repr(float(idx))),
                         {"floor": math.floor, "abs": abs, "min": min})
            pins[int(name.split()[0][4:])] = value
    return pins


def test_trim_bench_decoder_sets_gray_codes_and_ramps_one_pin():
    sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
    import trim_bench
    text = trim_bench.decoder(1.2)
    sub = trim_bench.SUBSTEPS
    for step in (0, 1, 21, 42, 63, 64, 85):
        pins = decoder_pins(text, step * sub)
        code = sum(1 << bit for bit, level in pins.items() if level == pytest.approx(1.2))
        assert code == gray(step % 64)
        assert all(level == pytest.approx(0) or level == pytest.approx(1.2)
                   for level in pins.values())
    # Half-way from step 31 (code 16) to step 32 (code 48) only pin 5 moves, to 1.2 * 5/8
    pins = decoder_pins(text, 31 * sub + sub // 2)
    assert pins[5] == pytest.approx(1.2 * 0.5 / 0.8)
    assert pins[4] == pytest.approx(1.2) and pins[0] == pytest.approx(0)
    assert trim_bench.gray_index(trim_bench.MID_CODE) == trim_bench.FIRST_STEP
