"""Tests of the spike counter on synthetic records with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import count_spikes  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 3.3


def run(name, *extra):
    command = [sys.executable, str(ROOT / "measure" / "count_spikes.py"), str(CASES / name),
               "--vdd", str(VDD), "--spikes", "5", "--end", "10m", *extra]
    return subprocess.run(command, capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    return int(values["detected"]), int(values["false_pulses"])


def test_clean_train_active_high():
    assert figures(run("train_five_high.txt")) == (5, 0)


def test_clean_train_active_low():
    assert figures(run("train_five_low.txt", "--active", "low")) == (5, 0)


def test_swapped_polarity_is_not_a_clean_count():
    # Reading a train in the wrong polarity takes the trailing edges, 0.75 ms after each spike
    # start and so outside its window, plus the idle level at the start of the record.
    assert figures(run("train_five_low.txt")) == (0, 6)
    assert figures(run("train_five_high.txt", "--active", "low")) == (0, 6)


def test_second_pulse_in_a_window_is_false():
    assert figures(run("train_double.txt")) == (5, 5)


def test_late_and_stray_pulses_are_false():
    assert figures(run("train_mixed.txt")) == (3, 2)


def test_pulse_rising_before_its_spike_is_false():
    assert figures(run("train_early.txt")) == (0, 5)


def test_counting_window():
    assert figures(run("train_five_high.txt", "--start", "2m", "--stop", "8m", "--spikes", "3")) == (3, 0)
    assert figures(run("train_mixed.txt", "--start", "6m", "--spikes", "2")) == (0, 2)


def test_rising_edge_time_is_interpolated():
    times, spike, marker = count_spikes.read_wave(CASES / "train_five_high.txt", 10e-3)
    rises = count_spikes.crossings(times, spike, VDD / 2, True)
    falls = count_spikes.crossings(times, spike, VDD / 2, False)
    assert len(rises) == 5 and len(falls) == 5
    assert all(fall > rise for rise, fall in zip(rises, falls))
    assert rises[0] == pytest.approx(1.2e-3, abs=20e-6)


@pytest.mark.parametrize("name", ["cut_mid_line.txt", "cut_short.txt", "garbled.txt", "no_such_file.txt"])
def test_broken_records_fail(name):
    done = run(name)
    assert done.returncode != 0
    assert "error" in done.stderr
    assert "detected" not in done.stdout


def test_wrong_spike_count_fails():
    done = run("train_five_high.txt", "--spikes", "10")
    assert done.returncode != 0
    assert "not 10" in done.stderr


def test_empty_record_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(count_spikes.WaveError):
        count_spikes.read_wave(path, 10e-3)


def test_named_window_counts_only_its_spikes():
    done = run("train_five_high.txt", "--start", "6m", "--stop", "10m", "--name", "late")
    assert done.returncode != 0
    assert "not 5" in done.stderr
    command = [sys.executable, str(ROOT / "measure" / "count_spikes.py"), str(CASES / "train_five_high.txt"),
               "--vdd", str(VDD), "--spikes", "2", "--end", "10m", "--start", "6m", "--stop", "10m", "--name", "late"]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert values == {"late_spikes": "2", "late_detected": "2", "late_false_pulses": "0"}
