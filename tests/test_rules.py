import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


def write(path, cells):
    """cells: {name: [(layer, x1, y1, x2, y2) in um]}, each a top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name, boxes in cells.items():
        cell = layout.create_cell(name)
        for layer, *box in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def counts(path):
    return {(cell, rule): count for cell, rule, count in rules.measure(path)}


def tie(x1=0, y1=0, x2=1, y2=1):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


# LU.b

def test_n_active_inside_reach_passes(tmp_path):
    path = write(tmp_path / "near.gds", {"case": tie() + [(ACTIV, 10, 0, 20.9, 1)]})
    assert counts(path)[("case", "LU.b")] == 0


def test_n_active_past_reach_fails(tmp_path):
    path = write(tmp_path / "far.gds", {"case": tie() + [(ACTIV, 10, 0, 21.1, 1)]})
    assert counts(path)[("case", "LU.b")] == 1


def test_every_part_of_an_active_counts(tmp_path):
    # One end touches the reach, the other lies 29 um away
    path = write(tmp_path / "long.gds", {"case": tie() + [(ACTIV, 2, 0, 30, 1)]})
    assert counts(path)[("case", "LU.b")] == 1


@pytest.mark.parametrize("order", [0, 1])
def test_near_and_far_actives_in_both_orders(tmp_path, order):
    pieces = [(ACTIV, 5, 0, 6, 1), (ACTIV, 40, 0, 41, 1)]
    if order:
        pieces.reverse()
    path = write(tmp_path / "two.gds", {"case": tie() + pieces})
    assert counts(path)[("case", "LU.b")] == 1


def test_tie_inside_nwell_is_no_tie(tmp_path):
    path = write(tmp_path / "welltie.gds", {"case": tie() + [(NWELL, -1, -1, 2, 2), (ACTIV, 5, 0, 6, 1)]})
    assert counts(path)[("case", "LU.b")] == 1


def test_n_active_inside_nwell_needs_no_tie(tmp_path):
    path = write(tmp_path / "ntap.gds", {"case": [(NWELL, 0, 0, 5, 5), (ACTIV, 1, 1, 4, 4)]})
    assert counts(path)[("case", "LU.b")] == 0


def test_p_active_is_not_n_active(tmp_path):
    path = write(tmp_path / "ponly.gds", {"case": tie(100, 0, 101, 1) + tie(0, 0, 1, 1)})
    assert counts(path)[("case", "LU.b")] == 0


# Wide-metal spacing

def pair_of_lines(layer, wide_width, narrow_width, space, run, wide_below=True):
    wide_y = (0, wide_width) if wide_below else (narrow_width + space, narrow_width + space + wide_width)
    narrow_y = (wide_width + space, wide_width + space + narrow_width) if wide_below else (0, narrow_width)
    return [(layer, 0, wide_y[0], max(run, 20), wide_y[1]), (layer, 0, narrow_y[0], run, narrow_y[1])]


@pytest.mark.parametrize("wide_below", [True, False])
@pytest.mark.parametrize("space, expected", [(0.20, 1), (0.23, 0)])
def test_metal1_space_beside_a_wide_line(tmp_path, wide_below, space, expected):
    path = write(tmp_path / "m1.gds", {"case": pair_of_lines(METAL1, 0.5, 0.2, space, 5, wide_below)})
    assert counts(path)[("case", "M1.e")] == expected


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.2, 1)])
def test_metal1_short_run_is_exempt(tmp_path, run, expected):
    path = write(tmp_path / "m1run.gds", {"case": pair_of_lines(METAL1, 0.5, 0.2, 0.2, run)})
    assert counts(path)[("case", "M1.e")] == expected


@pytest.mark.parametrize("width, expected", [(0.30, 0), (0.32, 1)])
def test_metal1_line_must_be_wider_than_limit(tmp_path, width, expected):
    path = write(tmp_path / "m1width.gds", {"case": pair_of_lines(METAL1, width, 0.2, 0.2, 5)})
    assert counts(path)[("case", "M1.e")] == expected


@pytest.mark.parametrize("rule, layer", [("M2.e", METAL2), ("M3.e", METAL3), ("M4.e", METAL4), ("M5.e", METAL5)])
@pytest.mark.parametrize("space, expected", [(0.23, 1), (0.25, 0)])
def test_upper_metal_space_beside_a_wide_line(tmp_path, rule, layer, space, expected):
    path = write(tmp_path / "mn.gds", {"case": pair_of_lines(layer, 0.4, 0.2, space, 5)})
    assert counts(path)[("case", rule)] == expected


def test_upper_metal_threshold_is_its_own(tmp_path):
    # 0.35 um is wide on Metal1 but not on Metal2
    path = write(tmp_path / "m2narrow.gds", {"case": pair_of_lines(METAL2, 0.35, 0.2, 0.21, 5)
                                                       + pair_of_lines(METAL1, 0.35, 0.2, 0.21, 5)})
    found = counts(path)
    assert found[("case", "M2.e")] == 0
    assert found[("case", "M1.e")] == 1


@pytest.mark.parametrize("rule, other, layer", [("M1.f", "M1.e", METAL1), ("M3.f", "M3.e", METAL3)])
@pytest.mark.parametrize("wide_below", [True, False])
def test_very_wide_lines_need_0p6(tmp_path, rule, other, layer, wide_below):
    path = write(tmp_path / "f.gds", {"case": pair_of_lines(layer, 11, 11, 0.5, 12, wide_below)})
    found = counts(path)
    assert found[("case", rule)] == 1
    assert found[("case", other)] == 0


@pytest.mark.parametrize("space, run, expected", [(0.65, 12, 0), (0.5, 9, 0), (0.5, 12, 1)])
def test_very_wide_rule_needs_width_and_run(tmp_path, space, run, expected):
    path = write(tmp_path / "f2.gds", {"case": pair_of_lines(METAL2, 11, 11, space, run)})
    assert counts(path)[("case", "M2.f")] == expected


@pytest.mark.parametrize("wide_below", [True, False])
@pytest.mark.parametrize("space, run, expected", [(4.5, 60, 1), (5.5, 60, 0), (4.5, 40, 0)])
def test_topmetal2_wide_space(tmp_path, wide_below, space, run, expected):
    path = write(tmp_path / "tm2.gds", {"case": pair_of_lines(TOPMETAL2, 6, 2, space, run, wide_below)})
    assert counts(path)[("case", "TM2.bR")] == expected


def test_lone_wide_line_is_clean(tmp_path):
    path = write(tmp_path / "lone.gds", {"case": [(METAL1, 0, 0, 20, 12)]})
    assert all(count == 0 for (_, rule), count in counts(path).items() if rule != "LU.b")


# Command line

def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def test_clean_file_exits_zero_with_a_line_per_rule_and_cell(tmp_path):
    path = write(tmp_path / "clean.gds", {"one": tie(), "two": tie()})
    result = run(path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2 * (1 + len(rules.SPACING))
    assert "clean.gds one LU.b: 0 violations" in lines
    assert "clean.gds two TM2.bR: 0 violations" in lines


def test_violation_exits_nonzero(tmp_path):
    path = write(tmp_path / "bad.gds", {"case": pair_of_lines(METAL1, 0.5, 0.2, 0.2, 5)})
    result = run(path)
    assert result.returncode != 0
    assert "bad.gds case M1.e: 1 violation" in result.stdout.splitlines()


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    result = run(path)
    assert result.returncode != 0
    assert "unreadable" in result.stderr


def test_one_missing_among_clean_files_fails(tmp_path):
    path = write(tmp_path / "clean.gds", {"case": tie()})
    assert run(path).returncode == 0
    assert run(path, tmp_path / "absent.gds").returncode != 0


def test_no_arguments_fails():
    assert run().returncode != 0
