"""Tests of the real-number model on its self-checking bench and its sweep."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "model_params.txt"
VDD = 3.3


def tools():
    """iverilog and the vvp of the same installation; a missing tool fails the test."""
    found = shutil.which(os.environ.get("IVERILOG", "iverilog"))
    if found is None:
        pytest.fail("iverilog is not on PATH, so the model cannot be tested")
    vvp = Path(found).with_name("vvp")
    if not vvp.exists():
        pytest.fail(f"no vvp beside {found}")
    return found, str(vvp)


def compile_bench(folder, top, *sources):
    iverilog, vvp = tools()
    output = folder / f"{top}.vvp"
    command = [iverilog, "-g2012", "-s", top, "-o", str(output), *(str(MODEL / name) for name in sources)]
    print(" ".join(command))
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return vvp, output


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    vvp, output = compile_bench(folder, "spike_channel_tb", "spike_channel.sv", "spike_channel_tb.sv")

    def run(params, *plusargs):
        command = [vvp, "-n", str(output), f"+spike_channel_params={params}", *plusargs]
        print(" ".join(command))
        return subprocess.run(command, capture_output=True, text=True, timeout=120)

    run.folder = folder
    return run


def checks(done):
    return [line for line in done.stdout.splitlines() if line.startswith(("PASS ", "FAIL "))]


def count(done):
    """Count the bench's record with the project's spike counter, to the record's last row."""
    match = re.search(r"^wave file=(\S+) start_s=(\S+) end_s=(\S+)$", done.stdout, re.MULTILINE)
    assert match, done.stdout
    path, start = match[1], float(match[2])
    last = Path(path).read_text().splitlines()[-1].split()
    command = [sys.executable, str(ROOT / "measure" / "count_spikes.py"), path, "--vdd", str(VDD),
               "--spikes", "5", "--end", last[0], "--start", str(start)]
    counted = subprocess.run(command, capture_output=True, text=True)
    assert counted.returncode == 0, counted.stderr
    values = dict(line.split(" = ") for line in counted.stdout.splitlines())
    return int(values["detected"]), int(values["false_pulses"])


def test_every_check_passes(bench):
    done = bench(PARAMS, f"+wave={bench.folder / 'train_80.txt'}")
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = checks(done)
    assert [line.split(":")[0] for line in lines] == [
        "PASS band_centre_gain", "PASS comparator_trip", "PASS comparator_release", "PASS spike_train"]
    assert count(done) == (5, 0)


def test_small_train_detects_nothing(bench):
    done = bench(PARAMS, f"+wave={bench.folder / 'train_20.txt'}", "+train_uv=20", "+expect_detected=0")
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr
    assert all(line.startswith("PASS") for line in checks(done))
    assert count(done) == (0, 0)


def test_bench_fails_on_a_wrong_expectation(bench):
    done = bench(PARAMS, f"+wave={bench.folder / 'train_wrong.txt'}", "+expect_detected=4")
    assert done.returncode != 0
    assert "FAIL spike_train" in done.stdout


@pytest.mark.parametrize("name", ["no_such_params.txt", "model_params_garbled.txt", "model_params_short.txt"])
def test_broken_parameter_files_fail(bench, name):
    done = bench(CASES / name, f"+wave={bench.folder / 'broken.txt'}")
    print(done.stdout)
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr
    assert not checks(done)


def predicted_gain(values, f):
    def first_order(fc):
        return 1 / math.sqrt(1 + (f / fc) ** 2)
    high_pass = f / values["pre_f_low_hz"] * first_order(values["pre_f_low_hz"])
    difference = (f * (1 / values["slow_fc_hz"] - 1 / values["fast_fc_hz"])
                  * first_order(values["slow_fc_hz"]) * first_order(values["fast_fc_hz"]))
    return (-values["pre_gain"] * high_pass * first_order(values["pre_f_high_hz"]) * difference
            * values["dda_gain"] * first_order(values["dda_f_hz"]))


def test_sweep_follows_the_parameters(tmp_path):
    vvp, output = compile_bench(tmp_path, "sweep_tb", "spike_channel.sv", "sweep_tb.sv")
    command = [vvp, "-n", str(output), f"+spike_channel_params={PARAMS}", "+fstart=1e3", "+fstop=1e4", "+per_decade=2"]
    print(" ".join(command))
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = re.findall(r"^sweep f_hz=(\S+) gain=(\S+)$", done.stdout, re.MULTILINE)
    values = {words[0]: float(words[1]) for words in
              (line.split() for line in PARAMS.read_text().splitlines()) if words and not words[0].startswith("#")}
    frequencies = [float(f) for f, _ in rows]
    assert frequencies == pytest.approx([1e3, 10 ** 3.5, 1e4], rel=1e-6)
    for f, gain in rows:
        assert float(gain) == pytest.approx(predicted_gain(values, float(f)), rel=2e-3)
