"""Tests of the real-number model on its self-checking bench and its sweep, and of the model bench's clamp figures."""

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
sys.path.insert(0, str(MODEL))
import characterise  # noqa: E402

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
    assert sorted(line.split(":")[0] for line in lines) == sorted([
        "PASS band_centre_gain", "PASS comparator_trip", "PASS comparator_release", "PASS spike_train",
        "PASS clamp_small", "PASS clamp_slew", "PASS clamp_hold"])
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


@pytest.mark.parametrize("name", ["no_such_params.txt", "model_params_garbled.txt", "model_params_short.txt",
                                  "model_params_no_clamp.txt", "model_params_clamp_garbled.txt"])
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


def parameters():
    return {words[0]: float(words[1]) for words in
            (line.split() for line in PARAMS.read_text().splitlines()) if words and not words[0].startswith("#")}


def test_step_under_the_clamp_follows_the_high_pass(tmp_path):
    vvp, output = compile_bench(tmp_path, "sweep_tb", "spike_channel.sv", "sweep_tb.sv")
    values = parameters()
    level_v = 0.5 * values["clamp_edge_v"]
    command = [vvp, "-n", str(output), f"+spike_channel_params={PARAMS}", f"+step_v={level_v / values['pre_gain']}",
               "+hold_s=0.5e-3"]
    print(" ".join(command))
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.findall(r"^step pre_mv=(\S+)$", done.stdout, re.MULTILINE)
    assert len(found) == 1, done.stdout
    expected_mv = 1e3 * level_v * math.exp(-2 * math.pi * values["pre_f_low_hz"] * 0.5e-3)
    assert float(found[0]) == pytest.approx(expected_mv, rel=5e-3)


def test_step_without_a_hold_time_fails(tmp_path):
    vvp, output = compile_bench(tmp_path, "sweep_tb", "spike_channel.sv", "sweep_tb.sv")
    done = subprocess.run([vvp, "-n", str(output), f"+spike_channel_params={PARAMS}", "+step_v=-0.01"],
                          capture_output=True, text=True, timeout=120)
    assert "FATAL" in done.stdout + done.stderr
    assert "step pre_mv" not in done.stdout


def window_file(path, levels, sinks):
    path.write_text("v-sweep sink_a\n" + "".join(f" {level:.6e}  {sink:.6e}\n" for level, sink in zip(levels, sinks)))
    return path


def test_clamp_line_finds_a_known_edge(tmp_path):
    # a sink of 2 nS from 0.1 V, full at 0.2 V, on a 20 nA offset from the pseudo-resistors' replica
    levels = [index * 1e-3 for index in range(501)]
    sinks = [20e-9 + min(max(0.0, 2e-9 * (level - 0.1)), 200e-12) for level in levels]
    read_levels, read_sinks = characterise.read_window(window_file(tmp_path / "window.txt", levels, sinks))
    edge, slope, full = characterise.clamp_line(read_levels, read_sinks)
    assert edge == pytest.approx(0.1, abs=1e-6)
    assert slope == pytest.approx(2e-9, rel=1e-4)
    assert full == pytest.approx(200e-12, rel=1e-4)


@pytest.mark.parametrize("text", [
    "",
    "v-sweep sink_a\n 0.0 1e-8\n",
    "v-sweep sink_a\n 0.0 1e-8\n 1e-3 1e-8 2e-8\n",
    "v-sweep sink_a\n 0.0 1e-8\n 1e-3 nan\n",
    "v-sweep sink_a\n 0.0 1e-8\n 1e-3 one\n",
    "v-sweep sink_a\n 0.0 1e-8\n 0.0 2e-8\n",
    "v-sweep sink_a\n 0.1 1e-8\n 0.2 2e-8\n",
])
def test_garbled_window_files_fail(tmp_path, text):
    path = tmp_path / "window.txt"
    path.write_text(text)
    with pytest.raises(characterise.BenchError):
        characterise.read_window(path)


def test_clamp_without_a_sink_fails():
    levels = [index * 1e-3 for index in range(11)]
    with pytest.raises(characterise.BenchError):
        characterise.clamp_line(levels, [0.0] * len(levels))


EXTRACTED = """.subckt preamp inp inn out vcm por ibias vdd vss
X5 inp vn cap_cmim l=8.2u w=8.2u
X189 out vn cap_cmim l=8.2u w=8.2u
Cw30 out vn 1.42782e-15
Cw31 out vss 2e-15
.ends preamp
.subckt lpf in out ibias vdd vss
X1 out vn cap_cmim l=20u w=20u
.ends lpf
"""

SCHEMATIC = """.subckt preamp_core inp inn out vcm por ibias vdd vss vn vg
XCfn out vn cap_cmim w=8.2u
+ l=8.2u $ 102 fF unit
XCfp vss vp cap_cmim w=8.2u l=8.2u
.ends preamp_core
"""


def test_feedback_capacitor_is_copied_from_the_netlist():
    assert characterise.feedback_capacitor(EXTRACTED) == [
        "xcprobe probe 0 cap_cmim l=8.2u w=8.2u", "cprobe0 probe 0 1.42782e-15"]
    assert characterise.feedback_capacitor(SCHEMATIC) == ["xcprobe probe 0 cap_cmim w=8.2u l=8.2u"]


@pytest.mark.parametrize("netlist", [
    "",
    EXTRACTED.replace("X189 out vn", "X189 out vss"),
    EXTRACTED.replace("Cw30", "X190 out vn cap_cmim l=8.2u w=8.2u\nCw30"),
])
def test_missing_or_doubled_feedback_capacitor_fails(netlist):
    with pytest.raises(characterise.BenchError):
        characterise.feedback_capacitor(netlist)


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
