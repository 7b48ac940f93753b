"""Short tests of the bench figures (benches/measure.py)."""
import pytest

from benches.measure import (MeasureError, check_operating_point, check_transient, closed_loop, crossings, headroom,
                             highest_from, interpolate, line_sensitivity, log_interpolate, loop_returns,
                             kick_peaks, mirror_peaks, overshoot, peak_after, read_wrdata, release_peaks, run_log, settle_time,
                             settling, vds_margins, worst)

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# Line sensitivity

def test_line_sensitivity_known_answer():
    # 0.360 V at 1.08 V rising 1.2 mV to 1.32 V: 1.2e-3 / (0.3606 * 0.24) = 1.3866 %/V
    vdd = [1.00, 1.08, 1.20, 1.32]
    vref = [0.3590, 0.3600, 0.3606, 0.3612]
    assert line_sensitivity(vdd, vref, 1.08, 1.32) == pytest.approx(1.3866, rel=1e-3)


def test_line_sensitivity_is_a_magnitude():
    vdd = [1.08, 1.32]
    assert line_sensitivity(vdd, [0.3612, 0.3600], 1.08, 1.32) == pytest.approx(1.3866, rel=1e-3)


def test_line_sensitivity_interpolates_between_points():
    vdd = [1.0, 1.4]
    vref = [0.30, 0.34]
    assert interpolate(vdd, vref, 1.08) == pytest.approx(0.308)
    assert line_sensitivity(vdd, vref, 1.08, 1.32) == pytest.approx(0.024 / (0.32 * 0.24) * 100)


def test_line_sensitivity_refuses_a_range_outside_the_sweep():
    with pytest.raises(MeasureError):
        line_sensitivity([1.1, 1.32], [0.36, 0.36], 1.08, 1.32)


# Headroom

def test_headroom_finds_the_knee():
    # Flat (0.1 %/V) down to 1.00 V, steep below
    vdd = [0.80, 0.90, 1.00, 1.10, 1.20, 1.32]
    vref = [0.20, 0.33, 0.3600, 0.36004, 0.36008, 0.360123]
    assert headroom(vdd, vref, 1.5) == pytest.approx(1.00)


def test_headroom_takes_the_lowest_supply_of_an_unbroken_run():
    # A steep step high up ends the run there, even if lower steps are flat again
    vdd = [0.8, 0.9, 1.0, 1.1, 1.2]
    vref = [0.36, 0.36, 0.36, 0.37, 0.37]
    assert headroom(vdd, vref, 1.5) == pytest.approx(1.1)


def test_headroom_refuses_a_sweep_that_never_meets_the_limit():
    with pytest.raises(MeasureError):
        headroom([1.0, 1.1, 1.2], [0.30, 0.33, 0.36], 1.5)


def test_sweep_must_rise():
    with pytest.raises(MeasureError):
        headroom([1.2, 1.1, 1.0], [0.36, 0.36, 0.36], 1.5)


# Settling

def test_settle_time_known_answer():
    # 3 mV off at 100 us and on the value at 200 us, so it enters the 1 mV band at 166.7 us
    time = [0.0, 100e-6, 200e-6, 300e-6]
    value = [0.0, 0.363, 0.360, 0.3602]
    assert settle_time(time, value, 0.360, 1e-3) == pytest.approx(166.67e-6, rel=1e-3)


def test_settle_time_from_a_release_edge():
    time = [0.0, 100e-6, 200e-6, 300e-6]
    value = [0.0, 0.363, 0.360, 0.3602]
    assert settle_time(time, value, 0.360, 1e-3, start=100e-6) == pytest.approx(66.67e-6, rel=1e-3)


def test_settle_time_counts_the_last_exit_not_the_first_entry():
    # In the band at 100 us, out again (ringing) at 200 us, back at 300 us
    time = [0.0, 100e-6, 200e-6, 300e-6, 400e-6]
    value = [0.0, 0.3600, 0.3620, 0.3600, 0.3600]
    assert settle_time(time, value, 0.360, 1e-3) == pytest.approx(250e-6, rel=1e-3)


def test_settle_time_from_above_and_below():
    time = [0.0, 100e-6, 200e-6]
    above = settle_time(time, [0.370, 0.3605, 0.360], 0.360, 1e-3)
    below = settle_time(time, [0.350, 0.3595, 0.360], 0.360, 1e-3)
    assert above == pytest.approx(below)
    assert above == pytest.approx(100e-6 * 9.0 / 9.5, rel=1e-3)


def test_settle_time_of_a_dead_reference_is_none():
    # Stuck at 0 V while the DC value is 0.36 V must never read as settled
    assert settle_time([0.0, 1e-3], [0.0, 0.0], 0.360, 1e-3) is None


# Worst and data files

def test_worst_picks_the_largest_magnitude_in_either_order():
    assert worst([0.2, -0.7, 0.5]) == -0.7
    assert worst([-0.7, 0.2, 0.5]) == -0.7
    assert worst([0.5, 0.9]) == 0.9
    assert worst([0.9, 0.5]) == 0.9


def test_worst_refuses_a_missing_value():
    with pytest.raises(MeasureError):
        worst([0.1, None])
    with pytest.raises(MeasureError):
        worst([])


def test_read_wrdata_good_file():
    scale, vectors = read_wrdata(CASES / "wrdata_two_vectors.txt", 2)
    assert scale == [0.0, 1e-6, 2e-6]
    assert vectors[0] == [0.0, 0.1, 0.2]
    assert vectors[1] == [1e-9, 2e-9, 3e-9]


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_line.txt", "no_such_file.txt"])
def test_read_wrdata_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, 2)


# V_DS margins

MARGIN_LOG = """
"icore 5.1e-09"
"device n1 pair 0.300 0.095"
"device pc2 cascode 0.200 0.080"
"device n3 n3 0.200 0"
"""


def test_vds_margins_known_answer():
    # At 27 C, 4 U_T + 50 mV = 153.4 mV, so N1 has 146.6 mV; the cascode 200 - 80 - 50 = 70 mV
    margins = vds_margins(MARGIN_LOG, 27.0)
    assert margins["n1"] == pytest.approx(146.56, abs=0.05)
    assert margins["pc2"] == pytest.approx(70.0, abs=1e-6)
    # 6 U_T at 27 C is 155.2 mV
    assert margins["n3"] == pytest.approx(44.8, abs=0.05)


def test_vds_margins_follow_temperature():
    hot, cold = vds_margins(MARGIN_LOG, 70.0), vds_margins(MARGIN_LOG, 0.0)
    assert hot["n1"] == pytest.approx(cold["n1"] - 4 * 8.617333e-5 * 70 * 1000, abs=0.01)
    assert hot["pc2"] == cold["pc2"]
    assert hot["n3"] == pytest.approx(cold["n3"] - 6 * 8.617333e-5 * 70 * 1000, abs=0.01)


def test_vds_margins_refuse_a_dead_core_and_garbled_lines():
    with pytest.raises(MeasureError, match="not running"):
        vds_margins(MARGIN_LOG.replace("5.1e-09", "2e-11"), 27.0)
    with pytest.raises(MeasureError, match="high-current"):
        vds_margins(MARGIN_LOG.replace("5.1e-09", "3e-07"), 27.0)
    with pytest.raises(MeasureError):
        vds_margins(MARGIN_LOG.replace("0.200 0.080", "0.2x 0.080"), 27.0)
    with pytest.raises(MeasureError, match="core current"):
        vds_margins("\n".join(MARGIN_LOG.splitlines()[2:]), 27.0)
    with pytest.raises(MeasureError, match="no device"):
        vds_margins('"icore 5e-9"', 27.0)


# Settling of the transient benches

def fake_reader(waves):
    return lambda name: (waves[name][0], [waves[name][1]])


def test_settling_uses_the_dc_value_not_the_last_sample():
    # A dead reference sits at 0 V to the end; against its last sample it would look settled
    text = '"dc 0.37 5e-9"\n"case ramp ramp.txt 0"'
    final, results = settling(text, fake_reader({"ramp.txt": ([0, 1e-3, 2e-3], [0.0, 0.0, 0.0])}))
    assert final == 0.37
    assert results["ramp"] is None


def test_settling_known_answer_from_release():
    text = '"dc 0.37 5e-9"\n"case wake wake.txt 1e-4"'
    wave = ([0, 1e-4, 3e-4, 5e-4], [0.37, 0.0, 0.373, 0.3702])
    _, results = settling(text, fake_reader({"wake.txt": wave}))
    # 3 mV off at 300 us, 0.2 mV off at 500 us: enters the band at 300 + 200 * 2/2.8 us
    assert results["wake"] == pytest.approx(300e-6 + 200e-6 * 2 / 2.8 - 1e-4, rel=1e-3)


def test_settling_refuses_a_dead_dc_point_and_missing_lines():
    wave = {"a.txt": ([0, 1e-3], [0.37, 0.37])}
    with pytest.raises(MeasureError, match="core current"):
        settling('"dc 0.37 1e-12"\n"case a a.txt 0"', fake_reader(wave))
    with pytest.raises(MeasureError, match="no dc"):
        settling('"case a a.txt 0"', fake_reader(wave))
    with pytest.raises(MeasureError, match="no case"):
        settling('"dc 0.37 5e-9"', fake_reader(wave))
    with pytest.raises(MeasureError):
        settling('"dc 0.3x7 5e-9"\n"case a a.txt 0"', fake_reader(wave))


# Failed operating points

def test_transient_fallback_is_refused():
    with pytest.raises(MeasureError, match="transient"):
        check_operating_point((CASES / "log_transient_op.txt").read_text())
    check_operating_point((CASES / "log_op_converged.txt").read_text())


def test_run_log_refuses_the_fallback_and_a_missing_log(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "log_op_converged.txt").read_text())
    assert "icore 4.78105E-09" in run_log(tmp_path)
    (tmp_path / "run.log").write_text((CASES / "log_transient_op.txt").read_text())
    with pytest.raises(MeasureError, match="transient"):
        run_log(tmp_path)
    with pytest.raises(MeasureError, match="cannot read"):
        run_log(tmp_path / "missing")


# Peaks after release

def test_peak_after_known_answer_ignores_the_wave_before_start():
    # 0.50 V before the release at 100 us must not count
    time = [0.0, 100e-6, 200e-6, 300e-6, 400e-6]
    value = [0.50, 0.0, 0.45, 0.40, 0.37]
    assert peak_after(time, value, 100e-6) == (0.45, 200e-6)
    assert peak_after(time, value, 0.0) == (0.50, 0.0)


def test_peak_after_in_both_orders():
    time = [0.0, 1e-4, 2e-4, 3e-4]
    assert peak_after(time, [0.0, 0.45, 0.47, 0.37], 0.0) == (0.47, 2e-4)
    assert peak_after(time, [0.0, 0.47, 0.45, 0.37], 0.0) == (0.47, 1e-4)


def test_peak_after_refuses_a_start_past_the_end_and_a_garbled_wave():
    with pytest.raises(MeasureError):
        peak_after([0.0, 1e-4], [0.3, 0.4], 2e-4)
    with pytest.raises(MeasureError):
        peak_after([0.0, 1e-4, 2e-4], [0.3, 0.4], 0.0)
    with pytest.raises(MeasureError):
        peak_after([0.0, 2e-4, 1e-4], [0.3, 0.4, 0.5], 0.0)


def test_overshoot_is_the_highest_peak_over_the_dc_value():
    assert overshoot(0.37, [0.61, 0.40]) == pytest.approx(0.24)
    assert overshoot(0.37, [0.40, 0.61]) == pytest.approx(0.24)
    assert overshoot(0.37, [0.30, 0.35]) == pytest.approx(-0.02)


def test_overshoot_refuses_a_missing_peak():
    with pytest.raises(MeasureError):
        overshoot(0.37, [])
    with pytest.raises(MeasureError):
        overshoot(0.37, [0.5, None])
    with pytest.raises(MeasureError):
        overshoot(0.37, [0.5, float("nan")])


def test_release_peaks_from_each_case_start():
    text = '"dc 0.37 5e-9"\n"case long long.txt 1e-4"\n"case short short.txt 0"'
    waves = {"long.txt": ([0, 1e-4, 2e-4, 3e-4], [0.9, 0.0, 0.61, 0.37]),
             "short.txt": ([0, 1e-4, 2e-4], [0.37, 0.42, 0.37])}
    finals, peaks = release_peaks(text, fake_reader(waves))
    assert finals == {"long": 0.37, "short": 0.37}
    assert peaks == {"long": 0.61, "short": 0.42}
    with pytest.raises(MeasureError, match="core current"):
        release_peaks(text.replace("5e-9", "1e-12"), fake_reader(waves))


# Loop map

def test_loop_returns_known_answer():
    assert loop_returns([1e-9, 10e-9, 100e-9], [2e-9, 10e-9, 25e-9]) == pytest.approx([2.0, 1.0, 0.25])


@pytest.mark.parametrize("forced, returned", [
    ([1e-9, 10e-9], [2e-9]),
    ([1e-9, 10e-9], [2e-9, None]),
    ([1e-9, 10e-9], [2e-9, float("nan")]),
    ([0.0, 10e-9], [2e-9, 10e-9]),
    ([10e-9, 1e-9], [2e-9, 10e-9]),
    ([1e-9], [2e-9]),
])
def test_loop_returns_refuses_bad_maps(forced, returned):
    with pytest.raises(MeasureError):
        loop_returns(forced, returned)


def test_crossings_count_every_pass_through_one():
    assert crossings([1.3, 1.1, 0.9, 0.5]) == 1
    assert crossings([1.3, 0.9, 1.2, 0.5]) == 3
    assert crossings([0.9, 1.2]) == 1
    assert crossings([0.5, 0.6, 0.2]) == 0
    # A point exactly on 1 is above, so touching 1 and falling again is one crossing, not two
    assert crossings([1.2, 1.0, 0.8]) == 1


def test_crossings_refuse_missing_values():
    with pytest.raises(MeasureError):
        crossings([1.2])
    with pytest.raises(MeasureError):
        crossings([1.2, None, 0.8])


def test_log_interpolate_is_linear_in_log_current():
    # Halfway in log from 1 nA to 100 nA is 10 nA; linear interpolation would give 0.909
    assert log_interpolate([1e-9, 100e-9], [1.0, 0.0], 10e-9) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        log_interpolate([1e-9, 100e-9], [1.0, 0.0], 1e-6)
    with pytest.raises(MeasureError):
        log_interpolate([0.0, 100e-9], [1.0, 0.0], 10e-9)


def test_highest_from_picks_the_highest_in_both_orders():
    forced = [10e-9, 30e-9, 100e-9, 300e-9]
    assert highest_from(forced, [1.2, 0.3, 0.5, 0.2], 30e-9) == pytest.approx(0.5)
    assert highest_from(forced, [1.2, 0.3, 0.2, 0.5], 30e-9) == pytest.approx(0.5)
    # The 1.2 below the floor never counts
    assert highest_from(forced, [1.2, 0.6, 0.2, 0.1], 30e-9) == pytest.approx(0.6)


def test_highest_from_interpolates_at_the_floor():
    # The floor lies halfway in log between 10 and 100 nA
    forced = [10e-9, 100e-9, 1e-6]
    floor = 10e-9 * 10 ** 0.5
    assert highest_from(forced, [1.0, 0.5, 0.3], floor) == pytest.approx(0.75)
    assert highest_from(forced, [1.0, 0.5, 0.8], floor) == pytest.approx(0.8)


def test_highest_from_refuses_a_floor_outside_and_missing_values():
    with pytest.raises(MeasureError):
        highest_from([100e-9, 1e-6], [0.5, 0.3], 30e-9)
    with pytest.raises(MeasureError):
        highest_from([10e-9, 100e-9], [0.5, None], 30e-9)


def test_closed_loop_reads_the_n2_current():
    assert closed_loop("closed 5.85E-09 5.84321E-09\n") == pytest.approx(5.85e-9)


@pytest.mark.parametrize("text, message", [
    ("closed 1.2E-11 1.1E-11", "not running"),
    ("closed 3E-07 3E-07", "high-current"),
    ("", "found 0"),
    ("closed 5.85E-09 5.8E-09\nclosed 5.85E-09 5.8E-09", "found 2"),
    ("closed 5.85E-09", "unreadable"),
    ("closed 5.8x5E-09 5.8E-09", "unreadable"),
])
def test_closed_loop_refuses_bad_lines(text, message):
    with pytest.raises(MeasureError, match=message):
        closed_loop(text)


# The start-up's kick after each release

def test_kick_peaks_after_the_release_only_in_both_orders():
    # KICK is high before the release at 1e-4 s in one case and fires after it in the other
    before = ([0, 5e-5, 1e-4, 2e-4, 3e-4], [1.2, 1.2, 0.0, 0.05, 0.0])
    after = ([0, 1e-4, 2e-4, 3e-4], [0.0, 0.0, 1.1, 0.0])
    for order in (("a", "b"), ("b", "a")):
        files = {"a": before, "b": after}
        text = "\n".join(f'"case {n} {n}.txt 1e-4"\n"kick {n} {n}k.txt 1e-4"' for n in order)
        peaks = kick_peaks(text, fake_reader({f"{n}k.txt": files[n] for n in files}))
        assert peaks == {"a": pytest.approx(0.05), "b": pytest.approx(1.1)}


def test_kick_peaks_refuses_garbled_and_stray_lines():
    wave = {"k.txt": ([0, 1e-3], [0.0, 1.0])}
    assert kick_peaks('"case a a.txt 0"', fake_reader(wave)) == {}
    with pytest.raises(MeasureError, match="no case"):
        kick_peaks('"case a a.txt 0"\n"kick b k.txt 0"', fake_reader(wave))
    with pytest.raises(MeasureError, match="unreadable kick"):
        kick_peaks('"case a a.txt 0"\n"kick a k.txt"', fake_reader(wave))
    with pytest.raises(MeasureError):
        kick_peaks('"case a a.txt 0"\n"kick a k.txt 0x1"', fake_reader(wave))
    with pytest.raises(MeasureError, match="two kick"):
        kick_peaks('"case a a.txt 0"\n"kick a k.txt 0"\n"kick a k.txt 0"', fake_reader(wave))


# A mirror unit's peak after each release, in units of its current at the end

def test_mirror_peaks_in_units_of_the_end_current_in_both_orders():
    # a: 50 nA before the release at 1e-4 s, which must not count, then 10 nA and 5 nA at the end
    # b: 20 nA after the release, 4 nA at the end
    a = ([0, 5e-5, 1e-4, 2e-4, 3e-4], [50e-9, 50e-9, 0.0, 10e-9, 5e-9])
    b = ([0, 1e-4, 2e-4, 3e-4], [0.0, 0.0, 20e-9, 4e-9])
    for order in (("a", "b"), ("b", "a")):
        files = {"a": a, "b": b}
        text = "\n".join(f'"case {n} {n}.txt 1e-4"\n"mirror {n} {n}m.txt 1e-4"' for n in order)
        ratios = mirror_peaks(text, fake_reader({f"{n}m.txt": files[n] for n in files}))
        assert ratios == {"a": pytest.approx(2.0), "b": pytest.approx(5.0)}


def test_mirror_peaks_refuse_a_dead_end_and_garbled_lines():
    dead = {"m.txt": ([0, 1e-3], [30e-9, 1e-12])}
    with pytest.raises(MeasureError, match="no core current"):
        mirror_peaks('"case a a.txt 0"\n"mirror a m.txt 0"', fake_reader(dead))
    wave = {"m.txt": ([0, 1e-3], [30e-9, 5e-9])}
    with pytest.raises(MeasureError, match="unreadable mirror"):
        mirror_peaks('"case a a.txt 0"\n"mirror a m.txt"', fake_reader(wave))
    with pytest.raises(MeasureError, match="no case"):
        mirror_peaks('"case a a.txt 0"\n"mirror b m.txt 0"', fake_reader(wave))


def test_a_transient_that_gave_up_is_refused():
    aborted = ("doAnalyses: TRAN:  Timestep too small; time = 1.42133e-05, timestep = 1.25e-17: "
               "trouble with node \"vdd\"\ntran simulation(s) aborted\nNo. of Data Rows : 42\n")
    with pytest.raises(MeasureError):
        check_transient(aborted)
    check_transient("No. of Data Rows : 583\nsource pd_hot_idd 1.79E-10\n")


def test_a_case_on_its_own_copy_settles_to_its_own_dc_value():
    # the long case's copy rests 6 mV higher; against the other copy's 0.37 V it never settles
    text = ('"dc 0.37 5e-9"\n"casedc long 0.376 5e-9"\n"case long long.txt 1e-4"\n'
            '"case short short.txt 0"')
    waves = {"long.txt": ([0, 1e-4, 2e-4, 3e-4], [0.0, 0.0, 0.40, 0.376]),
             "short.txt": ([0, 1e-4, 2e-4], [0.37, 0.42, 0.37])}
    final, results = settling(text, fake_reader(waves))
    assert final == 0.37 and results["long"] == pytest.approx(3e-4 - 1e-4, rel=0.1)
    finals, peaks = release_peaks(text, fake_reader(waves))
    assert finals == {"long": 0.376, "short": 0.37}
    assert overshoot(finals, peaks) == pytest.approx(0.05)      # short: 0.42 - 0.37
    waves["long.txt"] = ([0, 1e-4, 2e-4, 3e-4], [0.0, 0.0, 0.46, 0.376])
    assert overshoot(*release_peaks(text, fake_reader(waves))) == pytest.approx(0.084)


def test_a_casedc_line_must_name_a_case_once_and_carry_current():
    waves = {"a.txt": ([0, 1e-3], [0.37, 0.37])}
    base = '"dc 0.37 5e-9"\n"case a a.txt 0"\n'
    with pytest.raises(MeasureError, match="no case"):
        settling(base + '"casedc b 0.38 5e-9"', fake_reader(waves))
    with pytest.raises(MeasureError, match="second"):
        settling(base + '"casedc a 0.38 5e-9"\n"casedc a 0.38 5e-9"', fake_reader(waves))
    with pytest.raises(MeasureError, match="core current"):
        settling(base + '"casedc a 0.38 1e-12"', fake_reader(waves))
    with pytest.raises(MeasureError):
        settling(base + '"casedc a 0.3x8 5e-9"', fake_reader(waves))


def test_overshoot_needs_a_dc_value_for_every_case():
    with pytest.raises(MeasureError, match="DC value"):
        overshoot({"a": 0.37}, {"a": 0.4, "b": 0.41})


def test_run_log_refuses_a_transient_that_gave_up(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 12\ntran simulation(s) aborted\n")
    with pytest.raises(MeasureError, match="stopped short"):
        run_log(tmp_path)
