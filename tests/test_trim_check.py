"""Tests of the trim check's code choice and readings with known answers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import trim_check  # noqa: E402

CASES = ROOT / "tests" / "cases"


def sample(trip_mv):
    # 13.04 mV at code 15 puts the trip 0.815 mV a code over the rest, as at tt
    return {"trip15_mv": 13.04, "trip_effective_mv": trip_mv}


def test_nominal_part_fires_at_code_4_and_is_set_to_8():
    assert trim_check.trimmed_code(sample(13.04), 4.6) == (8, 4)


def test_low_trip_part_is_set_higher_than_high_trip_part():
    low, _ = trim_check.trimmed_code(sample(9.0), 4.6)
    high, _ = trim_check.trimmed_code(sample(16.0), 4.6)
    assert (low, high) == (13, 5)


def test_extremes_in_either_order():
    population = [dict(sample(12.0), seed=1), dict(sample(15.5), seed=2), dict(sample(9.5), seed=3)]
    for order in (population, population[::-1]):
        chosen = trim_check.extremes(order)
        assert (chosen["lowest"]["seed"], chosen["highest"]["seed"]) == (3, 2)


def test_code_stays_at_15_when_code_15_fires():
    assert trim_check.trimmed_code(sample(4.0), 4.6) == (15, 15)


def test_no_firing_code_sets_code_3():
    assert trim_check.trimmed_code(sample(20.0), 4.6) == (3, -1)


def test_figures_take_numbers_and_skip_words(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("detected = 10\nfalse_pulses = 0\nnote = none\ntrip15_mv = 1.3e+01\n")
    assert trim_check.figures(log) == {"detected": 10.0, "false_pulses": 0.0, "trip15_mv": 13.0}


def test_excursion_needs_both_figures(tmp_path):
    record = tmp_path / "spec" / "detect" / "ss_cold"
    record.mkdir(parents=True)
    (record / "run.log").write_text("outside_max_mv = 4.55\ndda_rest_mv = -0.05\n")
    limit, _ = trim_check.excursion(tmp_path, "ss_cold")
    assert limit == pytest.approx(4.60)
    (record / "run.log").write_text("outside_max_mv = 4.55\n")
    with pytest.raises(SystemExit):
        trim_check.excursion(tmp_path, "ss_cold")


def test_excursion_fails_without_a_record(tmp_path):
    with pytest.raises(SystemExit):
        trim_check.excursion(tmp_path, "ff_hot")


def test_figures_read_a_measure_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("dda_rest_mv         =  -7.302035e-02 from=  2.000000e-04 to=  9.500000e-04\n")
    assert trim_check.figures(log) == {"dda_rest_mv": pytest.approx(-0.07302035)}


def test_counts_read_the_chosen_sample_of_a_call_with_a_code(tmp_path):
    for index, detected in (1, 9), (2, 10):
        folder = tmp_path / "spec" / "detect" / f"ss_cold_tcode_12.0_sample_17000{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("trip_mv = 7.9\n")
        (folder / "post.log").write_text(f"spikes = 10\ndetected = {detected}\nfalse_pulses = 0\n")
    assert trim_check.counts(tmp_path, "ss_cold", 2)["detected"] == 10
    assert trim_check.counts(tmp_path, "ss_cold", 1)["detected"] == 9
    assert trim_check.counts(tmp_path, "ff_hot", 1) == {}
