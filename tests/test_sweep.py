"""Short tests of the trim bench's sweep reader (benches/sweep.py)."""
import math

import pytest

from benches.sweep import (gray, gray_index, nodeset, noisy_readings, op_values, parse_grid,
                           parse_grid_tables, parse_noise)
from madtrim.trim import TrimError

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


def grid_text(temps=(0.0, 70.0), dead=None, current=30e-12, garble=None, offstep=False,
              drop=None, extra="", with_load=False):
    """A nested sweep's printout: VREF = 0.3 V + 1 mV per code + 0.1 mV per C, icore 5 nA
    except at code `dead`, which carries `current`."""
    kinds = {"idx": [], "vref": [], "icore": [], "iload": []}
    for temp in temps:
        for point in range(64 * SUB + 1):
            position = FIRST * SUB + point
            step, part = divmod(position, SUB)
            code = gray(step % 64)
            kinds["idx"].append(position + (0.5 if offstep and point == 4 * SUB else 0))
            kinds["vref"].append(0.3 + 1e-3 * code + 1e-4 * temp + (0.05 if part else 0))
            kinds["icore"].append(current if code == dead else 5e-9)
            kinds["iload"].append(20e-9 + 1e-10 * temp - 1e-11 * code)
    lines = []
    for kind, values in kinds.items():
        if kind == drop or (kind == "iload" and not with_load):
            continue
        text = " ".join(f"{value:.9g}" for value in values)
        if kind == garble:
            text = text.replace(" ", " x", 1)
        lines.append(f'"grid {kind} {text}"')
    return "\n".join(lines) + extra


def test_grid_known_answer_in_both_temperature_orders():
    for temps in ([0.0, 70.0], [70.0, 0.0]):
        vrefs = parse_grid(grid_text(temps), temps, SUB, FIRST)
        assert sorted(vrefs) == list(range(64))
        hot = temps.index(70.0)
        # Code 13 at 70 C: 0.3 + 0.013 + 0.007; points between steps (+50 mV) are not read
        assert vrefs[13][hot] == pytest.approx(0.320)
        assert vrefs[13][1 - hot] == pytest.approx(0.313)


@pytest.mark.parametrize("kwargs, match", [
    (dict(dead=9), "not running"),
    (dict(dead=9, current=200e-9), "high-current"),
    (dict(garble="vref"), "unreadable"),
    (dict(offstep=True), "not on step"),
    (dict(drop="idx"), "no grid idx"),
    (dict(drop="icore"), "no grid icore"),
    (dict(extra='\n"grid vref 0.3"'), "second grid vref"),
    (dict(extra='\n"grid d2 0.3"'), "not asked for"),
    (dict(temps=(0.0,)), "expected 258"),
])
def test_grid_refusals(kwargs, match):
    with pytest.raises(TrimError, match=match):
        parse_grid(grid_text(**kwargs), [0.0, 70.0], SUB, FIRST)


def test_grid_tables_read_the_load_current():
    text = grid_text([0.0, 70.0], with_load=True)
    tables = parse_grid_tables(text, [0.0, 70.0], SUB, FIRST, ("icore", "iload"))
    assert set(tables) == {"vref", "icore", "iload"}
    assert tables["iload"][13] == pytest.approx([20e-9 - 13e-11, 27e-9 - 13e-11])
    assert tables["vref"][13] == pytest.approx([0.313, 0.320])
    # Without icore the core-current check has nothing to judge; the dead code passes
    dead = grid_text([0.0, 70.0], dead=9, with_load=True).replace('"grid icore', '"grid ignored')
    dead = "\n".join(line for line in dead.splitlines() if "ignored" not in line)
    assert parse_grid_tables(dead, [0.0, 70.0], SUB, FIRST, ("iload",))["iload"][9]
    with pytest.raises(TrimError, match="no grid iload"):
        parse_grid_tables(grid_text(), [0.0, 70.0], SUB, FIRST, ("icore", "iload"))
    with pytest.raises(TrimError, match="no grid kind"):
        parse_grid_tables(text, [0.0, 70.0], SUB, FIRST, ("d2",))
    with pytest.raises(TrimError, match="not asked for"):
        parse_grid(text, [0.0, 70.0], SUB, FIRST)


def test_grid_of_nothing_is_refused():
    with pytest.raises(TrimError, match="no grid"):
        parse_grid("", [0.0, 70.0], SUB, FIRST)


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


def test_macro_decoder_sets_gray_codes_and_ramps_one_pin():
    from benches import macro
    text = macro.decoder(1.2)
    sub = macro.SUBSTEPS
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
    assert gray_index(macro.MID_CODE) == macro.FIRST_STEP


def test_by_temperature_puts_either_sweep_order_back():
    from benches.macro import by_temperature
    temps = [0.0, 35.0, 70.0]
    assert by_temperature([3.0, 2.0, 1.0], [70.0, 35.0, 0.0], temps) == [1.0, 2.0, 3.0]
    assert by_temperature([1.0, 2.0, 3.0], temps, temps) == [1.0, 2.0, 3.0]
    with pytest.raises(ValueError):
        by_temperature([1.0, 2.0, 3.0], temps, [0.0, 10.0, 70.0])
