"""Short tests of the trim bench's sweep reader (madtrim/sweep.py)."""
import math
import sys
from pathlib import Path

import pytest

from madtrim.sweep import parse_noise, parse_sweep, noisy_readings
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


# The trim bench sweeps odd codes from hot to cold

def test_trim_bench_puts_descending_sweeps_in_rising_temperature():
    sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
    import trim_bench
    text = '"vref 0 0.30 0.31 0.32"\n"vref 1 0.42 0.41 0.40"\n"icore 1 6e-9 5e-9 4e-9"'
    lines = trim_bench.ascending_output(text).splitlines()
    assert lines[0].strip('"') == "vref 0 0.30 0.31 0.32"
    assert lines[1] == "vref 1 0.40 0.41 0.42"
    assert lines[2] == "icore 1 4e-9 5e-9 6e-9"
    assert trim_bench.ascending_output("vref x 1 2") == "vref x 1 2"


def test_trim_bench_restarts_from_the_neighbour_at_the_first_point():
    sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
    import trim_bench
    # Code 3 follows code 1 in Gray order; code 1 swept from hot to cold, so its printout is
    # reversed, and code 3 starts cold (index 0)
    lines = [f'"net 1 {net} 0.7 0.5 0.1"' for net in trim_bench.NETS]
    nodeset = trim_bench.neighbour_nodeset("\n".join(lines), 3, 0)
    assert nodeset.startswith(".nodeset ")
    assert "v(xdut.g)=0.1" in nodeset and "0.7" not in nodeset
    with pytest.raises(SystemExit):
        trim_bench.neighbour_nodeset("\n".join(lines[1:]), 3, 0)
