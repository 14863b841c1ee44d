"""Tests of the trim check's readings and choices with known answers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import trim_check  # noqa: E402


def sample(trip_mv, seed):
    return {"trip_effective_mv": trip_mv, "seed": seed}


def write_run(folder, run_log, post_log):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)


def test_extremes_in_either_order():
    population = [sample(12.0, 1), sample(15.5, 2), sample(9.5, 3)]
    for order in (population, population[::-1]):
        chosen = trim_check.extremes(order)
        assert (chosen["lowest"]["seed"], chosen["highest"]["seed"]) == (3, 2)


def test_figures_take_numbers_and_skip_words(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("detected = 10\nfalse_pulses = 0\nnote = none\ntrip15_mv = 1.3e+01\n")
    assert trim_check.figures(log) == {"detected": 10.0, "false_pulses": 0.0, "trip15_mv": 13.0}


def test_figures_read_a_measure_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("dda_rest_mv         =  -7.302035e-02 from=  2.000000e-04 to=  9.500000e-04\n")
    assert trim_check.figures(log) == {"dda_rest_mv": pytest.approx(-0.07302035)}


def test_trimmed_reads_the_codes_and_the_counts(tmp_path):
    folder = tmp_path / "ff_hot_sample_90002"
    write_run(folder, "firing_code = 2.0\ntrimmed_code = 9.0\n", "spikes = 10\ndetected = 9\nfalse_pulses = 1\n")
    assert trim_check.trimmed(folder) == {"firing_code": 2.0, "trimmed_code": 9.0, "detected": 9.0, "false_pulses": 1.0}


def test_trimmed_is_empty_without_the_counter_or_a_code(tmp_path):
    write_run(tmp_path / "a", "firing_code = 2.0\ntrimmed_code = 9.0\n", None)
    write_run(tmp_path / "b", "firing_code = 2.0\n", "detected = 10\nfalse_pulses = 0\n")
    assert trim_check.trimmed(tmp_path / "a") == {}
    assert trim_check.trimmed(tmp_path / "b") == {}


def test_verdict_counts_a_miss_a_false_pulse_and_a_missing_figure():
    clean = {"firing_code": -1.0, "trimmed_code": 5.0, "detected": 10.0, "false_pulses": 0.0}
    assert trim_check.verdict(clean) == (("-1", "5", "10 of 10", "0"), False)
    assert trim_check.verdict(dict(clean, detected=9.0))[1]
    assert trim_check.verdict(dict(clean, false_pulses=2.0))[1]
    assert trim_check.verdict({}) == (("no figure",) * 4, True)


def test_sample_logs_keep_the_sample_order_and_leave_out_the_nominal_part(tmp_path):
    for name in ("ss_cold", "ss_cold_sample_90002", "ss_cold_sample_90001", "ff_hot_sample_90001"):
        write_run(tmp_path / "spec" / "trim_search" / name, "firing_code = 1\n", None)
    logs = trim_check.sample_logs(tmp_path, "trim_search", "ss_cold")
    assert [log.parent.name for log in logs] == ["ss_cold_sample_90001", "ss_cold_sample_90002"]
