"""Short tests of the settling-seeds record (runs/settling_seeds.py)."""
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).parent.parent / "runs" / "settling_seeds.py"


def make_bench(root, lines_of, seeds=range(1, 11)):
    for seed in seeds:
        folder = root / f"slow_cold_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("\n".join(lines_of(seed)) + "\n")


def run(startup, wake):
    return subprocess.run([sys.executable, str(SCRIPT), str(startup), str(wake), "a test run"],
                          capture_output=True, text=True)


def test_the_slowest_seed_is_found_in_either_bench(tmp_path):
    # startup's worst is seed 3 at 420 us, wake's is seed 7 at 610 us
    make_bench(tmp_path / "s", lambda seed: [f"settle_us = {420 if seed == 3 else 300}"])
    make_bench(tmp_path / "w", lambda seed: [f"settle_us = {610 if seed == 7 else 200}",
                                             f"overshoot_mv = {seed}"])
    result = run(tmp_path / "s", tmp_path / "w")
    assert result.returncode == 0, result.stderr
    assert "| 7 | 300 | 610 | 7.0 |" in result.stdout
    assert "settles in 610 us, over the 500 us limit" in result.stdout
    assert "largest overshoot is 10.0 mV" in result.stdout


def test_a_slow_ramp_alone_is_the_worst(tmp_path):
    make_bench(tmp_path / "s", lambda seed: [f"settle_us = {480 if seed == 9 else 300}"])
    make_bench(tmp_path / "w", lambda seed: ["settle_us = 250", "overshoot_mv = 1.5"])
    result = run(tmp_path / "s", tmp_path / "w")
    assert "settles in 480 us, within the 500 us limit" in result.stdout


def test_a_missing_seed_or_figure_fails(tmp_path):
    make_bench(tmp_path / "s", lambda seed: ["settle_us = 300"], seeds=range(1, 10))
    make_bench(tmp_path / "w", lambda seed: ["settle_us = 250", "overshoot_mv = 1.5"])
    assert run(tmp_path / "s", tmp_path / "w").returncode != 0
    make_bench(tmp_path / "s2", lambda seed: ["settle_us = 300"])
    make_bench(tmp_path / "w2", lambda seed: ["settle_us = 250"])
    result = run(tmp_path / "s2", tmp_path / "w2")
    assert result.returncode != 0 and "overshoot_mv" in result.stderr


def test_a_garbled_figure_fails(tmp_path):
    make_bench(tmp_path / "s", lambda seed: ["settle_us = 3O0"])
    make_bench(tmp_path / "w", lambda seed: ["settle_us = 250", "overshoot_mv = 1.5"])
    result = run(tmp_path / "s", tmp_path / "w")
    assert result.returncode != 0 and "unreadable" in result.stderr
