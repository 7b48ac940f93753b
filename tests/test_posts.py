"""Short tests of the bench post scripts, run on logs written here."""
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FALLBACK_LOG = (CASES / "log_transient_op.txt").read_text()
CONVERGED_LOG = (CASES / "log_op_converged.txt").read_text()


def run_post(tmp_path, script, log, *args, files=None):
    (tmp_path / "run.log").write_text(log)
    for name, text in (files or {}).items():
        (tmp_path / name).write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="0", SIGNOFF_VDD_MIN="1.08",
               SIGNOFF_VDD_MAX="1.32")
    return subprocess.run([sys.executable, "-m", f"benches.{script.removesuffix('.py')}", *args],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_worst_post_in_both_orders(tmp_path):
    for log in ("a_mv = 0.02\nb_mv = -0.07\n", "b_mv = -0.07\na_mv = 0.02\n"):
        result = run_post(tmp_path, "worst_post.py", log, "shift_mv", "a_mv", "b_mv")
        assert result.returncode == 0
        assert result.stdout.strip() == "shift_mv = 0.07"


def test_worst_post_refuses_missing_and_garbled_figures(tmp_path):
    assert run_post(tmp_path, "worst_post.py", "a_mv = 0.02\n", "w", "a_mv", "b_mv").returncode != 0
    assert run_post(tmp_path, "worst_post.py", "a_mv = 0.0x2\n", "w", "a_mv").returncode != 0


WAVE_SETTLED = " 0.0 0.0\n 1.0e-4 0.3650\n 2.0e-4 0.3702\n 3.0e-4 0.3700\n"
WAVE_DEAD = " 0.0 0.0\n 1.0e-4 0.0\n 2.0e-4 0.0\n 3.0e-4 0.0\n"


def test_settle_post_end_value_of_a_settled_case(tmp_path):
    log = '"dc 0.37 5e-9"\n"case slow slow.txt 0"\n'
    result = run_post(tmp_path, "settle_post.py", log, "--end", files={"slow.txt": WAVE_SETTLED})
    assert result.returncode == 0
    assert "vref_v = 0.370000" in result.stdout


def test_settle_post_dead_reference_reads_zero_and_fails_settling(tmp_path):
    log = '"dc 0.37 5e-9"\n"case slow slow.txt 0"\n'
    result = run_post(tmp_path, "settle_post.py", log, "--end", files={"slow.txt": WAVE_DEAD})
    assert result.returncode == 0
    assert "vref_v = 0.000000" in result.stdout
    assert "settle_us = 1000000.00" in result.stdout


def test_settle_post_refuses_a_missing_wave(tmp_path):
    log = '"dc 0.37 5e-9"\n"case slow slow.txt 0"\n'
    assert run_post(tmp_path, "settle_post.py", log).returncode != 0


def test_settle_post_prints_peaks_and_the_overshoot(tmp_path):
    # Released at 100 us, VREF peaks at 0.61 V against 0.37 V of DC value
    log = '"dc 0.37 5e-9"\n"case long long.txt 1e-4"\n"case short short.txt 0"\n'
    waves = {"long.txt": " 0.0 0.9\n 1.0e-4 0.0\n 2.0e-4 0.61\n 3.0e-4 0.3702\n",
             "short.txt": " 0.0 0.37\n 1.0e-4 0.42\n 2.0e-4 0.3701\n"}
    result = run_post(tmp_path, "settle_post.py", log, files=waves)
    assert result.returncode == 0, result.stderr
    assert "peak_long_v = 0.610000" in result.stdout
    assert "peak_short_v = 0.420000" in result.stdout
    assert "overshoot_mv = 240.00" in result.stdout


def test_settle_post_prints_whether_the_kick_fired(tmp_path):
    log = '"dc 0.37 5e-9"\n"case long long.txt 1e-4"\n"kick long longk.txt 1e-4"\n'
    waves = {"long.txt": " 0.0 0.0\n 1.0e-4 0.0\n 2.0e-4 0.37\n",
             "longk.txt": " 0.0 0.0\n 1.0e-4 0.0\n 2.0e-4 0.9\n 3.0e-4 0.0\n"}
    result = run_post(tmp_path, "settle_post.py", log, files=waves)
    assert result.returncode == 0, result.stderr
    assert "kick_long_v = 0.9000" in result.stdout
    assert "kick_fired_long = 1" in result.stdout
    waves["longk.txt"] = " 0.0 1.2\n 1.0e-4 0.0\n 2.0e-4 0.2\n"
    result = run_post(tmp_path, "settle_post.py", log, files=waves)
    assert "kick_fired_long = 0" in result.stdout
    del waves["longk.txt"]
    (tmp_path / "longk.txt").unlink()
    assert run_post(tmp_path, "settle_post.py", log, files=waves).returncode != 0


def test_settle_post_prints_the_kick_current_in_units_of_i_c(tmp_path):
    log = '"dc 0.37 5e-9"\n"case long long.txt 1e-4"\n"mirror long longm.txt 1e-4"\n'
    waves = {"long.txt": " 0.0 0.0\n 1.0e-4 0.0\n 2.0e-4 0.37\n",
             "longm.txt": " 0.0 0.0\n 1.0e-4 0.0\n 2.0e-4 40e-9\n 3.0e-4 5e-9\n"}
    result = run_post(tmp_path, "settle_post.py", log, files=waves)
    assert result.returncode == 0, result.stderr
    assert "kick_ic_long = 8.00" in result.stdout
    assert "kick_ic = 8.00" in result.stdout
    waves["longm.txt"] = " 0.0 0.0\n 1.0e-4 0.0\n garbled\n"
    assert run_post(tmp_path, "settle_post.py", log, files=waves).returncode != 0


# Failed operating points: each post that a DC bench runs must fail on the fallback

def test_op_post_passes_a_converged_log_and_fails_the_fallback(tmp_path):
    assert run_post(tmp_path, "op_post.py", CONVERGED_LOG).returncode == 0
    result = run_post(tmp_path, "op_post.py", FALLBACK_LOG)
    assert result.returncode != 0
    assert "transient" in result.stderr


def test_op_post_fails_without_a_log(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "missing"))
    result = subprocess.run([sys.executable, "-m", "benches.op_post"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_margin_post_fails_the_fallback_it_would_otherwise_pass(tmp_path):
    assert run_post(tmp_path, "margin_post.py", CONVERGED_LOG).returncode == 0
    # The fallback's 12.6 nA lies inside the core-current window, so only the log check stops it
    assert run_post(tmp_path, "margin_post.py", FALLBACK_LOG).returncode != 0


def test_worst_and_settle_posts_fail_the_fallback(tmp_path):
    figures = "a_mv = 0.02\n"
    assert run_post(tmp_path, "worst_post.py", figures, "w", "a_mv").returncode == 0
    assert run_post(tmp_path, "worst_post.py", FALLBACK_LOG + figures, "w", "a_mv").returncode != 0
    log = '"dc 0.37 5e-9"\n"case slow slow.txt 0"\n'
    files = {"slow.txt": WAVE_SETTLED}
    assert run_post(tmp_path, "settle_post.py", log, files=files).returncode == 0
    assert run_post(tmp_path, "settle_post.py", FALLBACK_LOG + log, files=files).returncode != 0


LINE_ROW = " {0} 0.36 {0} 0.37 {0} 0.38 {0} 5e-9 {0} 5e-9 {0} 5e-9\n"


def test_line_post_fails_the_fallback(tmp_path):
    sweep = {"line.txt": "".join(LINE_ROW.format(vdd) for vdd in (1.32, 1.2, 1.08, 1.0, 0.9))}
    assert run_post(tmp_path, "line_post.py", CONVERGED_LOG, files=sweep).returncode == 0
    assert run_post(tmp_path, "line_post.py", FALLBACK_LOG, files=sweep).returncode != 0


# Loop map

LOOPMAP = "".join(f" {step} {forced} {step} {returned} {step} 0.3\n" for step, forced, returned in (
    (0.0, 1e-9, 1.5e-9), (1.0, 10e-9, 8e-9), (2.0, 100e-9, 30e-9), (3.0, 1e-6, 400e-9)))


def test_loopmap_post_known_answer(tmp_path):
    # Returns 1.5, 0.8, 0.3, 0.4. 30 nA lies log10(3) of the way from 10 to 100 nA, where the
    # return is 0.8 - 0.477 * 0.5 = 0.5614, above every point beyond it
    result = run_post(tmp_path, "loopmap_post.py", "closed 5e-09 5e-09\n", files={"loopmap.txt": LOOPMAP})
    assert result.returncode == 0, result.stderr
    assert "return_max_high = 0.5614" in result.stdout
    assert "crossings = 1" in result.stdout
    # 5 nA lies log10(5) of the way from 1 to 10 nA: 1.5 - 0.699 * 0.7 = 1.0107
    assert "return_at_op = 1.0107" in result.stdout


def test_loopmap_post_fails_the_fallback_and_a_missing_map(tmp_path):
    files = {"loopmap.txt": LOOPMAP}
    assert run_post(tmp_path, "loopmap_post.py", FALLBACK_LOG + "closed 5e-09 5e-09\n", files=files).returncode != 0
    (tmp_path / "loopmap.txt").unlink()
    assert run_post(tmp_path, "loopmap_post.py", "closed 5e-09 5e-09\n").returncode != 0


# Every deck that solves an operating point must run a post that checks the log for the fallback

ANALYSIS = re.compile(r"(?im)^\s*\.?(op|dc|ac|noise|tran)\b")


def unchecked_benches(config):
    found = []
    for bench in tomllib.loads(config.read_text()).get("bench", []):
        if "deck" not in bench or not ANALYSIS.search((ROOT / bench["deck"]).read_text()):
            continue
        modules = re.findall(r"-m (benches\.\w+)", bench.get("post", ""))
        scripts = [ROOT / (module.replace(".", "/") + ".py") for module in modules]
        if not any("run_log(" in script.read_text() for script in scripts):
            found.append(bench["name"])
    return found


def test_every_dc_bench_checks_its_operating_point():
    assert unchecked_benches(ROOT / "signoff" / "madtrim.toml") == []


def test_generated_netlists_are_up_to_date():
    # A stale copy of the load or the top gives the switches bench a wrong reference
    from benches import switches_ref
    assert (ROOT / "benches" / "switches_ref.spice").read_text() == switches_ref.text()
    generated = subprocess.run([sys.executable, str(ROOT / "spice" / "madtrim_load.py"), "--check"],
                               capture_output=True, text=True)
    assert generated.returncode == 0, generated.stderr
