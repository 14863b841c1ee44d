#!/usr/bin/env python3
"""Trim search and detect record on the highest- and lowest-trip samples of a population."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/spike_channel.toml"
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)", re.MULTILINE)


def figures(log):
    """Every 'name = number' that a run printed, the last one of each name."""
    found = {}
    for name, value in FIGURE.findall(log.read_text()):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def sim(bench, corner, seed, out, samples=2):
    """One `signoff sim` of a bench at a corner for samples 1 to N of a seed; its exit code."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples), "--seed", str(seed),
               "--out", str(out)]
    with open(f"{out}.log", "w") as log:
        return subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode


def sample_logs(out, bench, corner):
    """The samples' logs of one call, whose folders signoff names after the corner."""
    return sorted((out / "spec" / bench).glob(f"{corner}_sample_*/run.log"))


def finished(folder, corner):
    """Whether both samples of an earlier threshold run printed their threshold."""
    logs = sample_logs(folder, "threshold", corner)
    return len(logs) == 2 and all("trip_effective_mv" in figures(log) for log in logs)


def trimmed(run_folder):
    """The trim search's codes and the spike counter's figures of one run, empty where a figure is missing."""
    log, post = run_folder / "run.log", run_folder / "post.log"
    if not log.exists() or not post.exists():
        return {}
    found = {name: value for name, value in figures(log).items() if name in ("firing_code", "trimmed_code")}
    found.update({name: value for name, value in figures(post).items() if name in ("detected", "false_pulses")})
    return found if len(found) == 4 else {}


def extremes(population):
    """The samples with the lowest and the highest trip over their rest."""
    ordered = sorted(population, key=lambda sample: sample["trip_effective_mv"])
    return {"lowest": ordered[0], "highest": ordered[-1]}


def verdict(found):
    """The table's cells for one part and whether it missed: detected, false pulses, codes."""
    if not found:
        return ("no figure",) * 4, True
    cells = (f"{found['firing_code']:.0f}", f"{found['trimmed_code']:.0f}", f"{found['detected']:.0f} of 10",
             f"{found['false_pulses']:.0f}")
    return cells, found["detected"] != 10 or found["false_pulses"] != 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", default=[], help="corner, repeatable (default tt, ss_cold and ff_hot)")
    parser.add_argument("--seeds", type=int, default=20, help="seeds 1..N, two samples each, as the population")
    parser.add_argument("--jobs", type=int, default=4, help="signoff sim runs at a time")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "trim_check")
    args = parser.parse_args()
    corners = args.corner or ["tt", "ss_cold", "ff_hot"]
    args.out = args.out.resolve()
    lines = ["| Corner | Part | Trip over the rest at code 15 | Firing code | Trimmed code | Detected | False pulses |",
             "|---|---|---|---|---|---|---|"]
    failed = 0

    # threshold of every sample of the population at each corner
    chosen = {}
    for corner in corners:
        (args.out / corner).mkdir(parents=True, exist_ok=True)
        folders = {seed: args.out / corner / f"threshold_{seed}" for seed in range(1, args.seeds + 1)}
        # A run with two samples misses the spread row by its nature, so signoff's exit code says
        # nothing here: each sample must print its own threshold instead. A seed whose two samples
        # did so in an earlier call is not run again.
        todo = {seed: folder for seed, folder in folders.items() if not finished(folder, corner)}
        print(f"trim_check: {corner}: threshold of {2 * len(todo)} samples", file=sys.stderr)
        with ThreadPoolExecutor(args.jobs) as pool:
            list(pool.map(lambda item: sim("threshold", corner, item[0], item[1]), todo.items()))
        population = []
        for seed, folder in folders.items():
            logs = sample_logs(folder, "threshold", corner)
            if len(logs) != 2:
                raise SystemExit(f"trim_check: error: the threshold run for seed {seed} at {corner} failed, see {folder}.log")
            for index, log in enumerate(logs, start=1):
                found = figures(log)
                if "trip_effective_mv" not in found:
                    raise SystemExit(f"trim_check: error: {log} gives no threshold")
                population.append(dict(found, seed=seed, index=index))
        chosen[corner] = extremes(population)
        for label, sample in chosen[corner].items():
            print(f"trim_check: {corner} {label} trip: seed {sample['seed']} sample {sample['index']}, "
                  f"{sample['trip_effective_mv']:.3f} mV over the rest at code 15", file=sys.stderr)

    # the trim search and the record at its code on the lowest and highest trip, every corner at once
    # signoff runs a seed's nominal part beside its samples, and the first call at each corner that
    # gives the nominal part's figures reports it too.
    calls = {}
    for corner in corners:
        for sample in chosen[corner].values():
            key = (corner, sample["seed"])
            # signoff takes two samples or more
            calls[key] = max(calls.get(key, 2), sample["index"])
    folders = {key: args.out / key[0] / f"trim_search_{key[1]}" for key in calls}

    def sample_figures(corner, sample):
        logs = sample_logs(folders[corner, sample["seed"]], "trim_search", corner)
        return trimmed(logs[sample["index"] - 1].parent) if len(logs) >= sample["index"] else {}

    # A call whose chosen samples gave their figures in an earlier run is not run again.
    todo = [key for key in calls
            if not all(sample_figures(key[0], sample) for sample in chosen[key[0]].values() if sample["seed"] == key[1])]
    print(f"trim_check: {len(todo)} trim search calls", file=sys.stderr)
    with ThreadPoolExecutor(args.jobs) as pool:
        # signoff's exit code counts the nominal part and any other sample too, so only the
        # chosen samples' figures decide
        list(pool.map(lambda key: sim("trim_search", key[0], key[1], folders[key], calls[key]), todo))

    for corner in corners:
        nominal = [trimmed(folders[key] / "spec" / "trim_search" / corner) for key in sorted(calls) if key[0] == corner]
        cells, missed = verdict(next((found for found in nominal if found), {}))
        failed += missed
        lines.append(f"| {corner} | nominal | | {' | '.join(cells)} |")
        for label, sample in chosen[corner].items():
            cells, missed = verdict(sample_figures(corner, sample))
            failed += missed
            name = f"{label} trip, seed {sample['seed']} sample {sample['index']}"
            lines.append(f"| {corner} | {name} | {sample['trip_effective_mv']:.3f} mV | {' | '.join(cells)} |")
            print(f"trim_check: {corner} {label}: {cells[2]} detected, {cells[3]} false at code {cells[1]}",
                  file=sys.stderr)

    summary = args.out / "summary.md"
    args.out.mkdir(parents=True, exist_ok=True)
    summary.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"trim_check: {failed} of {3 * len(corners)} trimmed parts missed a spike, fired falsely or gave no figure")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
