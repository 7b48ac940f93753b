"""Short tests of the curvature-knob record (runs/curvature_knob.py)."""
import subprocess
import sys
from pathlib import Path

import pytest

from runs.curvature_knob import CHOICES, N3_UNITS, KnobError, bow_mv, with_self_cascode, zero_slope_code

SCRIPT = Path(__file__).parent.parent / "runs" / "curvature_knob.py"

PAIR = """.subckt madtrim_pair D1 D2 D3 G X GS VSS
xn1a D1 G N1M VSS sg13_lv_nmos w=2u l=10u ng=4
""" + "".join(f"xn3{k} A{k} GS B{k} VSS sg13_lv_nmos w=0.3u l=10u\n" for k in range(N3_UNITS)) + \
    "".join(f"xn4{k} C{k} GS D{k} VSS sg13_lv_nmos w=0.3u l=10u\n" for k in range(N3_UNITS)) + \
    ".ends madtrim_pair\n.subckt madtrim_load VREF VSS\nxn4z VREF GS VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n"


def test_bow_of_a_known_arch():
    # 1 mV up in the middle of a straight rise, both ways round
    assert bow_mv([0, 35, 70], [0.400, 0.4015, 0.402]) == pytest.approx(0.5)
    assert bow_mv([0, 35, 70], [0.402, 0.4005, 0.400]) == pytest.approx(-0.5)
    assert bow_mv([0, 10, 60, 70], [0.4, 0.4003, 0.3990, 0.4]) == pytest.approx(-1.0)
    assert bow_mv([0, 10, 60, 70], [0.4, 0.4010, 0.3997, 0.4]) == pytest.approx(1.0)


def test_bow_refuses_a_short_or_falling_sweep():
    with pytest.raises(KnobError):
        bow_mv([0, 70], [0.4, 0.4])
    with pytest.raises(KnobError):
        bow_mv([70, 35, 0], [0.4, 0.41, 0.4])
    with pytest.raises(KnobError):
        bow_mv([0, 35, 70], [0.4, 0.41])


def test_the_self_cascode_is_redrawn_in_the_pair_only():
    text = with_self_cascode(PAIR, 3, 5)
    pair = text.split(".ends madtrim_pair")[0]
    assert pair.count("xn3k") == 3 and pair.count("xn4k") == 5
    assert "xn3k0 D3 GS N3K1 " in pair and "xn3k2 N3K2 GS X " in pair
    assert "xn4k0 X GS N4K1 " in pair and "xn4k4 N4K4 GS VSS " in pair
    assert "w=0.3u l=10u" in pair and "xn30 " not in pair
    assert "xn4z VREF GS VSS" in text


def test_the_self_cascode_refuses_a_pair_it_does_not_know():
    with pytest.raises(KnobError):
        with_self_cascode(PAIR.replace("xn43 ", "xn9z "), 3, 5)
    with pytest.raises(KnobError):
        with_self_cascode(PAIR.replace("xn45 C5 GS D5 VSS sg13_lv_nmos w=0.3u",
                                       "xn45 C5 GS D5 VSS sg13_lv_nmos w=0.5u"), 3, 5)


def make_folders(root, drop=None):
    for corner in ("tt", "slow_cold", "fast_hot"):
        folder = root / corner
        folder.mkdir(parents=True)
        lines = []
        for n3, n4 in CHOICES:
            key = f"sc_{n3}_{n4}_"
            lines += [f"{key}code = 30", f"{key}clamped = 0", f"{key}bow_mv = -0.25",
                      f"{key}tc_ppm = 12.0", f"{key}bow31_mv = 0.5", f"{key}ic_na = 4.6"]
        if corner == drop:
            lines = lines[1:]
        (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_report_reads_every_corner(tmp_path):
    make_folders(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), "report", str(tmp_path), "a test run"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "| fast_hot | 4/2 = 2.00 | 4.60 | 30 | -0.250 | 12.0 | +0.500 |" in result.stdout


def test_report_refuses_a_missing_figure(tmp_path):
    make_folders(tmp_path, drop="slow_cold")
    result = subprocess.run([sys.executable, str(SCRIPT), "report", str(tmp_path), "a test run"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "sc_8_8_code" in result.stderr


def test_zero_slope_code_either_way_round():
    # the end-point difference falls through zero at code 40, or rises through it
    falling = {code: [0.4, 0.4 + 1e-5 * (40 - code)] for code in range(64)}
    rising = {code: [0.4, 0.4 + 1e-5 * (code - 22)] for code in range(64)}
    assert zero_slope_code(falling) == (40, False)
    assert zero_slope_code(rising) == (22, False)
    clamped = {code: [0.4, 0.41 + 1e-5 * code] for code in range(64)}
    assert zero_slope_code(clamped) == (0, True)


def test_zero_slope_code_needs_every_code():
    with pytest.raises(KnobError):
        zero_slope_code({code: [0.4, 0.4] for code in range(63)})
