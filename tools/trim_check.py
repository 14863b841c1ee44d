#!/usr/bin/env python3
"""Detect records on the highest- and lowest-trip samples at their trimmed codes."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/spike_channel.toml"
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)", re.MULTILINE)
MARGIN_CODES = 4


def figures(log):
    """Every 'name = number' that a run printed, the last one of each name."""
    found = {}
    for name, value in FIGURE.findall(log.read_text()):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def sim(bench, corner, seed, out, extra=()):
    """One `signoff sim` of a bench at a corner for samples 1 and 2 of a seed; its exit code."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "2", "--seed", str(seed),
               "--out", str(out), *extra]
    with open(f"{out}.log", "w") as log:
        return subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode


def sample_logs(out, bench, corner):
    """The samples' logs of one call, whose folders signoff names after the corner and any --at."""
    return sorted((out / "spec" / bench).glob(f"{corner}*_sample_*/run.log"))


def counts(folder, corner, index):
    """The spike counter's figures for one sample of a detect call, empty where it gave none."""
    logs = sample_logs(folder, "detect", corner)
    if len(logs) != 2 or not (logs[index - 1].parent / "post.log").exists():
        return {}
    return figures(logs[index - 1].parent / "post.log")


def finished(folder, corner):
    """Whether both samples of an earlier threshold run printed their threshold."""
    logs = sample_logs(folder, "threshold", corner)
    return len(logs) == 2 and all("trip_effective_mv" in figures(log) for log in logs)


def excursion(run, corner):
    """The DDA output's highest 10 us average outside the windows, above its rest, in a whole run's detect record."""
    logs = [path for path in Path(run).glob(f"**/detect/{corner}/run.log")]
    if len(logs) != 1:
        raise SystemExit(f"trim_check: error: no single detect record at {corner} under {run}; run `make signoff` first")
    found = figures(logs[0])
    for name in ("outside_max_mv", "dda_rest_mv"):
        if name not in found:
            raise SystemExit(f"trim_check: error: {logs[0]} prints no {name}")
    return found["outside_max_mv"] - found["dda_rest_mv"], logs[0]


def trimmed_code(sample, limit):
    """The code that the procedure gives: four codes above the highest code that fires, at most 15.

    A code fires when its trip over the DDA output's rest lies under the excursion that ripple and
    noise reach in 20 ms. The sample's trip over its rest at code 15 comes from the threshold
    bench, and each code lowers it by a sixteenth of the code-15 trip."""
    per_code = sample["trip15_mv"] / 16
    firing = -1
    for code in range(15, -1, -1):
        if sample["trip_effective_mv"] - (15 - code) * per_code <= limit:
            firing = code
            break
    return min(15, firing + MARGIN_CODES), firing


def extremes(population):
    """The samples with the lowest and the highest trip over their rest."""
    ordered = sorted(population, key=lambda sample: sample["trip_effective_mv"])
    return {"lowest": ordered[0], "highest": ordered[-1]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", default=[], help="corner, repeatable (default ss_cold and ff_hot)")
    parser.add_argument("--seeds", type=int, default=20, help="seeds 1..N, two samples each, as the population")
    parser.add_argument("--jobs", type=int, default=4, help="signoff sim runs at a time, two samples each")
    parser.add_argument("--run", default="build/signoff/spike_channel", help="whole sign-off run for the excursion")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "trim_check")
    args = parser.parse_args()
    corners = args.corner or ["ss_cold", "ff_hot"]
    args.out = args.out.resolve()
    lines = ["| Corner | Sample | Trip above rest at code 15 | Excursion | Firing code | Trimmed code | Detected | False pulses |",
             "|---|---|---|---|---|---|---|---|"]
    failed = 0

    for corner in corners:
        limit, source = excursion(args.run, corner)
        print(f"trim_check: {corner}: excursion {limit:.3f} mV from {source}", file=sys.stderr)

        # threshold of every sample of the population
        (args.out / corner).mkdir(parents=True, exist_ok=True)
        folders = {seed: args.out / corner / f"threshold_{seed}" for seed in range(1, args.seeds + 1)}
        # A run with two samples misses the spread row by its nature, so signoff's exit code says
        # nothing here: each sample must print its own threshold instead. A seed whose two samples
        # did so in an earlier call is not run again.
        todo = {seed: folder for seed, folder in folders.items() if not finished(folder, corner)}
        with ThreadPoolExecutor(args.jobs) as pool:
            list(pool.map(lambda item: sim("threshold", corner, item[0], item[1]), todo.items()))
        population = []
        for seed, folder in folders.items():
            logs = sample_logs(folder, "threshold", corner)
            if len(logs) != 2:
                raise SystemExit(f"trim_check: error: the threshold run for seed {seed} at {corner} failed, see {folder}.log")
            for index, log in enumerate(logs, start=1):
                found = figures(log)
                if "trip_effective_mv" not in found or "trip15_mv" not in found or "input_uv" not in found:
                    raise SystemExit(f"trim_check: error: {log} gives no threshold")
                population.append(dict(found, seed=seed, index=index, log=log))

        # detect record on the lowest and highest trip, each at its trimmed code
        chosen = extremes(population)
        jobs, done = {}, {}
        for label, sample in chosen.items():
            sample["code"], sample["firing"] = trimmed_code(sample, limit)
            folder = args.out / corner / f"detect_{label}"
            print(f"trim_check: {corner} {label} trip: seed {sample['seed']} sample {sample['index']}, "
                  f"{sample['trip_effective_mv']:.3f} mV at code 15, firing code {sample['firing']}, "
                  f"code {sample['code']}", file=sys.stderr)
            if "detected" in counts(folder, corner, sample["index"]):
                done[label] = (sample, folder)
            else:
                jobs[label] = (sample, folder)
        with ThreadPoolExecutor(2) as pool:
            # signoff's exit code counts the extra sample and the nominal run too, so only the
            # chosen sample's counts decide
            results = dict(zip(jobs, pool.map(
                lambda item: sim("detect", corner, item[0]["seed"], item[1], ("--at", f"tcode={item[0]['code']}")),
                jobs.values())))
        results.update({label: "earlier" for label in done})
        for label, (sample, folder) in {**jobs, **done}.items():
            found = counts(folder, corner, sample["index"])
            detected = found.get("detected")
            false_pulses = found.get("false_pulses")
            if detected is None or false_pulses is None:
                failed += 1
                verdict = ("no figure", "no figure")
            else:
                verdict = (f"{detected:.0f} of 10", f"{false_pulses:.0f}")
                failed += detected != 10 or false_pulses != 0
            name = f"{label} trip, seed {sample['seed']} sample {sample['index']} (option seed {sample['seed'] * 10000 + sample['index']})"
            lines.append(f"| {corner} | {name} | {sample['trip_effective_mv']:.3f} mV | {limit:.3f} mV | "
                         f"{sample['firing']} | {sample['code']} | {verdict[0]} | {verdict[1]} |")
            print(f"trim_check: {corner} {label}: exit {results[label]}, {verdict[0]} detected, {verdict[1]} false",
                  file=sys.stderr)

    summary = args.out / "summary.md"
    args.out.mkdir(parents=True, exist_ok=True)
    summary.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"trim_check: {failed} of {2 * len(corners)} trimmed samples missed a spike, fired falsely or gave no figure")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
