"""Tests of the crossings record's reading of run logs with known answers."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import crossings_doc  # noqa: E402


def test_figures_and_rows_of_a_passing_run(tmp_path):
    log = tmp_path / "function.ss_hot.log"
    log.write_text("function ss_hot: electrode_uv=0.20903, fc_slow=644.83..1903.6, detected=5\n"
                   "row function_count, met on the schematic: 5 spikes (at least 5, at most 5) at ss_hot\n"
                   "Not a sign-off. Schematic of bias; runs in build\n")
    figures, rows = crossings_doc.read_run(log)
    assert figures == {"electrode_uv": "0.20903", "fc_slow": "644.83..1903.6", "detected": "5"}
    assert rows == {"function_count": "5, met on the schematic"}


def test_an_error_line_gives_no_figure(tmp_path):
    log = tmp_path / "function.ss_hot.log"
    log.write_text("function ss_hot: ngspice: Timestep too small; time = 0.001, timestep = 2.5e-17\n"
                   "row function_count, not measured: 1 of 1 runs gave no value: at ss_hot, ngspice\n")
    figures, rows = crossings_doc.read_run(log)
    assert figures == {}
    assert rows == {"function_count": "not measured"}


def test_a_missing_run_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "crossings_doc.py"), "--run", str(tmp_path),
                           "--run-name", "test", "--out", str(tmp_path / "crossings.md")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "missing" in done.stderr
    assert not (tmp_path / "crossings.md").exists()
