"""Short tests of the model records: the trim draws (model/records.py) and their summary
(runs/model_records.py)."""
import subprocess
import sys
from pathlib import Path

import pytest

from model import records

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "runs" / "model_records.py"

TEMPS = [0.0, 35.0, 70.0]


def table_with_zero_slope_at(code_zero):
    """VREF falls 0.34 mV a code; the end-point slope is 0.1 mV a code from 0 to 70 C, zero
    at code_zero, with a 0.2 mV bow at 35 C."""
    table = {}
    for code in range(64):
        slope = 1e-4 * (code - code_zero)
        table[code] = [0.42 - 3.4e-4 * code + slope * temp / 70 + (2e-4 if temp == 35 else 0)
                       for temp in TEMPS]
    return table


def test_draws_find_the_zero_slope_code_both_ways():
    for code_zero in (21, 44):
        draws = records.trim_draws(table_with_zero_slope_at(code_zero), TEMPS, 20e-6, "tt",
                                   draws=20)
        assert len(draws) == 20
        assert all(code == code_zero for code, _ in draws)
        # Box TC of a 0.2 mV bow on 0.42 - 0.34 mV * code over 70 C
        vref = 0.42 - 3.4e-4 * code_zero
        assert draws[0][1] == pytest.approx(2e-4 / vref / 70 * 1e6, rel=1e-3)


def test_draws_repeat_and_noise_spreads_them():
    table = table_with_zero_slope_at(30)
    first = records.trim_draws(table, TEMPS, 300e-6, "tt", draws=30)
    assert first == records.trim_draws(table, TEMPS, 300e-6, "tt", draws=30)
    assert len({code for code, _ in first}) > 1


def make_records(root, draws=200, drop=None, garble=False):
    for corner in ("tt", "slow_cold", "fast_hot"):
        folder = root / corner
        folder.mkdir(parents=True)
        lines = ["reading_noise_uv = 225.00", "best_code = 32", "best_tc_ppm = 11.6",
                 "fit_mv = 0.1"]
        if corner == drop:
            lines = lines[1:]
        (folder / "command.log").write_text("\n".join(lines) + "\n")
        rows = ["draw,code,tc_ppm"] + [f"{draw},{32 if draw % 4 else 33},{12.0 if draw % 4 else 14.0}"
                                        for draw in range(1, draws + 1)]
        if garble and corner == "fast_hot":
            rows[5] = "5,thirty,12.0"
        (folder / "draws.csv").write_text("\n".join(rows) + "\n")


def run(root):
    return subprocess.run([sys.executable, str(SCRIPT), str(root), "a test run"],
                          capture_output=True, text=True)


def test_summary_of_known_draws(tmp_path):
    make_records(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    # 150 draws of 32 and 50 of 33: mean 32.25, sigma sqrt(0.75 * 0.25) = 0.433
    assert "| tt | 225 | 32 | 11.6 | 32.25, 0.43, 32 to 33 | 12.5, 14.0 | 200 of 200 |" \
        in result.stdout
    assert "| slow_cold | 32: 150, 33: 50 |" in result.stdout


@pytest.mark.parametrize("fault", [dict(draws=199), dict(drop="slow_cold"), dict(garble=True)])
def test_summary_refuses_short_missing_and_garbled(tmp_path, fault):
    make_records(tmp_path, **fault)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "model_records:" in result.stderr


def test_summary_refuses_a_missing_corner(tmp_path):
    make_records(tmp_path)
    (tmp_path / "fast_hot" / "draws.csv").unlink()
    assert run(tmp_path).returncode != 0
