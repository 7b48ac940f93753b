"""Short tests of the trim-range record (runs/trim_range.py)."""
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "runs" / "trim_range.py"


def make_runs(root, codes=None, drop=None):
    """Nominal code 30 at every corner; seeds 1..20 alternate between 28 and 34 at tt."""
    for corner in ("tt", "slow_cold", "fast_hot"):
        for seed in range(21):
            name = corner if seed == 0 else f"{corner}_sample_{seed}"
            folder = root / name
            folder.mkdir(parents=True)
            code = 30 if seed == 0 else (codes or {}).get(corner, [28, 34])[seed % 2]
            lines = [f"code = {code}", "tc_ppm = 12.5", "tc_pretrim_ppm = 40.0",
                     "vref_v = 0.4", "crossing = 30.2", "clamped = 0"]
            if (corner, seed) == drop:
                lines = lines[1:]
            (folder / "command.log").write_text("\n".join(lines) + "\n")


def run(root):
    return subprocess.run([sys.executable, str(SCRIPT), str(root), "a test run"],
                          capture_output=True, text=True)


def test_known_spread_and_margin(tmp_path):
    make_runs(tmp_path, codes={"fast_hot": [50, 56]})
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    rows = {line.split(" | ")[0].strip("| "): line for line in result.stdout.splitlines()}
    # 28 and 34 ten times each: mean 31, sample sigma 3.078, +-3 sigma 21.8 to 40.2
    assert "| 28 to 34 | 31.0 | 3.08 | 21.8 to 40.2 | +17.8, +18.8 |" in rows["tt"]
    # 50 and 56: mean 53, +-3 sigma 43.8 to 62.2, over code 59 by 3.2
    assert "| 43.8 to 62.2 | +39.8, -3.2 |" in rows["fast_hot"]
    assert "| tt, seed 3 | 34 | 30.20 |" in result.stdout


def test_missing_figure_fails(tmp_path):
    make_runs(tmp_path, drop=("slow_cold", 7))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no code" in result.stderr


def test_missing_seeds_fail(tmp_path):
    make_runs(tmp_path)
    for folder in tmp_path.glob("fast_hot_sample_2*"):
        for item in folder.iterdir():
            item.unlink()
        folder.rmdir()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "fast_hot lacks" in result.stderr
