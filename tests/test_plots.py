"""Short tests of the datasheet plots' readers (doc/run_folders.py) and of doc/plots.py."""
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

from doc.run_folders import (CORNERS, case_start, cell_views, describe_views, read_compare,
                               read_figures, read_spectrum, read_trim, read_wave, run_views,
                               trim_runs)
from benches.measure import MeasureError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


# compare.csv

def test_compare_known_answer():
    compare = read_compare(CASES / "compare_known.csv")
    assert compare.code == 33
    assert compare.temp_c == [0, 35, 70]
    assert compare.transistor_v == pytest.approx([0.397012, 0.397384, 0.396907], abs=1e-9)
    assert compare.model_v == pytest.approx([0.397105, 0.397351, 0.397020], abs=1e-9)


def test_compare_columns_read_by_name():
    assert read_compare(CASES / "compare_reordered.csv") == read_compare(CASES / "compare_known.csv")


@pytest.mark.parametrize("case, message", [
    ("compare_no_code.csv", "code=NN"),
    ("compare_wrong_header.csv", "header"),
    ("compare_garbled.csv", "line 4: unreadable number"),
    ("compare_short_line.csv", "line 4: expected 3 fields, got 2"),
    ("compare_missing.csv", "cannot read"),
])
def test_compare_refusals(case, message):
    with pytest.raises(MeasureError, match=message):
        read_compare(CASES / case)


# command.log of the trim bench

def read_trim_case(folder, case):
    if (CASES / case).exists():
        shutil.copy(CASES / case, folder / "command.log")
    return read_trim(folder)


def test_trim_figures_known_answer(tmp_path):
    figures = read_figures(CASES / "command_trim.log")
    assert figures["code"] == 33
    assert figures["crossing"] == 33.178
    assert figures["tc_ppm"] == 13.2102
    assert len(figures) == 8
    assert read_trim_case(tmp_path, "command_trim.log") == (33, 33.178)


def test_trim_without_crossing(tmp_path):
    assert read_trim_case(tmp_path, "command_no_crossing.log") == (63, None)


@pytest.mark.parametrize("case, message", [
    ("command_failed.log", "line 1: not 'name = number'"),
    ("command_garbled.log", "line 1: unreadable number '3x'"),
    ("command_short_line.log", "line 1: not 'name = number'"),
    ("command_half_code.log", "code 33.5 is not one of 0 to 63"),
    ("command_missing.log", "cannot read"),
])
def test_trim_refusals(tmp_path, case, message):
    with pytest.raises(MeasureError, match=message):
        read_trim_case(tmp_path, case)


def test_trim_refuses_a_figure_printed_twice(tmp_path):
    (tmp_path / "command.log").write_text("code = 33\ncode = 34\n")
    with pytest.raises(MeasureError, match="printed twice"):
        read_trim(tmp_path)


def make_trim_root(root, seeds=3, skip=()):
    for corner in CORNERS:
        for seed in range(seeds + 1):
            name = corner if seed == 0 else f"{corner}_sample_{seed}"
            if name in skip:
                continue
            folder = root / name
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(f"code = {30 + seed}\ncrossing = {30.2 + seed}\n")
            shutil.copy(CASES / "cells_extracted.spice", folder / "cells.spice")


def test_trim_runs_by_corner_and_seed(tmp_path):
    make_trim_root(tmp_path)
    runs = trim_runs(tmp_path)
    assert list(runs) == list(CORNERS)
    assert runs["slow_cold"][0] == (30, 30.2)
    assert runs["slow_cold"][3] == (33, 33.2)
    assert sorted(runs["fast_hot"]) == [0, 1, 2, 3]


@pytest.mark.parametrize("skip, message", [
    (("tt",), "no nominal trim run .*tt"),
    (("fast_hot_sample_1", "fast_hot_sample_2", "fast_hot_sample_3"), "no mismatch seeds of fast_hot"),
])
def test_trim_runs_refusals(tmp_path, skip, message):
    make_trim_root(tmp_path, skip=skip)
    with pytest.raises(MeasureError, match=message):
        trim_runs(tmp_path)


# wrdata waves and the noise spectrum

def test_wave_known_answer():
    time, vref = read_wave(CASES / "wave_ramp.txt")
    assert time == [0.0, 1e-5, 2e-5, 3e-5]
    assert vref == [0.0, 0.2, 0.399, 0.3994]


@pytest.mark.parametrize("case, message", [
    ("wave_garbled.txt", "line 2: unreadable numbers"),
    ("wave_short_line.txt", "line 2: expected 2 numbers, got 1"),
    ("wave_time_back.txt", "does not rise"),
    ("wrdata_two_vectors.txt", "expected 2 numbers, got 4"),
    ("wave_missing.txt", "cannot read"),
])
def test_wave_refusals(case, message):
    with pytest.raises(MeasureError, match=message):
        read_wave(CASES / case)


def test_spectrum_known_answer():
    frequency, density = read_spectrum(CASES / "spectrum_known.txt")
    assert frequency == [0.1, 1.0, 10.0, 100.0]
    assert density == [3.3026498942e-04, 1.0431e-04, 3.412e-05, 1.28e-05]


def test_spectrum_refuses_a_zero_density():
    with pytest.raises(MeasureError, match="not positive"):
        read_spectrum(CASES / "spectrum_zero.txt")


# The run's log and netlists

def test_case_start(tmp_path):
    shutil.copy(CASES / "run_log_cases.txt", tmp_path / "run.log")
    assert case_start(tmp_path, "long.txt") == 11e-6
    assert case_start(tmp_path, "p10us.txt") == 61e-6
    with pytest.raises(MeasureError, match="found 0"):
        case_start(tmp_path, "ramp.txt")


def test_case_start_refuses_a_transient_operating_point(tmp_path):
    text = (CASES / "run_log_cases.txt").read_text() + (CASES / "log_transient_op.txt").read_text()
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasureError, match="fell back"):
        case_start(tmp_path, "long.txt")


def test_cell_views():
    assert cell_views(CASES / "cells_extracted.spice") == {
        "madtrim_pair": "extracted", "madtrim_load": "extracted",
        "madtrim_pd": "schematic", "madtrim_mirror": "schematic"}
    assert describe_views(cell_views(CASES / "cells_extracted.spice")) == \
        "madtrim_pair and madtrim_load extracted, other cells schematic"
    assert describe_views(cell_views(CASES / "cells_schematic.spice")) == "every cell schematic"
    with pytest.raises(MeasureError, match="view of madtrim_pair"):
        cell_views(CASES / "cells_unnamed.spice")


def test_runs_with_different_netlists_are_refused(tmp_path):
    for name in ("extracted", "schematic"):
        (tmp_path / name).mkdir()
        shutil.copy(CASES / f"cells_{name}.spice", tmp_path / name / "cells.spice")
    with pytest.raises(MeasureError, match="differ in their netlists"):
        run_views([tmp_path / "extracted", tmp_path / "schematic"])


# The whole script on a run made of the cases above

def make_run(root):
    spec = root / "spec"
    files = {"model": [("compare_known.csv", "compare.csv")],
             "startup": [("wave_ramp.txt", "ramp.txt")],
             "wake": [("wave_ramp.txt", "long.txt")]}
    for bench, pairs in files.items():
        for corner in CORNERS:
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            for case, name in pairs:
                shutil.copy(CASES / case, folder / name)
            shutil.copy(CASES / "cells_extracted.spice", folder / "cells.spice")
            start = "11e-6" if bench == "wake" else "0"
            (folder / "run.log").write_text(f"case x {pairs[0][1]} {start}\n")
    noise = spec / "noise" / "tt"
    noise.mkdir(parents=True)
    shutil.copy(CASES / "spectrum_known.txt", noise / "spectrum.txt")
    shutil.copy(CASES / "cells_extracted.spice", noise / "cells.spice")
    make_trim_root(spec / "trim")


def run_script(*args):
    return subprocess.run([sys.executable, "-m", "doc.plots", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_script_draws_every_plot(tmp_path):
    make_run(tmp_path / "run")
    result = run_script(tmp_path / "run", "--out", tmp_path / "plots")
    assert result.returncode == 0, result.stderr
    names = sorted(path.name for path in (tmp_path / "plots").iterdir())
    assert names == ["noise.png", "startup.png", "trim_codes.png", "vref_temperature.png", "wake.png"]
    for name in names:
        assert png_size(tmp_path / "plots" / name) == (640, 400)


def test_script_takes_the_trim_runs_from_a_second_root(tmp_path):
    make_run(tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "spec" / "trim")
    make_trim_root(tmp_path / "trim")
    result = run_script(tmp_path / "run", tmp_path / "trim", "--only", "trim_codes",
                        "--out", tmp_path / "plots")
    assert result.returncode == 0, result.stderr
    assert png_size(tmp_path / "plots" / "trim_codes.png") == (640, 400)


def test_script_names_a_missing_run_and_draws_nothing(tmp_path):
    make_run(tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "spec" / "wake" / "fast_hot")
    result = run_script(tmp_path / "run", "--out", tmp_path / "plots")
    assert result.returncode != 0
    assert "wake.png" in result.stderr
    assert str(Path("spec") / "wake" / "fast_hot") in result.stderr
    assert not (tmp_path / "plots").exists()
